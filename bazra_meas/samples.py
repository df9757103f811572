import re
from pathlib import Path

from .errors import MeasError

FIGURE_LINE = re.compile(r"(\w+) = (-?\d+(?:\.\d*)?(?:e[+-]?\d+)?)$")


def run_figures(path):
    """The 'name = number' lines of one run's log as a dict, the last line of a name winning."""
    try:
        lines = Path(path).read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise MeasError(f"{path}: cannot read ({getattr(error, 'strerror', None) or error})") from None
    figures = {}
    for line in lines:
        match = FIGURE_LINE.fullmatch(line.strip())
        if match:
            figures[match[1]] = float(match[2])
    return figures


def sample_record(runs, count, names, out):
    """Write a table of mismatch samples 1 to count of one bench into out/record.txt.

    runs is the bench's folder of run folders, in which sample K runs in the one folder
    whose name ends in _sample_K. Its figures are the lines that the deck printed into
    run.log and that the post script printed into post.log, where a post has run, the
    post's line winning. A sample whose folder, run.log or figure of names is missing is
    written in as failed. The last line gives the highest value of each figure over the
    samples that gave it all. Returns the numbers of the failed samples.
    """
    runs = Path(runs)
    width = max(len(name) for name in names)
    rows = [f"{'sample':>6}  " + " ".join(f"{name:>{width}}" for name in names)]
    failures = []
    highest = {}
    for sample in range(1, count + 1):
        folders = sorted(runs.glob(f"*_sample_{sample}"))
        try:
            if len(folders) != 1:
                raise MeasError(f"{len(folders)} run folders end in _sample_{sample}")
            figures = run_figures(folders[0] / "run.log")
            if (folders[0] / "post.log").exists():
                figures.update(run_figures(folders[0] / "post.log"))
            missing = [name for name in names if name not in figures]
            if missing:
                raise MeasError(f"no {', '.join(missing)} in {folders[0].name}")
        except MeasError as error:
            failures.append(sample)
            rows.append(f"{sample:>6}  failed: {error}")
            continue
        for name in names:
            highest[name] = max(highest.get(name, figures[name]), figures[name])
        rows.append(f"{sample:>6}  " + " ".join(f"{figures[name]:>{width}.3f}" for name in names))
    if highest:
        rows.append(f"{'max':>6}  " + " ".join(f"{highest[name]:>{width}.3f}" for name in names))
    rows.append(f"{count - len(failures)} of {count} samples gave every figure")
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    (out / "record.txt").write_text("\n".join(rows) + "\n")
    return failures
