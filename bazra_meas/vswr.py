import re
from pathlib import Path

from .errors import MeasError

COLUMNS = ["vcb_pair_max", "vcb_cas_max", "vce_ce_max", "pload_dbm", "pair_ma", "line_v",
           "tj_rise_max_k", "pdc_drive_mw"]
FIGURE = re.compile(r"(\w+)=(-?\d+(?:\.\d*)?(?:e[+-]?\d+)?)$")


def read_log(path, bench):
    """Results of signoff sim's lines for one bench, keyed by the run's label.

    A line is 'BENCH CORNER NAME=VALUE ...: FIGURE=NUMBER, ...' for a run that gave its
    figures, and the same label followed by the reason for one that failed. The value
    is a dict of figures or the reason as a string.
    """
    try:
        lines = Path(path).read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise MeasError(f"{path}: cannot read ({getattr(error, 'strerror', None) or error})") from None
    results = {}
    for line in lines:
        if not line.startswith(f"{bench} "):
            continue
        label, _, rest = line[len(bench) + 1:].partition(": ")
        parts = [FIGURE.match(part.strip()) for part in rest.split(", ")]
        if rest and all(parts):
            results[label] = {match[1]: float(match[2]) for match in parts}
        else:
            results[label] = rest.strip() or "no figures"
    return results


def label(corner, changes):
    return " ".join([corner, *(f"{name}={value}" for name, value in changes)])


def record(path, bench, corner, temps, phases, out, vdd=None):
    """Write a table of the phase sweep, a row a phase and a temperature, into out/record.txt.

    Every combination must have a line in the log with every figure of COLUMNS. A run
    without one is written into the table as a failure, and the labels of the failures
    are returned.
    """
    results = read_log(path, bench)
    width = max(len(name) for name in COLUMNS)
    header = f"{'corner':<8} {'temp':>5} {'phase':>5}  " + " ".join(f"{name:>{width}}" for name in COLUMNS)
    rows = [header]
    failures = []
    for temp in temps:
        for phase in phases:
            changes = [("phase", float(phase)), ("temp", float(temp))]
            if vdd is not None:
                changes.append(("vdd", vdd))
            run = label(corner, changes)
            start = f"{corner:<8} {temp:>5g} {phase:>5g}  "
            result = results.get(run, "no line in the log")
            missing = [] if isinstance(result, str) else [name for name in COLUMNS if name not in result]
            if isinstance(result, str) or missing:
                failures.append(run)
                reason = result if isinstance(result, str) else f"no {', '.join(missing)}"
                rows.append(f"{start}failed: {reason}")
                continue
            rows.append(start + " ".join(f"{result[name]:>{width}.3f}" for name in COLUMNS))
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    (out / "record.txt").write_text("\n".join(rows) + "\n")
    return failures
