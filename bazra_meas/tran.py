import re

import numpy as np
from scipy.interpolate import CubicSpline

from .errors import MeasError

LOAD_OHM = 50.0
POINTS_PER_CYCLE = 64

# column prefix and figure of each peak voltage
PEAKS = (
    ("vce_", "vce_ce_max"),
    ("vcb_", "vcb_cb_max"),
    ("vcb_cas_", "vcb_cas_max"),
    ("vcb_pair_", "vcb_pair_max"),
    ("vcb_ps_", "vcb_ps_max"),
)


def read_table(path, scale):
    """The header names and the rows of an ngspice wrdata file whose first column is scale.

    A name written as v(node) is given as node. Raises MeasError for a missing or
    damaged file, unequal column counts, a value that is not a number, NaN, fewer than
    two rows or a scale that does not increase.
    """
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle]
    except (OSError, UnicodeDecodeError) as error:
        reason = getattr(error, "strerror", None) or error
        raise MeasError(f"{path}: cannot read ({reason})") from None

    lines = [fields for fields in lines if fields]
    if not lines:
        raise MeasError(f"{path}: empty file")
    names = [re.sub(r"^v\((.*)\)$", r"\1", name.lower()) for name in lines[0]]
    if names[0] != scale:
        raise MeasError(f"{path}: first column is '{lines[0][0]}', expected {scale} "
                        "(set wr_vecnames and wr_singlescale)")

    rows = lines[1:]
    for number, fields in enumerate(rows, 2):
        if len(fields) != len(names):
            raise MeasError(f"{path}: row {number} has {len(fields)} columns, "
                            f"header has {len(names)}")
    try:
        data = np.array(rows, dtype=float).reshape(len(rows), len(names))
    except ValueError as error:
        raise MeasError(f"{path}: value is not a number ({error})") from None

    if len(data) < 2:
        raise MeasError(f"{path}: {len(data)} data rows, at least 2 needed")
    if not np.all(np.isfinite(data)):
        row = np.nonzero(~np.all(np.isfinite(data), axis=1))[0][0] + 2
        raise MeasError(f"{path}: NaN or infinite value in row {row}")
    steps = np.diff(data[:, 0])
    if np.any(steps <= 0):
        row = np.nonzero(steps <= 0)[0][0] + 3
        raise MeasError(f"{path}: {scale} does not increase at row {row}")
    return names, data


def read_wrdata(path):
    """Read an ngspice wrdata file written with wr_vecnames and wr_singlescale.

    Returns a dict of column arrays keyed by lower-case name, first 'time'. A name
    written as v(node) is keyed as node. Raises MeasError as read_table does, and for a
    repeated column name.
    """
    names, data = read_table(path, "time")
    if len(set(names)) != len(names):
        raise MeasError(f"{path}: repeated column name")
    return {name: data[:, index] for index, name in enumerate(names)}


def require_columns(columns, path, names):
    """A MeasError naming the file read into columns when a column of names is missing."""
    for name in names:
        if name not in columns:
            raise MeasError(f"{path}: no '{name}' column (found {', '.join(columns)})")


def read_columns(path, names):
    """read_wrdata, with a MeasError naming the file when a column of names is missing."""
    columns = read_wrdata(path)
    require_columns(columns, path, names)
    return columns


def resample_cycles(time, values, f0, stop, cycles, points=POINTS_PER_CYCLE):
    """Resample a record onto a uniform grid of whole cycles of f0 ending at stop.

    The grid holds cycles * points samples from stop - cycles / f0, stop excluded.
    A cubic spline through the raw samples is used, since linear interpolation
    attenuates the tone by about 0.3 dB at 10 samples a cycle. Raises
    MeasError when the window is outside the record or a raw step exceeds 1/8 cycle.
    """
    period = 1 / f0
    start = stop - cycles * period
    tolerance = 1e-9 * period
    if cycles < 1 or start < time[0] - tolerance or stop > time[-1] + tolerance:
        raise MeasError(f"window {start:.4g} to {stop:.4g} s is outside the record "
                        f"{time[0]:.4g} to {time[-1]:.4g} s")

    first = max(np.searchsorted(time, start, "right") - 3, 0)
    last = min(np.searchsorted(time, stop, "left") + 3, len(time))
    if np.max(np.diff(time[first:last])) > period / 8:
        raise MeasError(f"time step above 1/8 cycle of {f0:g} Hz in the window "
                        f"ending at {stop:.4g} s")

    grid = start + np.arange(cycles * points) * (period / points)
    return CubicSpline(time[first:last], values[first:last])(grid)


def tone(time, values, f0, stop, cycles):
    """Complex peak amplitude of the f0 tone over whole cycles ending at stop.

    time may be uniform or not. The phase is referred to the window start.
    """
    uniform = resample_cycles(time, values, f0, stop, cycles)
    return 2 * np.fft.rfft(uniform)[cycles] / len(uniform)


def tone_power_dbm(time, values, f0, stop, cycles, load=LOAD_OHM):
    """Power in dBm of the f0 tone of a voltage across load, over whole cycles ending at stop."""
    power = abs(tone(time, values, f0, stop, cycles)) ** 2 / (2 * load)
    if power <= 0:
        raise MeasError(f"no tone at {f0:g} Hz in the window ending at {stop:.4g} s")
    return float(10 * np.log10(power / 1e-3))


def peak_between(time, values):
    """Highest value of a sampled record, read between samples.

    A parabola is passed through every local maximum and its two neighbours, which may
    be unevenly spaced, and the highest vertex is returned. A maximum at either end of
    the record is taken as sampled.
    """
    if len(values) < 3:
        raise MeasError(f"{len(values)} samples, at least 3 needed for a peak between samples")
    best = max(values[0], values[-1])
    middle = values[1:-1]
    crests = np.nonzero((middle >= values[:-2]) & (middle >= values[2:]))[0] + 1
    if len(crests) == 0:
        return float(best)

    # second divided difference and slope at the crest sample
    before, after = time[crests] - time[crests - 1], time[crests + 1] - time[crests]
    rising = (values[crests] - values[crests - 1]) / before
    falling = (values[crests + 1] - values[crests]) / after
    curvature = (falling - rising) / (before + after)
    slope = rising + curvature * before
    with np.errstate(divide="ignore", invalid="ignore"):
        vertex = np.where(curvature < 0, values[crests] - slope ** 2 / (4 * curvature), values[crests])
    return float(max(best, np.max(vertex)))


def mean_over(time, values, start, stop):
    """Time-weighted mean of a non-uniformly sampled record from start to stop."""
    if not (time[0] <= start < stop <= time[-1]):
        raise MeasError(f"interval {start:.4g} to {stop:.4g} s is outside the record "
                        f"{time[0]:.4g} to {time[-1]:.4g} s")
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    samples = np.interp(points, time, values)
    return float(np.sum((samples[1:] + samples[:-1]) * np.diff(points)) / 2 / (stop - start))


def tone_power_into_dbm(time, values, current, f0, stop, cycles):
    """Power in dBm of the f0 tone into a load, from its voltage and the current into it."""
    power = np.real(tone(time, values, f0, stop, cycles) *
                    np.conj(tone(time, current, f0, stop, cycles))) / 2
    if power <= 0:
        raise MeasError(f"no power flows into the load at {f0:g} Hz in the window ending at "
                        f"{stop:.4g} s, so the sign of iload is likely reversed")
    return float(10 * np.log10(power / 1e-3))


def input_match(time, vin, iin, f0, stop, cycles, reference=LOAD_OHM):
    """Impedance and return loss at f0 of a port, from its voltage and the current into it.

    Returns (impedance in ohm, return loss in dB against reference). Raises MeasError
    when no current flows at f0 or the real part of the impedance is negative, which
    points to a reversed current.
    """
    voltage = tone(time, vin, f0, stop, cycles)
    current = tone(time, iin, f0, stop, cycles)
    if abs(current) == 0:
        raise MeasError(f"no current at {f0:g} Hz into the port in the window ending at {stop:.4g} s")
    impedance = voltage / current
    if impedance.real < 0:
        raise MeasError(f"the port's impedance at {f0:g} Hz has a negative real part "
                        f"({impedance.real:.4g} ohm), so the sign of iin is likely reversed")
    reflection = abs((impedance - reference) / (impedance + reference))
    if reflection == 0:
        raise MeasError(f"the port is matched exactly at {f0:g} Hz, so its return loss is unbounded")
    return impedance, float(-20 * np.log10(reflection))


def supply_mw(path, name, time, power, idle, drive):
    """Mean supply power in mW of column name over the idle and the drive windows (T0, T1).

    Raises MeasError when either mean is not positive, which points to a reversed sign.
    """
    idle_mw, drive_mw = (1e3 * mean_over(time, power, start, stop) for start, stop in (idle, drive))
    if idle_mw <= 0 or drive_mw <= 0:
        raise MeasError(f"{path}: mean {name} is not positive (idle {idle_mw:g} mW, "
                        f"driven {drive_mw:g} mW), so its sign is likely reversed")
    return idle_mw, drive_mw


def tran_figures(path, f0, idle, window, peaks_from=None, between=False, pin_dbm=None):
    """Figures of one tran_hi wrdata file as a dict, in print order.

    idle is (T0, T1) in s. window is rounded down to whole cycles of f0, and the
    last and previous windows end at the last time point. vout is the voltage across
    the 50 ohm load and psup the supply power in W, positive when delivered. Both
    windows must start at or after T1. v2f_cm_mv, the peak of the 2 f0 tone of a
    vcm column over the last window in mV, is given only when that column exists.
    With an iload column, the current into a load other than 50 ohm, the power
    figures are pload_dbm, pload_prev_dbm and pload_drift_db in place of pout_*, and
    give the f0 power into that load from vout and iload.

    A psup_ps column, the supply power of one stage of several, gives that stage's
    ps_pdc_idle_mw, ps_pdc_drive_mw and ps_pdc_mw as psup gives pdc_*. Columns vin and
    iin, the voltage at a stage's input and the current into it, give its impedance at
    f0 (zin_re_ohm, zin_im_ohm) and its return loss against 50 ohm (rl_in_db) over the
    last window. With pin_dbm, the available input power in dBm, pae_pct is the
    power-added efficiency of the last window against the driven supply power.

    Each peak figure of PEAKS is the highest value of the columns named with its
    prefix, given only when such columns exist, so vcb_cb_max covers the vcb_cas_*
    and vcb_pair_* columns too. The peaks are taken from peaks_from in s to the end
    of the record, or over the whole record when it is None. With between, each
    column's peak is read between samples (peak_between), otherwise as sampled.
    """
    columns = read_columns(path, ("vout", "psup"))
    time, vout, psup = columns["time"], columns["vout"], columns["psup"]

    idle_start, idle_stop = idle
    if not (time[0] <= idle_start < idle_stop <= time[-1]):
        raise MeasError(f"{path}: idle window {idle_start:g} to {idle_stop:g} s is not "
                        f"inside the record {time[0]:g} to {time[-1]:g} s")

    # the small margin keeps 10 / f0 from rounding down to 9 cycles
    cycles = int(np.floor(window * f0 + 1e-6))
    if cycles < 1:
        raise MeasError(f"{path}: window {window:g} s is shorter than one cycle")
    span = cycles / f0
    stop = time[-1]
    if stop - 2 * span < idle_stop:
        raise MeasError(f"{path}: record after T1 = {idle_stop:g} s holds fewer than two "
                        f"windows of {cycles} cycles ({2 * span:g} s)")

    try:
        if "iload" in columns:
            power = "pload"
            pout, pout_prev = (tone_power_into_dbm(time, vout, columns["iload"], f0, end, cycles)
                               for end in (stop, stop - span))
        else:
            power = "pout"
            pout = tone_power_dbm(time, vout, f0, stop, cycles)
            pout_prev = tone_power_dbm(time, vout, f0, stop - span, cycles)
    except MeasError as error:
        raise MeasError(f"{path}: {error}") from None
    pdc_idle, pdc_drive = supply_mw(path, "psup", time, psup, idle, (stop - span, stop))

    figures = {
        f"{power}_dbm": pout,
        f"{power}_prev_dbm": pout_prev,
        f"{power}_drift_db": abs(pout - pout_prev),
        "pdc_idle_mw": pdc_idle,
        "pdc_drive_mw": pdc_drive,
        "pdc_mw": max(pdc_idle, pdc_drive),
    }
    if pin_dbm is not None:
        gain_mw = 10 ** (pout / 10) - 10 ** (pin_dbm / 10)
        figures["pae_pct"] = 100 * gain_mw / pdc_drive

    if "psup_ps" in columns:
        stage_idle, stage_drive = supply_mw(path, "psup_ps", time, columns["psup_ps"], idle, (stop - span, stop))
        figures["ps_pdc_idle_mw"] = stage_idle
        figures["ps_pdc_drive_mw"] = stage_drive
        figures["ps_pdc_mw"] = max(stage_idle, stage_drive)

    if ("vin" in columns) != ("iin" in columns):
        raise MeasError(f"{path}: vin and iin go together, and only one of them is there")
    if "vin" in columns:
        try:
            impedance, return_loss = input_match(time, columns["vin"], columns["iin"], f0, stop, cycles)
        except MeasError as error:
            raise MeasError(f"{path}: {error}") from None
        figures["zin_re_ohm"] = float(impedance.real)
        figures["zin_im_ohm"] = float(impedance.imag)
        figures["rl_in_db"] = return_loss
    if "vcm" in columns:
        try:
            second = tone(time, columns["vcm"], 2 * f0, stop, 2 * cycles)
        except MeasError as error:
            raise MeasError(f"{path}: {error}") from None
        figures["v2f_cm_mv"] = float(1e3 * abs(second))
    if peaks_from is None:
        after = np.ones_like(time, bool)
    elif time[0] <= peaks_from < time[-1]:
        after = time >= peaks_from
    else:
        raise MeasError(f"{path}: peaks from {peaks_from:g} s is not inside the record "
                        f"{time[0]:g} to {time[-1]:g} s")
    if between and np.count_nonzero(after) < 3:
        raise MeasError(f"{path}: fewer than 3 samples in the peak window, so no peak between samples")
    for prefix, name in PEAKS:
        peaks = [peak_between(time[after], values[after]) if between else np.max(values[after])
                 for key, values in columns.items() if key.startswith(prefix)]
        if peaks:
            figures[name] = float(max(peaks))
    return figures
