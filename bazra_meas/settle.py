import numpy as np

from .errors import MeasError
from .tran import read_wrdata


def value_at(time, values, when):
    """Linear interpolation of a record at one time, which must lie inside it."""
    if not time[0] <= when <= time[-1]:
        raise MeasError(f"time {when:.4g} s is outside the record {time[0]:.4g} to {time[-1]:.4g} s")
    return float(np.interp(when, time, values))


def settling_time(time, values, start, stop, band):
    """Time from start until a record last leaves +-band (relative) of its value at stop.

    Returns 0 when the record never leaves the band after start. Raises MeasError
    for a zero final value or a segment outside the record.
    """
    final = value_at(time, values, stop)
    value_at(time, values, start)
    if final == 0:
        raise MeasError(f"final value at {stop:.4g} s is zero")
    inside = (time >= start) & (time <= stop)
    outside = np.abs(values[inside] - final) > band * abs(final)
    if not np.any(outside):
        return 0.0
    last = np.nonzero(outside)[0][-1]
    return float(time[inside][last] - start)


def settle_figures(path, segments, compare, band):
    """Settling time of every i_* column in each segment, and its drift between two times.

    segments maps a name to (start, stop); compare is (earlier, later). Prints as
    settle_<segment>_<column>_ns and err_<column>_pct (percent of the earlier value).
    """
    data = read_wrdata(path)
    columns = [name for name in data if name.startswith("i_")]
    if not columns:
        raise MeasError(f"{path}: no i_* column")
    time = data["time"]
    figures = {}
    for segment, (start, stop) in segments.items():
        for name in columns:
            figures[f"settle_{segment}_{name[2:]}_ns"] = settling_time(time, data[name], start, stop, band) * 1e9
    earlier, later = compare
    for name in columns:
        before = value_at(time, data[name], earlier)
        if before == 0:
            raise MeasError(f"{path}: {name} is zero at {earlier:.4g} s")
        figures[f"err_{name[2:]}_pct"] = 100 * (value_at(time, data[name], later) - before) / before
    return figures
