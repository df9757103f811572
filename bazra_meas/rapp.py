import numpy as np
from scipy.optimize import least_squares, nnls

from .errors import MeasError

Z0 = 50.0
SAMPLES = 512


def drive_peak(pin_dbm, z0=Z0):
    """Peak voltage at a matched z0 input for pin_dbm of available power."""
    return np.sqrt(2 * z0 * 1e-3 * 10 ** (np.asarray(pin_dbm, float) / 10))


def limiter(vlin, vsat, p):
    """Rapp soft limiter on an instantaneous voltage."""
    return vlin / (1 + np.abs(vlin / vsat) ** (2 * p)) ** (1 / (2 * p))


def response(gain, vsat, p, pin_dbm, z0=Z0):
    """Output tone in dBm and mean-square output voltage of the model for each pin_dbm.

    The limiter acts on one sampled cycle of the input sine, the Thevenin source drives
    an equal load, and the tone is the fundamental of the load voltage, so the result is
    what the compiled model gives in a transient and not the envelope formula.
    """
    pin = np.atleast_1d(np.asarray(pin_dbm, float))
    phase = 2 * np.pi * np.arange(SAMPLES) / SAMPLES
    vin = drive_peak(pin, z0)[:, None] * np.sin(phase)[None, :]
    vout = limiter(gain * vin, vsat, p) / 2
    fundamental = 2 * np.abs(vout @ np.exp(-1j * phase)) / SAMPLES
    pout = 10 * np.log10(fundamental ** 2 / (2 * z0) / 1e-3)
    return pout, np.mean(vout ** 2, axis=1)


def fit_limiter(pin_dbm, pout_dbm, gain=None):
    """Gain, vsat and p of the limiter that fit the output tones in dB, least squares.

    Returns (gain, vsat, p, residuals in dB, model minus points). At least three points
    are needed and the drive must reach compression for vsat and p to be defined. A
    given gain is held, and vsat and p alone are fitted.
    """
    pin = np.asarray(pin_dbm, float)
    pout = np.asarray(pout_dbm, float)
    if pin.shape != pout.shape or len(pin) < 3:
        raise MeasError(f"a limiter fit needs at least three points, got {len(pin)}")
    if not (np.all(np.isfinite(pin)) and np.all(np.isfinite(pout))):
        raise MeasError("a fit point is not a number")

    order = np.argsort(pin)
    gain0 = 2 * 10 ** ((pout[order[0]] - pin[order[0]]) / 20)
    vsat0 = 2 * np.sqrt(2 * Z0 * 1e-3 * 10 ** (pout[order[-1]] / 10))

    held = gain

    def unpack(x):
        return np.exp(x) if held is None else (held, *np.exp(x))

    def residuals(x):
        return response(*unpack(x), pin)[0] - pout

    if held is None:
        start = np.log([gain0, vsat0, 2.0])
        bounds = (np.log([gain0 / 10, vsat0 / 10, 0.3]), np.log([gain0 * 10, vsat0 * 10, 30.0]))
    else:
        if not (np.isfinite(held) and held > 0):
            raise MeasError(f"a held gain must be a positive number, got {held}")
        start = np.log([vsat0, 2.0])
        bounds = (np.log([vsat0 / 10, 0.3]), np.log([vsat0 * 10, 30.0]))
    result = least_squares(residuals, start, bounds=bounds, x_scale=1.0)
    if not result.success:
        raise MeasError(f"limiter fit did not converge ({result.message})")
    gain, vsat, p = unpack(result.x)
    return float(gain), float(vsat), float(p), residuals(result.x)


def fit_supply(current, mean_square):
    """Iq and a of the supply current Iq + a vout^2, least squares with both at least zero.

    current in A and mean_square in V^2, one value each per point. Returns
    (iq, a, residuals in A).
    """
    current = np.asarray(current, float)
    mean_square = np.asarray(mean_square, float)
    if current.shape != mean_square.shape or len(current) < 2:
        raise MeasError(f"a supply fit needs at least two points, got {len(current)}")
    matrix = np.column_stack([np.ones_like(mean_square), mean_square])
    (iq, a), _ = nnls(matrix, current)
    return float(iq), float(a), matrix @ [iq, a] - current


def pae_pct(pin_dbm, pout_dbm, pdc_w):
    """Power-added efficiency in %, from available input and output tone in dBm."""
    gained = 1e-3 * (10 ** (np.asarray(pout_dbm) / 10) - 10 ** (np.asarray(pin_dbm) / 10))
    return 100 * gained / np.asarray(pdc_w)


def compression_point(pin_dbm, pout_dbm, drop_db=1.0):
    """Output power in dBm where the gain has fallen drop_db below its first point.

    The sweep must increase and start in the linear region. Interpolated linearly in
    gain between sweep points. Raises MeasError when the gain never falls that far.
    """
    pin = np.asarray(pin_dbm, float)
    pout = np.asarray(pout_dbm, float)
    if len(pin) < 2 or np.any(np.diff(pin) <= 0):
        raise MeasError("the compression sweep must hold increasing drive levels")
    compression = (pout[0] - pin[0]) - (pout - pin)
    beyond = np.nonzero(compression >= drop_db)[0]
    if len(beyond) == 0:
        raise MeasError(f"the gain falls at most {compression.max():.2f} dB over the sweep, "
                        f"not {drop_db:g} dB")
    k = beyond[0]
    if k == 0:
        raise MeasError("the sweep starts in compression")
    share = (drop_db - compression[k - 1]) / (compression[k] - compression[k - 1])
    return float(pout[k - 1] + share * (pout[k] - pout[k - 1]))
