import re
from pathlib import Path

import numpy as np

from .errors import MeasError
from .tran import read_columns
from .vswr import label, read_log

LOAD_OHM = 50.0
COLUMNS = ("stop", "tone_i", "tone_q", "i_pair", "v_line")
JUNCTIONS = "tj_"


def read_windows(path):
    """Rows of burst.dat, one a window, as a dict of arrays.

    Each row holds a window's start (time) and end (stop) in s and the means over it of
    the output tone's in-phase and quadrature parts (V), the pair current (A), the base
    line (V) and the thermal nodes (tj_*, K). The first row is the idle window, and the
    rest must be 1 ns long and follow each other without a gap. Adds pout_dbm, the
    power of the 24 GHz tone into 50 ohm, and tj_max_k, the highest thermal node.
    """
    columns = read_columns(path, COLUMNS)
    junctions = [name for name in columns if name.startswith(JUNCTIONS)]
    if not junctions:
        raise MeasError(f"{path}: no {JUNCTIONS}* column")
    start, stop = 1e9 * columns["time"], 1e9 * columns["stop"]
    if np.any(stop <= start):
        raise MeasError(f"{path}: a window ends before it starts")
    if len(start) < 3 or not (np.allclose(stop[1:] - start[1:], 1, rtol=0, atol=1e-3)
                              and np.allclose(start[2:], stop[1:-1], rtol=0, atol=1e-3)):
        raise MeasError(f"{path}: the windows after the idle one are not back-to-back nanoseconds")

    # a tone a cos(wt + phi) has means a/2 cos(phi) and -a/2 sin(phi) against cos and sin
    power = 2 * (columns["tone_i"] ** 2 + columns["tone_q"] ** 2) / LOAD_OHM
    with np.errstate(divide="ignore"):
        columns["pout_dbm"] = 10 * np.log10(power / 1e-3)
    columns["tj_max_k"] = np.max([columns[name] for name in junctions], axis=0)
    return columns


def inside(windows, span):
    """Mask of the 1 ns windows that lie wholly within span (T0, T1) in s; the idle row is never in it."""
    low, high = span
    tolerance = 1e-3 * 1e-9
    mask = (windows["time"] >= low - tolerance) & (windows["stop"] <= high + tolerance)
    mask[0] = False
    if not np.any(mask):
        raise MeasError(f"no whole 1 ns window between {low:g} and {high:g} s")
    return mask


def settled_dbm(windows, span):
    """Mean output power over span in dBm, averaged in watts over its 1 ns windows."""
    power = 10 ** (windows["pout_dbm"][inside(windows, span)] / 10)
    return float(10 * np.log10(np.mean(power)))


def span_figures(windows, span, after):
    """Figures of one drive span: the output power from after s into it, the pair current and the junctions.

    The power figures are the lowest and highest 1 ns window from span[0] + after to
    the end. The current figures are the highest 1 ns mean and the mean of the span's
    last nanosecond, and the junction figure the highest 1 ns mean of any device.
    """
    mask = inside(windows, span)
    late = inside(windows, (span[0] + after, span[1]))
    current = 1e3 * windows["i_pair"]
    return {
        "pout_min_dbm": float(np.min(windows["pout_dbm"][late])),
        "pout_max_dbm": float(np.max(windows["pout_dbm"][late])),
        "pair_peak_ma": float(np.max(current[mask])),
        "pair_last_ma": float(current[mask][-1]),
        "tj_rise_max_k": float(np.max(windows["tj_max_k"][mask])),
    }


def burst_figures(path, spans, settle, after):
    """Figures of one run of the burst bench as a dict, in print order.

    spans maps a prefix to a drive span (T0, T1) in s, settle is the span whose mean
    output power is pout_settled_dbm, and after is the time into each span from which
    its output power is judged. A run without drive in a span still gives figures
    there, read from the same windows, so that a continuous run can stand beside a
    burst run over the same times.
    """
    windows = read_windows(path)
    idle = 1e3 * float(windows["i_pair"][0])
    if idle <= 0:
        raise MeasError(f"{path}: idle pair current is {idle:g} mA, so the pair is off or its sign is reversed")
    try:
        figures = {"pair_idle_ma": idle, "pout_settled_dbm": settled_dbm(windows, settle)}
        for prefix, span in spans.items():
            figures |= {f"{prefix}_{name}": value for name, value in span_figures(windows, span, after).items()}
    except MeasError as error:
        raise MeasError(f"{path}: {error}") from None
    return figures


def load_run(result, folder, spans, settle, after):
    """A run's windows and None, or None and why it gave nothing to record.

    result is read_log's entry for the run. The windows must hold the settling span and
    every drive span.
    """
    if result is None:
        return None, "no line in the log"
    if isinstance(result, str):
        return None, result
    path = Path(folder, "burst.dat")
    try:
        windows = read_windows(path)
        settled_dbm(windows, settle)
        for span in spans:
            span_figures(windows, span, after)
    except MeasError as error:
        return None, str(error) if str(error).startswith(str(path)) else f"{path}: {error}"
    return windows, None


def record(log, runs, bench, corner, changes, spans, settle, after, target, out):
    """Write the burst record into out/record.txt and return the labels of the failed runs.

    runs maps the name of each run, continuous first, to its bench parameters. Each run's
    windows are read from its folder beside the log (spec/BENCH/LABEL). A run whose line
    in the log holds no figures, or whose windows cannot be read, is written in as a
    failure. Each span of every other run is judged against the continuous run's settled
    power: a span meets the target when every window from after s into it to its end
    lies within target dB of it.
    """
    results = read_log(log, bench)
    base = Path(log).parent / "spec" / bench
    lines = []
    windows, failures = {}, []
    for name, parameters in runs.items():
        run = label(corner, sorted({**parameters, **changes}.items()))
        folder = base / run.replace(" ", "_").replace("=", "_")
        loaded, reason = load_run(results.get(run), folder, spans, settle, after)
        if reason:
            failures.append(run)
            lines.append(f"{name} run ({run}): failed: {reason}")
        else:
            windows[name] = loaded
            lines.append(f"{name} run ({run}): {len(windows[name]['time']) - 1} windows of 1 ns"
                         + _times(folder / "rusage.txt"))

    continuous = next(iter(runs))
    if continuous not in windows:
        lines.append("no reference: the continuous run failed, so no burst is judged")
        return _write(out, lines, failures)

    reference = windows[continuous]
    settled = settled_dbm(reference, settle)
    lines += ["", f"settled output power: {settled:.3f} dBm, the mean in watts of the continuous run's "
                  f"1 ns windows from {1e9 * settle[0]:g} to {1e9 * settle[1]:g} ns",
              f"idle pair current before the first burst: " + ", ".join(
                  f"{1e3 * windows[name]['i_pair'][0]:.2f} mA ({name})" for name in windows)]

    for name in runs:
        if name == continuous or name not in windows:
            continue
        for number, span in enumerate(spans, 1):
            lines += ["", *_span_lines(name, continuous, number, span, windows[name], reference,
                                       settled, after, target)]
    return _write(out, lines, failures)


def _times(path):
    try:
        text = path.read_text()
    except OSError:
        return ""
    found = [(word, re.search(rf"{title} \(seconds\) = (\S+)", text)) for word, title in
             (("analysis", "Total analysis time"), ("elapsed", "Total elapsed time"))]
    return "".join(f", {word} {float(match[1]) / 60:.1f} min" for word, match in found if match)


def _span_lines(name, reference_name, number, span, burst, reference, settled, after, target):
    mine, theirs = span_figures(burst, span, after), span_figures(reference, span, after)
    deviation = max(mine["pout_max_dbm"] - settled, mine["pout_min_dbm"] - settled, key=abs)
    verdict = "met" if abs(deviation) <= target else "missed"
    start, stop = 1e9 * span[0], 1e9 * span[1]
    lines = [
        f"{name} {number}, {start:g} to {stop:g} ns",
        f"  largest deviation from the settled power, {1e9 * after:g} ns into the burst to its end: "
        f"{deviation:+.3f} dB (target within {target:g} dB), {verdict}",
        f"  {'':<32} {name:>12} {reference_name:>12}",
        f"  {'pair current, highest 1 ns, mA':<32} {mine['pair_peak_ma']:>12.2f} {theirs['pair_peak_ma']:>12.2f}",
        f"  {'pair current, last ns, mA':<32} {mine['pair_last_ma']:>12.2f} {theirs['pair_last_ma']:>12.2f}",
        f"  {'highest junction rise, K':<32} {mine['tj_rise_max_k']:>12.2f} {theirs['tj_rise_max_k']:>12.2f}",
        "",
        f"  {'window, ns':<12} {'output, dBm':>12} {reference_name:>12} {'to settled, dB':>15}"
        f" {'pair, mA':>10} {reference_name:>12}",
    ]
    mask, theirs_mask = inside(burst, span), inside(reference, span)
    for time, power, other, current, other_current in zip(
            burst["time"][mask], burst["pout_dbm"][mask], reference["pout_dbm"][theirs_mask],
            1e3 * burst["i_pair"][mask], 1e3 * reference["i_pair"][theirs_mask]):
        lines.append(f"  {1e9 * time:>5g} to {1e9 * time + 1:<3g} {power:>12.3f} {other:>12.3f} "
                     f"{power - settled:>+15.3f} {current:>10.2f} {other_current:>12.2f}")
    return lines


def _write(out, lines, failures):
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    (out / "record.txt").write_text("\n".join(lines) + "\n")
    return failures
