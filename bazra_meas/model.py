import csv
import json
import os
import re
import subprocess
from pathlib import Path

import numpy as np

from . import rapp
from .errors import MeasError
from .sparams import sparam_figures
from .tran import mean_over, read_wrdata, tone_power_dbm, tran_figures

F0 = 24e9
FIT_LEVELS = (-10.0, -6.0, 2.0, 4.0)
CHECK_LEVEL = -2.0
IDLE = 1e-9
RAMP = 0.2e-9
HOLD = 4e-9
WINDOW_CYCLES = 24
SWEEP = (-30.0, 8.0, 0.5)

STEP_DECK = "benches/model_step.sp"
CHECK_DECK = "benches/tran_hi.sp"
SMALL_DECK = "benches/sp_hi.sp"
SWEEP_DECK = "benches/model_sweep.sp"
TOP_LEVEL = "ip/bazra.sp"

# what signoff also treats as a failed ngspice run
FAILED = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|"
                    r"interrupted due to error|Timestep too small|no such command|"
                    r"Undefined parameter|Unable to open input file", re.M)


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise MeasError(f"${name} is not set; the model bench runs under signoff")
    return value


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise MeasError(f"{path}: cannot read ({error.strerror})") from None


def top_level(root):
    """The top level's own subcircuits, without the .include lines of its blocks."""
    lines = read_text(root / TOP_LEVEL).splitlines()
    return "\n".join(line for line in lines if not line.lower().startswith(".include"))


def compose(root, body, header, netlist, params=()):
    """A deck from the corner's header, the cells' netlist and a bench body.

    The body's include of the top level becomes the top level's own subcircuits, and
    its other includes are written in, so that the cells come from the netlist alone.
    """
    body_path = root / body
    lines = read_text(body_path).splitlines()
    deck = [lines[0], read_text(header).rstrip(), f".include {netlist}"]
    deck += [f".param {name}={value:.6g}" for name, value in params]
    for line in lines[1:]:
        words = line.split()
        if words and words[0].lower() == ".include":
            target = (body_path.parent / words[1].strip("\"'")).resolve()
            if target == (root / TOP_LEVEL).resolve():
                deck.append(top_level(root))
            else:
                deck.append(read_text(target).rstrip())
        else:
            deck.append(line)
    return "\n".join(deck) + "\n"


def start(folder, deck_text):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(deck_text)
    log = open(folder / "run.log", "w")
    return subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log,
                            stderr=subprocess.STDOUT), log


def finish(name, folder, process, log):
    code = process.wait()
    log.close()
    text = read_text(folder / "run.log")
    failed = FAILED.search(text)
    if code != 0 or failed:
        reason = failed.group(0).strip() if failed else f"exit status {code}"
        raise MeasError(f"{name} simulation failed ({reason}), see {folder / 'run.log'}")


def step_points(path, vdd):
    """Output tone and supply power at the end of each fit level of the stepped run."""
    columns = read_wrdata(path)
    time, vout, psup = columns["time"], columns["vout"], columns["psup"]
    window = WINDOW_CYCLES / F0
    idle = 1e3 * mean_over(time, psup, IDLE / 2, IDLE)
    points = []
    for k, level in enumerate(FIT_LEVELS):
        stop = IDLE + (k + 1) * (RAMP + HOLD)
        pout = tone_power_dbm(time, vout, F0, stop, WINDOW_CYCLES)
        pdc = 1e3 * mean_over(time, psup, stop - window, stop)
        points.append((level, pout, pdc))
    return idle, points


def sweep_points(path, vdd, levels):
    """Output tone and supply power of each level of the model's sweep, last cycle of two."""
    columns = read_wrdata(path)
    time, vout, idd = columns["time"], columns["vout"], columns["idd"]
    points = []
    for k, level in enumerate(levels):
        stop = 2 * (k + 1) / F0
        pout = tone_power_dbm(time, vout, F0, min(stop, time[-1]), 1)
        pdc = 1e3 * vdd * mean_over(time, idd, stop - 1 / F0, min(stop, time[-1]))
        points.append((level, pout, pdc))
    return points


def write_csv(path, header, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(header)
        for row in rows:
            writer.writerow([f"{value:.6g}" if isinstance(value, float) else value for value in row])


def model_figures(osdi):
    root = Path.cwd()
    folder = Path(environment("SIGNOFF_DIR"))
    header = environment("SIGNOFF_HEADER")
    netlist = environment("SIGNOFF_NETLIST")
    vdd = float(environment("SIGNOFF_VDD"))
    if not Path(osdi).is_file():
        raise MeasError(f"{osdi}: no compiled model (make model)")

    # transistor runs, side by side
    schedule = [("tidle", IDLE), ("tramp", RAMP), ("thold", HOLD)]
    schedule += [(f"level{k + 1}", level) for k, level in enumerate(FIT_LEVELS)]
    runs = {
        "step": compose(root, STEP_DECK, header, netlist, schedule),
        "check": compose(root, CHECK_DECK, header, netlist),
        "small": compose(root, SMALL_DECK, header, netlist),
    }
    started = {name: start(folder / name, text) for name, text in runs.items()}
    errors = []
    for name, (process, log) in started.items():
        try:
            finish(name, folder / name, process, log)
        except MeasError as error:
            errors.append(str(error))
    if errors:
        raise MeasError("; ".join(errors))

    idle_mw, fit_points = step_points(folder / "step" / "step.dat", vdd)
    check = tran_figures(folder / "check" / "tran.dat", F0, (0.5e-9, 1e-9), 1e-9)
    s21_db = sparam_figures(folder / "small" / "sp.s2p", F0, (1e9, 60e9), (23e9, 25e9))["s21_db"]

    # the limiter is fitted to the driven points alone, and the small-signal gain is
    # printed against the model instead of pulling its knee
    pin = np.array([level for level, _, _ in fit_points])
    pout = np.array([value for _, value, _ in fit_points])
    gain, vsat, p, residuals = rapp.fit_limiter(pin, pout)
    small_pin = -40.0
    small_model = float(rapp.response(gain, vsat, p, small_pin)[0][0])

    # the same limiter with its gain held at the .sp gain, printed beside the free fit;
    # its -2 dbm error comes from the limiter's own response, not from an ngspice run
    tied_gain, tied_vsat, tied_p, tied_residuals = rapp.fit_limiter(pin, pout, gain=2 * 10 ** (s21_db / 20))
    tied_check = float(rapp.response(tied_gain, tied_vsat, tied_p, CHECK_LEVEL)[0][0])
    free_check = float(rapp.response(gain, vsat, p, CHECK_LEVEL)[0][0])

    # supply current against the model's own output
    pdc = np.array([idle_mw] + [value for _, _, value in fit_points])
    _, mean_square = rapp.response(gain, vsat, p, pin)
    iq, a, current_residuals = rapp.fit_supply(1e-3 * pdc / vdd, np.concatenate([[0.0], mean_square]))

    print(f"fit at {vdd:g} V: gain {gain:.4g}, vsat {vsat:.4g} V, p {p:.4g}, "
          f"iq {1e3 * iq:.4g} mA, a {1e3 * a:.4g} mA/V^2")
    print("fit point        transistors      model   residual")
    labels = [f"{level:+.0f} dBm" for level in FIT_LEVELS]
    for label, level, value, residual in zip(labels, pin, pout, residuals):
        print(f"  {label:>12}  {value:8.3f} dBm  {value + residual:8.3f} dBm  {residual:+.3f} dB")
    print(f"  {'small signal':>12}  {small_pin + s21_db:8.3f} dBm  {small_model:8.3f} dBm  "
          f"{small_model - small_pin - s21_db:+.3f} dB  (.sp at {small_pin:+.0f} dBm in, not fitted)")
    print(f"gain held at S21: gain {tied_gain:.4g}, vsat {tied_vsat:.4g} V, p {tied_p:.4g}, "
          f"residuals {', '.join(f'{value:+.3f}' for value in tied_residuals)} dB, "
          f"-2 dBm error {tied_check - check['pout_dbm']:+.3f} dB "
          f"(free fit {free_check - check['pout_dbm']:+.3f} dB, both from the limiter's response)")
    for label, value, residual in zip(["idle"] + labels, pdc / vdd, current_residuals):
        print(f"  {label:>12}  {value:8.3f} mA   {value + 1e3 * residual:8.3f} mA   "
              f"{1e3 * residual:+.3f} mA")

    # the model in ngspice over the whole sweep
    low, high, step = SWEEP
    levels = np.round(np.arange(low, high + step / 2, step), 6)
    card = (f".model bazra_pa_fit bazra_pa gain={gain:.8g} vsat={vsat:.8g} p={p:.8g} "
            f"iq={iq:.8g} a={a:.8g}")
    deck = compose(root, SWEEP_DECK, header, netlist,
                   [("pstart", low), ("pstep", step), ("levels", len(levels))])
    deck = deck.replace("\n.control\n", f"\n{card}\n\n.control\npre_osdi {Path(osdi).resolve()}\n")
    process, log = start(folder / "sweep", deck)
    finish("model sweep", folder / "sweep", process, log)
    sweep = sweep_points(folder / "sweep" / "sweep.dat", vdd, levels)

    sweep_pin = np.array([level for level, _, _ in sweep])
    sweep_pout = np.array([value for _, value, _ in sweep])
    sweep_pdc = np.array([value for _, _, value in sweep])
    sweep_pae = rapp.pae_pct(sweep_pin, sweep_pout, 1e-3 * sweep_pdc)
    model_check = float(np.interp(CHECK_LEVEL, sweep_pin, sweep_pout))
    if not np.any(np.isclose(sweep_pin, CHECK_LEVEL)):
        raise MeasError(f"the sweep does not hold {CHECK_LEVEL:g} dBm")

    # records for the datasheet and the sweep
    write_csv(folder / "sweep.csv", ["pin_dbm", "pout_dbm", "gain_db", "pdc_mw", "pae_pct"],
              [(float(a_), float(b), float(b - a_), float(c), float(d))
               for a_, b, c, d in zip(sweep_pin, sweep_pout, sweep_pdc, sweep_pae)])
    rows = [(level, value, value - level, power,
             float(rapp.pae_pct(level, value, 1e-3 * power)), "fit")
            for level, value, power in fit_points]
    rows.append((CHECK_LEVEL, check["pout_dbm"], check["pout_dbm"] - CHECK_LEVEL,
                 check["pdc_drive_mw"],
                 float(rapp.pae_pct(CHECK_LEVEL, check["pout_dbm"], 1e-3 * check["pdc_drive_mw"])),
                 "check"))
    write_csv(folder / "points.csv",
              ["pin_dbm", "pout_dbm", "gain_db", "pdc_mw", "pae_pct", "role"], sorted(rows))
    params = {
        "corner": os.environ.get("SIGNOFF_CORNER", ""),
        "process": os.environ.get("SIGNOFF_PROCESS", ""),
        "vdd": vdd,
        "temp": float(os.environ.get("SIGNOFF_TEMP", "nan")),
        "gain": gain, "vsat": vsat, "p": p, "iq": iq, "a": a,
        "s21_db": s21_db, "pdc_idle_mw": idle_mw,
    }
    (folder / "params.json").write_text(json.dumps(params, indent=1) + "\n")

    print(f"-2 dBm in: transistors {check['pout_dbm']:.3f} dBm, model {model_check:.3f} dBm")
    return {
        "err_db": abs(model_check - check["pout_dbm"]),
        "pout_model_dbm": model_check,
        "pout_tran_dbm": check["pout_dbm"],
        "pae_peak_pct": float(np.max(sweep_pae)),
        "psat_dbm": float(sweep_pout[-1]),
        "op1db_dbm": rapp.compression_point(sweep_pin, sweep_pout),
        "iq_ma": 1e3 * iq,
        "gain_ss_db": float(20 * np.log10(gain / 2)),
        "vsat_v": vsat,
        "rapp_p": p,
        "fit_resid_max_db": float(np.max(np.abs(residuals))),
        "small_resid_db": small_model - small_pin - s21_db,
        "err_tied_db": abs(tied_check - check["pout_dbm"]),
    }
