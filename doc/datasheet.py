import argparse
import csv
import json
import math
import sys
import textwrap
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from bazra_meas import MeasError, read_s2p

ROOT = Path(__file__).resolve().parents[1]
TYPICAL = "tt"
DRAWN = ("bazra_bias", "bazra_drv", "bazra_cbcore")
SOURCE_WORDS = {
    "extracted": "extracted bias block, driver and core, lumped baluns",
    "schematic": "schematic",
}
NETLIST_WORDS = {"extracted": "extracted blocks", "schematic": "schematic", "model": "model"}
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
POINTS_HEADER = ["pin_dbm", "pout_dbm", "gain_db", "pdc_mw", "pae_pct", "role"]
SWEEP_HEADER = ["pin_dbm", "pout_dbm", "gain_db", "pdc_mw", "pae_pct"]
PARAMS = {
    "corner": str, "process": str, "vdd": float, "temp": float, "gain": float, "vsat": float,
    "p": float, "iq": float, "a": float, "s21_db": float, "pdc_idle_mw": float,
}
CONDITION_UNITS = {"vdd": "V", "temp": "C"}
COLOURS = {"tt": "black", "ss_cold": "tab:blue", "ss_hot": "tab:red", "ff_cold": "tab:green"}
SPARE_COLOURS = ["tab:purple", "tab:orange", "tab:brown", "tab:olive", "tab:cyan"]
TABLE_MARKER = ".. model parameter table"


class DatasheetError(Exception):
    """An input of the datasheet that is missing, unreadable or not in its format."""


# inputs

def read_text(path, what):
    try:
        return Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        reason = getattr(error, "strerror", None) or error
        raise DatasheetError(f"{path}: cannot read the {what} ({reason})") from None


def read_toml(path):
    try:
        return tomllib.loads(read_text(path, "configuration"))
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path}: not valid TOML ({error})") from None


def read_rows(limits_path, config_path):
    """The corner names and the [[spec]] rows, locked ones first, each marked as locked or not."""
    limits, config = read_toml(limits_path), read_toml(config_path)
    corners = [corner["name"] for corner in limits.get("corner", [])]
    if not corners:
        raise DatasheetError(f"{limits_path}: no [[corner]]")
    rows = []
    for locked, table in ((True, limits), (False, config)):
        for entry in table.get("spec", []):
            if "name" not in entry or "figure" not in entry:
                raise DatasheetError(f"a [[spec]] row without name or figure: {entry}")
            rows.append({**entry, "locked": locked})
    names = [row["name"] for row in rows]
    if len(set(names)) != len(names):
        raise DatasheetError("a [[spec]] row name appears twice in the limits and the configuration")
    return corners, rows


def read_csv(path, header, what):
    text = read_text(path, what)
    lines = list(csv.reader(text.splitlines()))
    if not lines or lines[0] != header:
        raise DatasheetError(f"{path}: header is {lines[0] if lines else 'missing'}, expected {','.join(header)}")
    records = []
    for number, fields in enumerate(lines[1:], 2):
        if not fields:
            continue
        if len(fields) != len(header):
            raise DatasheetError(f"{path}: line {number} has {len(fields)} fields, expected {len(header)}")
        records.append((number, dict(zip(header, fields))))
    if not records:
        raise DatasheetError(f"{path}: no data lines")
    return records


def number(text, path, line):
    try:
        value = float(text)
    except ValueError:
        raise DatasheetError(f"{path}: line {line}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise DatasheetError(f"{path}: line {line}: value is not finite")
    return value


def read_values(path):
    """Each row's (value, where) pairs and its unit, from a run's spec/values.csv."""
    values = {}
    for line, record in read_csv(path, VALUES_HEADER, "figures of the run"):
        if not record["where"]:
            raise DatasheetError(f"{path}: line {line} says nowhere")
        entry = values.setdefault(record["row"], {"unit": record["unit"], "values": []})
        entry["values"].append((number(record["value"], path, line), record["where"]))
    return values


def netlist_kind(folder):
    """extracted or schematic, from the cells that sign-off wrote into a bench's run folder."""
    path = Path(folder) / "cells.spice"
    text = read_text(path, "cells of the bench")
    if ".subckt" not in text.lower():
        raise DatasheetError(f"{path}: holds no subcircuit")
    # signoff names the extractor, Magic or the project (Magic's netlist with the MOS
    # fingers combined)
    lines = text.splitlines()
    marked = [cell for cell in DRAWN if any(line.startswith(f"* {cell}, extracted by ") for line in lines)]
    if marked and len(marked) < len(DRAWN):
        raise DatasheetError(f"{path}: only {', '.join(marked)} of the drawn blocks extracted")
    return "extracted" if marked else "schematic"


def bench_kind(spec, bench):
    folders = sorted(path for path in (Path(spec) / bench).glob("*") if path.is_dir())
    if not folders:
        raise DatasheetError(f"{Path(spec) / bench}: no run folder of bench {bench}")
    kinds = {netlist_kind(folder) for folder in folders}
    if len(kinds) > 1:
        raise DatasheetError(f"{Path(spec) / bench}: some corners ran the extracted blocks and some the schematic")
    return kinds.pop()


def read_model(folder):
    """One corner of the model bench: its parameters, transistor points and model sweep."""
    folder = Path(folder)
    try:
        params = json.loads(read_text(folder / "params.json", "model parameters"))
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{folder / 'params.json'}: not valid JSON ({error})") from None
    if not isinstance(params, dict):
        raise DatasheetError(f"{folder / 'params.json'}: not a JSON object")
    for key, kind in PARAMS.items():
        if key not in params:
            raise DatasheetError(f"{folder / 'params.json'}: no {key}")
        if kind is float and (isinstance(params[key], bool) or not isinstance(params[key], (int, float))
                              or not math.isfinite(params[key])):
            raise DatasheetError(f"{folder / 'params.json'}: {key} is not a finite number")
    if params["corner"] != folder.name:
        raise DatasheetError(f"{folder / 'params.json'}: corner {params['corner']} in the folder of {folder.name}")

    points = read_csv(folder / "points.csv", POINTS_HEADER, "transistor points")
    for line, record in points:
        if record["role"] not in ("fit", "check"):
            raise DatasheetError(f"{folder / 'points.csv'}: line {line}: role '{record['role']}' "
                                 "is neither fit nor check")
    roles = [record["role"] for _, record in points]
    if "check" not in roles or "fit" not in roles:
        raise DatasheetError(f"{folder / 'points.csv'}: needs fit and check points")

    sweep = read_csv(folder / "sweep.csv", SWEEP_HEADER, "model sweep")
    model = {name: np.array([number(record[name], folder / "sweep.csv", line) for line, record in sweep])
             for name in SWEEP_HEADER}
    if np.any(np.diff(model["pin_dbm"]) <= 0):
        raise DatasheetError(f"{folder / 'sweep.csv'}: input power does not increase")
    transistors = {name: np.array([number(record[name], folder / "points.csv", line) for line, record in points])
                   for name in SWEEP_HEADER}
    transistors["role"] = np.array(roles)
    return {"params": params, "points": transistors, "sweep": model, "kind": netlist_kind(folder)}


def read_sweep(sweep, corners):
    """Every corner folder of the model bench, in the order of the specification's corners."""
    folders = [path for path in Path(sweep).glob("*") if path.is_dir()] if Path(sweep).is_dir() else []
    if not folders:
        raise DatasheetError(f"{sweep}: no corner folder of the model bench")
    folders.sort(key=lambda path: in_corner_order(path.name, corners))
    if missing := [corner for corner in corners if corner not in {folder.name for folder in folders}]:
        raise DatasheetError(f"{sweep}: no folder of {', '.join(missing)}")
    return {folder.name: read_model(folder) for folder in folders}


def in_corner_order(name, corners):
    return (corners.index(name), "") if name in corners else (len(corners), name)


# summary of one row

def parse_where(where):
    """(corner, conditions, sample, statistic) of a values.csv place such as 'tt vdd=2.2 sample 3'."""
    head, _, statistic = where.partition(", ")
    words = head.split()
    conditions = tuple(word for word in words[1:] if "=" in word)
    sample = words[words.index("sample") + 1] if "sample" in words[1:-1] else None
    return words[0], conditions, sample, statistic


def margin(row, value):
    bars = [value - row["min"]] if "min" in row else []
    bars += [row["max"] - value] if "max" in row else []
    return min(bars, default=0.0)


def summarize(row, values):
    """Lowest and highest (value, where) of a row over its corners, and its typical value.

    The typical value is the row's own figure at tt: the value of least margin among
    the plain tt runs of the row, so a row held over both supply extremes reads its
    worse one. A row of mismatch samples or statistics has none.
    """
    if not values:
        raise DatasheetError(f"row {row['name']} has no value")
    lowest = min(values, key=lambda pair: pair[0])
    highest = max(values, key=lambda pair: pair[0])
    plain = [value for value, where in values
             if parse_where(where)[0] == TYPICAL and not any(parse_where(where)[2:])]
    typical = min(plain, key=lambda value: margin(row, value)) if plain else None
    return lowest, typical, highest


def level(text):
    try:
        return 0, float(text), text
    except ValueError:
        return 1, 0.0, text


def conditions_text(values, corners):
    places = [parse_where(where) for _, where in values]
    seen = sorted({place[0] for place in places}, key=lambda name: in_corner_order(name, corners))
    words = ["every corner" if set(seen) == set(corners) else ", ".join(seen)]
    settings = {}
    for place in places:
        for condition in place[1]:
            name, _, setting = condition.partition("=")
            settings.setdefault(name, []).append(setting)
    for name, found in settings.items():
        levels = sorted(set(found), key=level)
        words.append(" and ".join(levels) + f" {CONDITION_UNITS.get(name, name)}".rstrip())
    samples = {place[2] for place in places if place[2]}
    if samples:
        words.append(f"{len(samples)} samples")
    words += list(dict.fromkeys(place[3] for place in places if place[3]))
    return ", ".join(words)


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g}{unit}"
    if "min" in row:
        return f"at least {row['min']:g}{unit}"
    if "max" in row:
        return f"at most {row['max']:g}{unit}"
    return "none"


def status_text(row, values):
    word = "met" if all(margin(row, value) >= 0 for value, _ in values) else "missed"
    return word + " (stretch)" * bool(row.get("stretch"))


def shown(value):
    return "" if value is None else f"{value + 0.0:.4g}"


def corner_of(where):
    corner, conditions, sample, statistic = parse_where(where)
    return corner if not sample else f"{corner}, sample {sample}"


# tables

def rst_table(title, header, body, widths):
    lines = [f".. list-table:: {title}", "   :header-rows: 1", f"   :widths: {' '.join(map(str, widths))}", ""]
    for cells in [header, *body]:
        cells = [rst_cell(cell) for cell in cells]
        lines.append(f"   * - {cells[0]}".rstrip())
        lines += [f"     - {cell}".rstrip() for cell in cells[1:]]
    return lines + [""]


def rst_cell(text):
    # a cell of one punctuation mark, such as %, would read as a transition
    return "\\" + text if len(text) == 1 and not text.isalnum() else text


def characteristics(rows, values, corners, spec, label):
    header = ["Characteristic", "Limit", "Lowest", "Typical (tt)", "Highest", "Unit", "Conditions", "Netlist", "Status"]
    kinds = {}
    tables = []
    for locked, title in ((True, "rows of the specification"), (False, "the project's own rows")):
        body = []
        for row in (row for row in rows if row["locked"] == locked):
            bench = row["figure"].split(".")[0]
            found = values.get(row["name"])
            if not found:
                body.append([row.get("about", row["name"]), limit_text(row), "", "", "", row.get("unit", ""),
                             "", "", "no value in this run" + " (stretch)" * bool(row.get("stretch"))])
                continue
            if bench not in kinds:
                kinds[bench] = "model" if bench == "model" else bench_kind(spec, bench)
            lowest, typical, highest = summarize(row, found["values"])
            body.append([
                row.get("about", row["name"]), limit_text(row),
                f"{shown(lowest[0])} ({corner_of(lowest[1])})", shown(typical),
                f"{shown(highest[0])} ({corner_of(highest[1])})", found["unit"],
                conditions_text(found["values"], corners), NETLIST_WORDS[kinds[bench]],
                status_text(row, found["values"]),
            ])
        tables += rst_table(f"Electrical characteristics, {title}, {label}", header, body,
                            [30, 8, 10, 7, 10, 4, 12, 8, 7])
    return tables


def model_table(models, label):
    header = ["Corner", "Process", "vdd (V)", "Temp. (C)", "G (V/V)", "Model small-signal gain (dB)",
              "Transistor S21 (dB)", "Vsat (V)", "p",
              "Iq (mA)", "a (A/V^2)", "Idle DC power (mW)", "Pout at check, transistors / model (dBm)"]
    body = []
    for corner, model in models.items():
        params = model["params"]
        check, model_at_check = check_point(model)
        # the thevenin source drives an equal load, so the gain into 50 ohm is G / 2
        small_signal = 20 * math.log10(params["gain"] / 2)
        body.append([corner, params["process"], f"{params['vdd']:g}", f"{params['temp']:g}", shown(params["gain"]),
                     shown(small_signal), shown(params["s21_db"]), shown(params["vsat"]), shown(params["p"]),
                     shown(params["iq"] * 1e3), shown(params["a"]), shown(params["pdc_idle_mw"]),
                     f"{check[1]:.2f} / {model_at_check:.2f} at {check[0]:g} dBm in"])
    return rst_table(f"Model parameters, {label}", header, body, [7, 6, 5, 5, 6, 6, 6, 6, 5, 6, 7, 7, 14])


def check_point(model):
    """The transistors' check point (pin, pout) and the model's output power at that input."""
    points, sweep = model["points"], model["sweep"]
    index = int(np.flatnonzero(points["role"] == "check")[0])
    pin = points["pin_dbm"][index]
    if not sweep["pin_dbm"][0] <= pin <= sweep["pin_dbm"][-1]:
        raise DatasheetError(f"the check point at {pin:g} dBm is outside the model sweep")
    return (pin, points["pout_dbm"][index]), float(np.interp(pin, sweep["pin_dbm"], sweep["pout_dbm"]))


def write_tables(path, label, substitutions, characteristics_lines, model_lines):
    lines = [f".. Generated by doc/datasheet.py from the {label}. Do not edit by hand, run make datasheet.", ""]
    lines += [f".. |{name}| replace:: {words}" for name, words in substitutions.items()]
    lines += ["", *characteristics_lines, TABLE_MARKER, "", *model_lines]
    Path(path).write_text("\n".join(lines))


# plots

def colour(corner, corners):
    if corner in COLOURS:
        return COLOURS[corner]
    return SPARE_COLOURS[corners.index(corner) % len(SPARE_COLOURS)]


def title(figure, text, label, source):
    figure.suptitle(textwrap.fill(f"{text}, {label}", 100) + f"\n{source}", fontsize=8)


def read_sparams(spec, corners):
    """The two-port data of both ranges at every corner, keyed by bench and corner."""
    data = {}
    for bench in ("sp_hi", "sp_lo"):
        for corner in corners:
            try:
                data[bench, corner] = read_s2p(Path(spec) / bench / corner / "sp.s2p")
            except MeasError as error:
                raise DatasheetError(str(error)) from None
    return data


def sparams_plot(path, data, corners, label, source):
    figure, axes = plt.subplots(1, 2, figsize=(6, 4), sharey=True)
    for axis, bench, name in zip(axes, ("sp_hi", "sp_lo"), ("high range", "low range")):
        for corner in corners:
            freq, s = data[bench, corner]
            ghz = freq / 1e9
            if corner == TYPICAL:
                for (i, j), style in (((1, 0), "-"), ((0, 0), "--"), ((1, 1), ":")):
                    axis.plot(ghz, 20 * np.log10(np.abs(s[:, i, j])), style, color="black", linewidth=1.4,
                              label=f"S{i + 1}{j + 1} {corner}")
            else:
                axis.plot(ghz, 20 * np.log10(np.abs(s[:, 1, 0])), "-", color=colour(corner, corners),
                          linewidth=0.8, label=f"S21 {corner}")
        axis.axvline(24, color="grey", linewidth=0.5)
        axis.set_title(name, fontsize=8)
        axis.set_xlabel("frequency (GHz)", fontsize=8)
        axis.set_xlim(1, 60)
        axis.grid(linewidth=0.3)
        axis.tick_params(labelsize=7)
    axes[0].set_ylabel("dB", fontsize=8)
    axes[0].set_ylim(bottom=max(axes[0].get_ylim()[0], -40))
    axes[0].legend(fontsize=6, loc="lower right")
    title(figure, "S-parameters", label, source)
    save(figure, path)


def model_plot(path, models, label, source, panels):
    figure, axes = plt.subplots(1, 2, figsize=(6, 4))
    for axis, (name, scale, text) in zip(axes, panels):
        for corner, model in models.items():
            tint = colour(corner, list(models))
            vdd = model["params"]["vdd"]
            sweep, points = model["sweep"], model["points"]
            axis.plot(sweep["pin_dbm"], scale(sweep[name], vdd), color=tint, linewidth=1, label=corner)
            for role, marker in (("fit", "o"), ("check", "s")):
                chosen = points["role"] == role
                axis.plot(points["pin_dbm"][chosen], scale(points[name][chosen], vdd), marker, color=tint,
                          markersize=4, markerfacecolor="none" if role == "check" else tint)
        axis.set_xlabel("input power (dBm)", fontsize=8)
        axis.set_ylabel(text, fontsize=8)
        axis.grid(linewidth=0.3)
        axis.tick_params(labelsize=7)
    axes[0].plot([], [], "o", color="grey", markersize=4, label="transistors, fit")
    axes[0].plot([], [], "s", color="grey", markersize=4, markerfacecolor="none", label="transistors, check")
    axes[0].legend(fontsize=6, loc="best")
    title(figure, "Model (lines) and transistors (points)", label, source)
    save(figure, path)


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    plt.close(figure)


# command

def main(argv=None):
    parser = argparse.ArgumentParser(prog="datasheet.py", description="plots and tables of the Bazra datasheet")
    parser.add_argument("--run", required=True, type=Path,
                        help="whole sign-off run folder, such as build/signoff/bazra")
    parser.add_argument("--sweep", type=Path, help="model bench run folders (default RUN/spec/model)")
    parser.add_argument("--label", required=True, help="words that name the run, as titles and captions show them")
    parser.add_argument("--sweep-label", help="words that name the model bench run, where SWEEP is outside RUN")
    parser.add_argument("--limits", type=Path, default=ROOT / "signoff/bazra.limits.toml")
    parser.add_argument("--config", type=Path, default=ROOT / "signoff/bazra.toml")
    parser.add_argument("--out", type=Path, default=ROOT / "doc")
    args = parser.parse_args(argv)

    try:
        if not args.label.strip():
            raise DatasheetError("the label is empty; it must name the run")
        spec = args.run / "spec"
        sweep = args.sweep or spec / "model"
        inside = sweep.resolve().is_relative_to(args.run.resolve())
        if not inside and not args.sweep_label:
            raise DatasheetError(f"{sweep} is outside {args.run}, so it needs its own --sweep-label")
        sweep_label = args.sweep_label or args.label
        corners, rows = read_rows(args.limits, args.config)
        values = read_values(spec / "values.csv")
        if unknown := sorted(set(values) - {row["name"] for row in rows}):
            raise DatasheetError(f"{spec / 'values.csv'} has rows that no configuration names: {', '.join(unknown)}")
        models = read_sweep(sweep, corners)
        model_kinds = {model["kind"] for model in models.values()}
        if len(model_kinds) > 1:
            raise DatasheetError(f"{sweep}: some corners ran the extracted blocks and some the schematic")
        sparams_kinds = {bench_kind(spec, bench) for bench in ("sp_hi", "sp_lo")}
        if len(sparams_kinds) > 1:
            raise DatasheetError(f"{spec}: sp_hi and sp_lo ran different netlists")
        sources = {"sparams": SOURCE_WORDS[sparams_kinds.pop()], "points": SOURCE_WORDS[model_kinds.pop()]}
        model_source = f"transistors on the {sources['points']}"

        sparams = read_sparams(spec, corners)
        substitutions = {"run": args.label, "model run": sweep_label, "sparams source": sources["sparams"],
                         "points source": sources["points"]}
        characteristics_lines = characteristics(rows, values, corners, spec, args.label)
        model_lines = model_table(models, sweep_label)

        args.out.mkdir(parents=True, exist_ok=True)
        sparams_plot(args.out / "sparams.png", sparams, corners, args.label, f"transistors on the {sources['sparams']}")
        model_plot(args.out / "compression.png", models, sweep_label, model_source, [
            ("pout_dbm", lambda data, vdd: data, "output power (dBm)"),
            ("gain_db", lambda data, vdd: data, "gain (dB)"),
        ])
        model_plot(args.out / "supply_pae.png", models, sweep_label, model_source, [
            ("pdc_mw", lambda data, vdd: data / vdd, "supply current (mA)"),
            ("pae_pct", lambda data, vdd: data, "PAE (%)"),
        ])
        write_tables(args.out / "datasheet_tables.rst", args.label, substitutions, characteristics_lines, model_lines)
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    print(f"datasheet: wrote sparams.png, compression.png, supply_pae.png and datasheet_tables.rst in {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
