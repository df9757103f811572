from fnmatch import fnmatchcase

import numpy as np

from .errors import MeasError
from .raw import read_raw


def window_mean(time, values, start, stop):
    """Time average of a record from start to stop by the trapezoidal rule.

    The ends are interpolated linearly, so a record on any time grid gives the
    same figure as ngspice's meas avg. Raises MeasError for a window outside the
    record.
    """
    if not time[0] <= start < stop <= time[-1]:
        raise MeasError(f"window {start:.4g} to {stop:.4g} s is outside the record "
                        f"{time[0]:.4g} to {time[-1]:.4g} s")
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    samples = np.concatenate(([np.interp(start, time, values)], values[inside],
                              [np.interp(stop, time, values)]))
    return float(np.sum(np.diff(grid) * (samples[1:] + samples[:-1]) / 2) / (stop - start))


def matching(names, pattern):
    """Vector names that match a shell-style pattern, case-insensitive, in sorted order."""
    return sorted(name for name in names if fnmatchcase(name, pattern.lower()))


def hog_figures(path, window, junctions, sides, count):
    """Highest junction rise of the CB devices and the largest current share of a side.

    junctions is a pattern of the devices' thermal nodes, whose voltage is the rise in
    kelvin, and exactly count of them must match. sides maps the common emitter node
    of each side to a pattern of its device-side ballast nets. The ballasts are equal,
    so a drop over the side's mean drop is a current over the side's mean current.
    Together the sides must name count devices.
    """
    data = read_raw(path)
    time = next(iter(data.values()))
    start, stop = window

    nodes = matching(data, junctions)
    if len(nodes) != count:
        raise MeasError(f"{path}: {len(nodes)} vectors match '{junctions}', {count} expected")
    rises = [window_mean(time, data[node], start, stop) for node in nodes]

    shares = []
    for common, pattern in sides.items():
        if common.lower() not in data:
            raise MeasError(f"{path}: no vector '{common}'")
        nets = [net for net in matching(data, pattern) if net != common.lower()]
        if not nets:
            raise MeasError(f"{path}: no vector matches '{pattern}'")
        drops = np.array([window_mean(time, data[net] - data[common.lower()], start, stop)
                          for net in nets])
        if np.mean(drops) <= 0:
            raise MeasError(f"{path}: mean drop from '{pattern}' to '{common}' is not positive")
        shares.extend(drops / np.mean(drops))
    if len(shares) != count:
        raise MeasError(f"{path}: the sides name {len(shares)} ballast nets, {count} expected")

    return {"tj_rise_max_k": max(rises), "slice_max_ratio": float(max(shares))}
