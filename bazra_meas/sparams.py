import warnings

import numpy as np
import skrf

from .errors import MeasError


def read_s2p(path, z0=50.0):
    """Read a two-port Touchstone file as written by ngspice's wrs2p.

    Returns (freq, s): freq in Hz, strictly increasing, and s of shape (points, 2, 2)
    with s[:, 1, 0] = S21. Raises MeasError for a missing or damaged file, a file that
    is not a two-port referred to z0, NaN, fewer than two points or a frequency that
    does not increase.
    """
    try:
        with open(path) as handle:
            lines = handle.readlines()
    except (OSError, UnicodeDecodeError) as error:
        reason = getattr(error, "strerror", None) or error
        raise MeasError(f"{path}: cannot read ({reason})") from None

    # wrs2p writes one frequency a line. skrf refolds a short row into the next one
    # and drops points out of frequency order without an error, so both are checked here.
    rows = 0
    options = False
    previous = -np.inf
    for number, line in enumerate(lines, 1):
        text = line.split("!")[0].strip()
        if not text:
            continue
        if text.startswith("#"):
            options = True
            continue
        fields = text.split()
        if len(fields) != 9:
            raise MeasError(f"{path}: line {number} has {len(fields)} fields, expected 9")
        try:
            frequency = float(fields[0])
        except ValueError:
            raise MeasError(f"{path}: line {number} has no frequency") from None
        if not frequency > previous:
            raise MeasError(f"{path}: frequency does not increase at line {number}")
        previous = frequency
        rows += 1
    if not options:
        raise MeasError(f"{path}: no '#' option line")
    if rows < 2:
        raise MeasError(f"{path}: {rows} data lines, at least 2 needed")

    try:
        with warnings.catch_warnings():
            warnings.simplefilter("ignore")
            network = skrf.Network(str(path))
    except Exception as error:
        raise MeasError(f"{path}: not a readable Touchstone file ({error})") from None

    freq = np.asarray(network.f, float)
    s = np.asarray(network.s, complex)
    if len(freq) != rows:
        raise MeasError(f"{path}: {len(freq)} points read from {rows} data lines")
    if network.nports != 2:
        raise MeasError(f"{path}: {network.nports} ports, expected 2")
    if not np.allclose(network.z0, z0):
        raise MeasError(f"{path}: reference impedance is not {z0:g} ohm")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(s))):
        raise MeasError(f"{path}: NaN or infinite value")
    return freq, s


def _check_span(path, freq, low, high):
    # allow for the rounding of the written frequency
    if low > high or freq[0] > low * (1 + 1e-9) or freq[-1] < high * (1 - 1e-9):
        raise MeasError(f"{path}: data from {freq[0] / 1e9:g} to {freq[-1] / 1e9:g} GHz "
                        f"does not cover {low / 1e9:g} to {high / 1e9:g} GHz")


def s_at(freq, s, points):
    """S-matrices at the given frequencies, interpolated linearly in real and imaginary part.

    Points on the grid return the stored values. Points outside the data are not
    extrapolated, so the caller must check the span.
    """
    points = np.atleast_1d(np.asarray(points, float))
    result = np.empty((len(points), 2, 2), complex)
    for i in range(2):
        for j in range(2):
            result[:, i, j] = (np.interp(points, freq, s[:, i, j].real)
                               + 1j * np.interp(points, freq, s[:, i, j].imag))
    return result


def _band(freq, s, low, high):
    inside = freq[(freq >= low) & (freq <= high)]
    points = np.unique(np.concatenate(([low], inside, [high])))
    return points, s_at(freq, s, points)


def rollett_k(s):
    """Rollett stability factor K for each S-matrix in s (shape (points, 2, 2))."""
    s11, s12, s21, s22 = s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1]
    delta = s11 * s22 - s12 * s21
    return ((1 - abs(s11) ** 2 - abs(s22) ** 2 + abs(delta) ** 2)
            / (2 * abs(s12 * s21)))


def b1(s):
    """Stability measure B1 = 1 + |S11|^2 - |S22|^2 - |D|^2 for each S-matrix in s."""
    s11, s12, s21, s22 = s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1]
    delta = s11 * s22 - s12 * s21
    return 1 + abs(s11) ** 2 - abs(s22) ** 2 - abs(delta) ** 2


def s21_db(path, f0=24e9):
    """|S21| in dB at f0 from a wrs2p file, interpolated in the complex plane."""
    freq, s = read_s2p(path)
    _check_span(path, freq, f0, f0)
    return float(20 * np.log10(abs(s_at(freq, s, f0)[0, 1, 0])))


def sparam_figures(path, f0=24e9, band=(1e9, 60e9), match_band=(23e9, 25e9)):
    """Figures of one wrs2p file as a dict, in print order.

    s21_db is |S21| at f0. k_min and b1_min are the lowest Rollett K and B1 over
    band, and s11_max_db the highest |S11| over match_band, both bands inclusive.
    Band edges that fall between grid points are interpolated.
    """
    freq, s = read_s2p(path)
    for low, high in ((f0, f0), band, match_band):
        _check_span(path, freq, low, high)

    points, stability = _band(freq, s, *band)
    gain_product = abs(stability[:, 0, 1] * stability[:, 1, 0])
    if np.any(gain_product == 0):
        where = points[np.argmin(gain_product)]
        raise MeasError(f"{path}: S12 S21 is zero at {where / 1e9:g} GHz, so K is undefined")

    _, match = _band(freq, s, *match_band)
    return {
        "s21_db": float(20 * np.log10(abs(s_at(freq, s, f0)[0, 1, 0]))),
        "k_min": float(np.min(rollett_k(stability))),
        "b1_min": float(np.min(b1(stability))),
        "s11_max_db": float(20 * np.log10(np.max(abs(match[:, 0, 0])))),
    }


def s21_spread(paths, f0=24e9):
    """Highest minus lowest |S21| in dB at f0 over two or more wrs2p files."""
    if len(paths) < 2:
        raise MeasError(f"spread needs at least two files, got {len(paths)}")
    gains = [s21_db(path, f0) for path in paths]
    return float(max(gains) - min(gains))
