import argparse
import math
import sys
from pathlib import Path

from .burst import burst_figures
from .burst import record as burst_record
from .errors import MeasError
from .hog import hog_figures
from .hold import hold_figures
from .loop import loop_figures
from .model import model_figures
from .ring import ring_figures
from .sparams import s21_spread, sparam_figures
from .samples import sample_record
from .settle import settle_figures
from .sweep import collect
from .touchstone import extracted_cells, write_views
from .tran import tran_figures
from .vswr import record


def span(text):
    try:
        low, high = (float(part) for part in text.split(":"))
    except ValueError:
        raise argparse.ArgumentTypeError(f"'{text}' is not LOW:HIGH") from None
    if not low < high:
        raise argparse.ArgumentTypeError(f"'{text}' is not increasing")
    return low, high


def segments(texts):
    named = {}
    for text in texts:
        name, _, times = text.partition(":")
        if not name.isidentifier():
            raise MeasError(f"segment '{text}' has no name")
        try:
            named[name] = span(times)
        except argparse.ArgumentTypeError as error:
            raise MeasError(f"segment '{text}': {error}") from None
    return named


def labelled(texts):
    files = {}
    for text in texts:
        label, _, path = text.partition("=")
        if not label.isidentifier() or not path:
            raise MeasError(f"'{text}' is not LABEL=FILE")
        files[label] = path
    return files


def sides(texts):
    named = {}
    for text in texts:
        common, _, pattern = text.partition("=")
        if not common or not pattern:
            raise MeasError(f"'{text}' is not COMMON=PATTERN")
        named[common] = pattern
    return named


def runs(texts):
    named = {}
    for text in texts:
        name, _, setting = text.partition(":")
        parameter, _, value = setting.partition("=")
        try:
            named[name] = {parameter: float(value)}
        except ValueError:
            raise MeasError(f"'{text}' is not NAME:PARAMETER=VALUE") from None
        if not name.isidentifier() or not parameter.isidentifier():
            raise MeasError(f"'{text}' is not NAME:PARAMETER=VALUE")
    return named


def print_record(command, out, write):
    """Run write, which writes out/record.txt and returns the failed runs, and print the record."""
    try:
        failures = write()
    except MeasError as error:
        print(f"bazra_meas {command}: {error}", file=sys.stderr)
        return 1
    print(Path(out, "record.txt").read_text(), end="")
    if failures:
        print(f"bazra_meas {command}: {len(failures)} runs failed", file=sys.stderr)
        return 1
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="bazra_meas")
    commands = parser.add_subparsers(dest="command", required=True)

    sparams = commands.add_parser("sparams", help="gain, stability and match of one .s2p")
    sparams.add_argument("file")
    sparams.add_argument("--f0", type=float, default=24e9)
    sparams.add_argument("--band", type=span, default=(1e9, 60e9), help="K and B1 band, Hz")
    sparams.add_argument("--match-band", type=span, default=(23e9, 25e9), help="S11 band, Hz")
    sparams.add_argument("--label", help="prefix of the printed names, for several files in one run")

    spread = commands.add_parser("spread", help="S21 spread at f0 over several .s2p")
    spread.add_argument("files", nargs="+")
    spread.add_argument("--f0", type=float, default=24e9)

    tran = commands.add_parser("tran", help="output tone and supply power of a wrdata file")
    tran.add_argument("file")
    tran.add_argument("--f0", type=float, required=True)
    tran.add_argument("--idle", type=span, required=True, help="T0:T1 in s")
    tran.add_argument("--window", type=float, required=True, help="s, rounded down to cycles")
    tran.add_argument("--peaks-from", type=float, help="s, start of the peak voltages (default: whole record)")
    tran.add_argument("--between", action="store_true",
                      help="read each peak voltage between samples, by a parabola through its crest")
    tran.add_argument("--pin-dbm", type=float, help="available input power, dBm, for the power-added efficiency")

    loop = commands.add_parser("loop", help="phase margin of each loop from its injection runs")
    loop.add_argument("folder", help="folder of the loop_NAME_series.dat and loop_NAME_shunt.dat files")
    loop.add_argument("names", nargs="+", metavar="NAME")

    settle = commands.add_parser("settle", help="settling of the i_* columns of a wrdata file")
    settle.add_argument("file")
    settle.add_argument("--segment", action="append", required=True, metavar="NAME:T0:T1",
                        help="settling from T0, against the value at T1")
    settle.add_argument("--compare", type=span, required=True, help="T0:T1, drift of each column")
    settle.add_argument("--band", type=float, default=0.01, help="relative settling band")

    ring = commands.add_parser("ring", help="Q of the slowest ring above a corner, per wrdata file")
    ring.add_argument("files", nargs="+", metavar="LABEL=FILE")
    ring.add_argument("--start", type=float, required=True, help="s, after the kick")
    ring.add_argument("--corner", type=float, default=5e9, help="high-pass corner, Hz")

    hog = commands.add_parser("hog", help="CB junction rise and current sharing from a raw file")
    hog.add_argument("file")
    hog.add_argument("--window", type=span, required=True, help="T0:T1 in s, averaged")
    hog.add_argument("--junctions", required=True, help="pattern of the devices' thermal nodes")
    hog.add_argument("--side", action="append", required=True, metavar="COMMON=PATTERN",
                     help="a side's common emitter node and its ballast nets")
    hog.add_argument("--count", type=int, required=True, help="number of devices")

    hold = commands.add_parser("hold", help="pair current and base line from idle into drive")
    hold.add_argument("file")
    hold.add_argument("--idle", type=span, required=True, help="T0:T1 in s, averaged")
    hold.add_argument("--drive", type=span, required=True, help="T0:T1 in s, searched for the peak")
    hold.add_argument("--window", type=float, required=True, help="s, length of each mean")
    hold.add_argument("--step", type=float, help="s, between window starts (default: window / 100)")

    burst = commands.add_parser("burst", help="output power, pair current and junctions of a burst run, in 1 ns windows")
    burst.add_argument("file")
    burst.add_argument("--span", action="append", required=True, metavar="NAME:T0:T1",
                       help="a drive span, named in the printed figures")
    burst.add_argument("--settle", type=span, required=True, help="T0:T1 in s, mean output power")
    burst.add_argument("--after", type=float, required=True, help="s into each span, start of its power figures")

    burst_log = commands.add_parser("burst-record", help="the burst record from signoff sim's output")
    burst_log.add_argument("log", help="what signoff sim printed, in the folder given to --out")
    burst_log.add_argument("--run", action="append", required=True, metavar="NAME:PARAMETER=VALUE",
                           help="a run and its bench parameter, the continuous run first")
    burst_log.add_argument("--corner", required=True)
    burst_log.add_argument("--temp", type=float)
    burst_log.add_argument("--vdd", type=float)
    burst_log.add_argument("--span", action="append", required=True, metavar="T0:T1", type=span,
                           help="a burst, in s")
    burst_log.add_argument("--settle", type=span, required=True, help="T0:T1 in s, of the continuous run")
    burst_log.add_argument("--after", type=float, required=True, help="s into each burst")
    burst_log.add_argument("--target", type=float, required=True, help="dB either side of the settled power")
    burst_log.add_argument("--out", required=True)

    model = commands.add_parser("model", help="fit the Rapp model at the corner and run it (under signoff)")
    model.add_argument("--osdi", required=True, help="compiled model")

    sweep = commands.add_parser("sweep", help="join the model runs of several corners")
    sweep.add_argument("runs", help="folder of the model bench's corner folders")
    sweep.add_argument("--corner", action="append", required=True)
    sweep.add_argument("--out", required=True)

    views = commands.add_parser("touchstone", help="Touchstone files of the amplifier from signoff sim's sp runs")
    views.add_argument("runs", help="the spec folder that signoff sim wrote")
    views.add_argument("--range", action="append", required=True, help="NAME=BENCH, e.g. high=sp_hi")
    views.add_argument("--corner", action="append", required=True)
    views.add_argument("--commit", required=True)
    views.add_argument("--config", required=True, help="the configuration that was simulated")
    views.add_argument("--out", required=True)
    vswr = commands.add_parser("vswr", help="table of the load-mismatch runs from signoff sim's output")
    vswr.add_argument("log", help="what signoff sim printed")
    vswr.add_argument("--corner", required=True)
    vswr.add_argument("--temp", action="append", type=float, required=True)
    vswr.add_argument("--phase", action="append", type=float, required=True)
    vswr.add_argument("--vdd", type=float)
    vswr.add_argument("--out", required=True)

    samples = commands.add_parser("samples", help="table of one bench's mismatch samples from their run folders")
    samples.add_argument("runs", help="the bench's folder of run folders")
    samples.add_argument("--count", type=int, required=True, help="samples 1 to COUNT")
    samples.add_argument("--figure", action="append", required=True, help="a printed figure to tabulate")
    samples.add_argument("--out", required=True)

    args = parser.parse_args(argv)
    if args.command == "samples":
        return print_record("samples", args.out, lambda: sample_record(
            args.runs, args.count, args.figure, args.out))
    if args.command == "touchstone":
        return print_record("touchstone", args.out, lambda: write_views(
            args.runs, labelled(args.range), args.corner, args.commit, extracted_cells(args.config), args.out))
    if args.command == "vswr":
        return print_record("vswr", args.out, lambda: record(
            args.log, "vswr", args.corner, args.temp, args.phase, args.out, args.vdd))
    if args.command == "burst-record":
        changes = {name: value for name, value in (("temp", args.temp), ("vdd", args.vdd)) if value is not None}
        return print_record("burst-record", args.out, lambda: burst_record(
            args.log, runs(args.run), "burst", args.corner, changes,
            args.span, args.settle, args.after, args.target, args.out))
    if args.command == "sweep":
        failures = collect(args.runs, args.corner, args.out)
        print(Path(args.out, "record.txt").read_text(), end="")
        if failures:
            print(f"bazra_meas sweep: failed at {', '.join(sorted(set(failures)))}", file=sys.stderr)
            return 1
        return 0

    try:
        if args.command == "sparams":
            figures = sparam_figures(args.file, args.f0, args.band, args.match_band)
        elif args.command == "spread":
            figures = {"s21_spread_db": s21_spread(args.files, args.f0)}
        elif args.command == "ring":
            figures = ring_figures(labelled(args.files), args.start, args.corner)
        elif args.command == "hog":
            figures = hog_figures(args.file, args.window, args.junctions, sides(args.side), args.count)
        elif args.command == "hold":
            figures = hold_figures(args.file, args.idle, args.drive, args.window, args.step)
        elif args.command == "burst":
            figures = burst_figures(args.file, segments(args.span), args.settle, args.after)
        elif args.command == "loop":
            figures = loop_figures(args.folder, args.names)
        elif args.command == "model":
            figures = model_figures(args.osdi)
        elif args.command == "settle":
            figures = settle_figures(args.file, segments(args.segment), args.compare, args.band)
        else:
            figures = tran_figures(args.file, args.f0, args.idle, args.window, args.peaks_from, args.between,
                                   args.pin_dbm)
        for name, value in figures.items():
            if not math.isfinite(value):
                raise MeasError(f"{name} is {value}")
    except MeasError as error:
        print(f"bazra_meas {args.command}: {error}", file=sys.stderr)
        return 1

    prefix = f"{args.label}_" if getattr(args, "label", None) else ""
    for name, value in figures.items():
        print(f"{prefix}{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
