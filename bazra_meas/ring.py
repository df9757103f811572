import numpy as np
from scipy.interpolate import CubicSpline
from scipy.signal import butter, sosfilt, sosfilt_zi

from .errors import MeasError
from .tran import read_wrdata

HIGHPASS_HZ = 5e9
STEP_S = 2e-12
MAX_ORDER = 40
RANK_FLOOR = 1e-6
AMPLITUDE_FLOOR = 0.01
RESIDUAL_LIMIT = 0.05
SIGNAL_FLOOR_V = 1e-6
Q_CEILING = 1e6


def highpass(time, values, corner=HIGHPASS_HZ, step=STEP_S):
    """Uniform samples at step of a record high-passed by a causal 2nd-order Butterworth.

    The filter starts settled on the first value, so the idle DC level gives no
    transient. Its own poles ring at 0.71 corner, below the corner, so they are never
    taken for a ring of the circuit.
    """
    grid = np.arange(time[0], time[-1], step)
    uniform = CubicSpline(time, values)(grid)
    sos = butter(2, corner, "highpass", fs=1 / step, output="sos")
    filtered, _ = sosfilt(sos, uniform, zi=sosfilt_zi(sos) * uniform[0])
    return grid, filtered


def damped_modes(values, step, max_order=MAX_ORDER):
    """Poles and complex amplitudes of a uniformly sampled sum of damped exponentials.

    Matrix pencil: the rank of the Hankel matrix sets the model order, and the
    amplitudes are a least-squares fit, so that values[n] = sum(a z**n). Returns
    (s, a, residual) with s in 1/s and the residual relative to the record's RMS.
    """
    count = len(values)
    pencil = count // 3
    if count < 3 * 8:
        raise MeasError(f"{count} samples after the kick, at least 24 needed")
    hankel = np.lib.stride_tricks.sliding_window_view(values, pencil + 1)
    _, singular, right = np.linalg.svd(hankel, full_matrices=False)
    if singular[0] == 0:
        raise MeasError("the record is flat after the kick")
    order = int(min(max_order, np.sum(singular > RANK_FLOOR * singular[0])))
    basis = right[:order].conj().T
    poles = np.linalg.eigvals(np.linalg.pinv(basis[:-1]) @ basis[1:])
    # a pole far outside the unit circle is noise and would overflow the fit
    poles = poles[(np.abs(poles) > 0) & (np.abs(poles) < 1.1)]

    powers = poles[np.newaxis, :] ** np.arange(count)[:, np.newaxis]
    amplitudes, *_ = np.linalg.lstsq(powers, values.astype(complex), rcond=None)
    residual = np.sqrt(np.mean(np.abs(powers @ amplitudes - values) ** 2))
    scale = np.sqrt(np.mean(values ** 2))
    return np.log(poles) / step, amplitudes, residual / scale


def rf_rings(time, values, start, corner=HIGHPASS_HZ, step=STEP_S):
    """Rings above corner in a record from start on, as (f_hz, q, amplitude) tuples.

    The record is high-passed from its beginning, so it should hold an idle stretch
    before the kick. Rings below AMPLITUDE_FLOOR of the largest are left out. A ring
    that does not decay gets Q_CEILING.
    """
    if not time[0] < start < time[-1]:
        raise MeasError(f"start {start:g} s is outside the record {time[0]:g} to {time[-1]:g} s")
    grid, filtered = highpass(time, values, corner, step)
    keep = grid >= start
    rms = np.sqrt(np.mean(filtered[keep] ** 2))
    if rms < SIGNAL_FLOOR_V:
        raise MeasError(f"no ring above {corner / 1e9:g} GHz after {start:g} s "
                        f"({rms:.2g} V RMS)")
    s, amplitudes, residual = damped_modes(filtered[keep], step)
    if residual > RESIDUAL_LIMIT:
        raise MeasError(f"damped rings fit the record after {start:g} s only to "
                        f"{100 * residual:.1f}% RMS")

    rings = []
    for pole, amplitude in zip(s, amplitudes):
        frequency = pole.imag / (2 * np.pi)
        if frequency < corner:
            continue
        decay = -pole.real
        if decay <= abs(pole) / (2 * Q_CEILING):
            q = Q_CEILING
        else:
            q = abs(pole) / (2 * decay)
        rings.append((frequency, q, 2 * abs(amplitude), decay))
    if not rings:
        raise MeasError(f"no ring above {corner / 1e9:g} GHz after {start:g} s")
    largest = max(ring[2] for ring in rings)
    return [ring for ring in rings if ring[2] >= AMPLITUDE_FLOOR * largest]


def slowest_ring(path, start, corner=HIGHPASS_HZ):
    """(f_hz, q) of the slowest-decaying ring above corner over every column of a wrdata file."""
    columns = read_wrdata(path)
    time = columns.pop("time")
    if not columns:
        raise MeasError(f"{path}: no signal column")
    rings = []
    for name, values in columns.items():
        try:
            rings += rf_rings(time, values, start, corner)
        except MeasError as error:
            raise MeasError(f"{path}: {name}: {error}") from None
    frequency, q, _, _ = min(rings, key=lambda ring: ring[3])
    return float(frequency), float(q)


def ring_figures(files, start, corner=HIGHPASS_HZ, prefix="cm"):
    """Q and frequency of the slowest ring of each LABEL file, in print order."""
    figures = {}
    for label, path in files.items():
        frequency, q = slowest_ring(path, start, corner)
        figures[f"{prefix}_q_{label}"] = q
        figures[f"{prefix}_f_{label}_ghz"] = frequency / 1e9
    return figures
