import tomllib
from pathlib import Path

from .errors import MeasError
from .sparams import read_s2p


def extracted_cells(config):
    """The cells that a configuration simulates from their extracted netlists."""
    try:
        settings = tomllib.loads(Path(config).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise MeasError(f"{config}: {error}") from None
    return [cell["name"] for cell in settings.get("cell", []) if cell.get("extracted")]


def write_views(runs, ranges, corners, commit, cells, out):
    """Copy each range's and corner's .s2p into out with a header naming them.

    runs/BENCH/CORNER/sp.s2p is what signoff sim writes. A file that is missing or does
    not read as a two-port is a failure, written into out/record.txt."""
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    drawn = ", ".join(cells) if cells else "none"
    lines, failures = [], []
    for name, bench in ranges.items():
        for corner in corners:
            source = Path(runs, bench, corner, "sp.s2p")
            target = out / f"bazra_{name}_{corner}.s2p"
            try:
                freq, _ = read_s2p(source)
                text = source.read_text()
            except (OSError, MeasError) as error:
                failures.append(f"{name} {corner}")
                lines.append(f"{target.name}: not written, {error}")
                continue
            header = [f"! bazra, {name} range, corner {corner}",
                      f"! commit {commit}",
                      f"! extracted blocks: {drawn}; the others are their schematics"]
            target.write_text("\n".join(header) + "\n" + text)
            lines.append(f"{target.name}: {len(freq)} points, {freq[0] / 1e9:g} to {freq[-1] / 1e9:g} GHz")
    (out / "record.txt").write_text("\n".join(lines) + "\n")
    return failures
