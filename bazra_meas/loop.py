from pathlib import Path

import numpy as np

from .errors import MeasError
from .tran import read_table, require_columns

SENSE_PHASE_LIMIT = 1e-3


def read_ac(path):
    """Read an ngspice wrdata file of complex AC vectors, written with wr_vecnames and wr_singlescale.

    wrdata writes each complex vector as two columns under the same name, real part
    first. Returns a dict of the real 'frequency' scale and complex arrays keyed by
    lower-case name. Raises MeasError as read_table does, and for a column that is not
    such a pair or a repeated name.
    """
    header, data = read_table(path, "frequency")
    names = []
    for index in range(1, len(header), 2):
        pair = header[index:index + 2]
        if len(pair) != 2 or pair[0] != pair[1]:
            raise MeasError(f"{path}: column '{header[index]}' is not a real and imaginary pair")
        names.append(pair[0])
    if len(set(names)) != len(names):
        raise MeasError(f"{path}: repeated column name")

    vectors = {"frequency": data[:, 0]}
    for index, name in enumerate(names):
        vectors[name] = data[:, 1 + 2 * index] + 1j * data[:, 2 + 2 * index]
    return vectors


def loop_gain(folder, name):
    """Loop gain of one loop from its two injection runs, by Tian's combination.

    Each run injects a unit AC source at the break. loop_NAME_series.dat holds the
    series (voltage) injection and loop_NAME_shunt.dat the shunt (current) injection.
    A break that splits a node gives x and y, the voltages on the forward and the
    return side, and ix, the shunt current into the forward side. A break between a
    node y and a series resistor gives y and b, the voltages at the resistor's two
    ends. Its series injection is a unit current from y into b across the resistor,
    which is a series voltage of R, and R is read from the first frequency, where the
    far end draws no current. Returns the frequencies and T.
    """
    series_path = Path(folder, f"loop_{name}_series.dat")
    shunt_path = Path(folder, f"loop_{name}_shunt.dat")
    series, shunt = read_ac(series_path), read_ac(shunt_path)
    freq = series["frequency"]
    if len(freq) != len(shunt["frequency"]) or not np.allclose(freq, shunt["frequency"], rtol=1e-9):
        raise MeasError(f"{name}: the two injection runs have different frequencies")

    if "x" in series:
        require_columns(series, series_path, ("x", "y"))
        require_columns(shunt, shunt_path, ("ix",))
        forward, back = series["x"], series["y"]
        into_forward = shunt["ix"]
    else:
        require_columns(series, series_path, ("y", "b"))
        require_columns(shunt, shunt_path, ("y", "b"))
        back = series["y"]
        sense = (series["b"] - back)[0]
        if sense.real <= 0 or abs(sense.imag) > SENSE_PHASE_LIMIT * sense.real:
            raise MeasError(f"{name}: the series resistor reads {sense:.4g} ohm at {freq[0]:.4g} Hz, "
                            "not a resistance")
        forward = back + sense.real
        into_forward = (shunt["y"] - shunt["b"]) / sense.real

    if np.any(forward == 0) or np.any(into_forward == 0):
        raise MeasError(f"{name}: a forward-side voltage or current is zero")
    voltage_ratio = -back / forward
    current_ratio = (1 - into_forward) / into_forward
    denominator = voltage_ratio + current_ratio + 2
    if np.any(denominator == 0):
        raise MeasError(f"{name}: Tian's combination divides by zero")
    return freq, (voltage_ratio * current_ratio - 1) / denominator


def phase_margin(freq, gain):
    """Unity-gain frequency and phase margin of a loop gain, at its first fall through 1.

    The phase is unwrapped from the first frequency, where it may start a turn away,
    so the margin is taken back into -180 to 180 degrees. Both are interpolated
    linearly in log frequency. Raises MeasError where the gain never falls through 1.
    """
    magnitude_db = 20 * np.log10(np.abs(gain))
    falls = np.nonzero((magnitude_db[:-1] >= 0) & (magnitude_db[1:] < 0))[0]
    if len(falls) == 0:
        raise MeasError(f"the loop gain never falls through 1 between {freq[0]:.4g} and {freq[-1]:.4g} Hz")
    index = falls[0]
    log_freq = np.log10(freq)
    share = magnitude_db[index] / (magnitude_db[index] - magnitude_db[index + 1])
    crossing = log_freq[index] + share * (log_freq[index + 1] - log_freq[index])
    phase = np.degrees(np.unwrap(np.angle(gain)))
    at_crossing = phase[index] + share * (phase[index + 1] - phase[index])
    return float(10 ** crossing), float((at_crossing + 360) % 360 - 180)


def loop_figures(folder, names):
    """Unity-gain frequency and phase margin of every named loop, and the lowest margin."""
    if not names:
        raise MeasError("no loop named")
    figures = {}
    for name in names:
        freq, gain = loop_gain(folder, name)
        try:
            crossing, margin = phase_margin(freq, gain)
        except MeasError as error:
            raise MeasError(f"{name}: {error}") from None
        figures[f"fu_{name}_hz"] = crossing
        figures[f"pm_{name}_deg"] = margin
    figures["pm_min_deg"] = min(figures[f"pm_{name}_deg"] for name in names)
    return figures
