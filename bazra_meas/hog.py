from fnmatch import fnmatchcase

import numpy as np

from .errors import MeasError
from .raw import read_raw
from .tran import mean_over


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
    rises = [mean_over(time, data[node], start, stop) for node in nodes]

    shares = []
    for common, pattern in sides.items():
        if common.lower() not in data:
            raise MeasError(f"{path}: no vector '{common}'")
        nets = [net for net in matching(data, pattern) if net != common.lower()]
        if not nets:
            raise MeasError(f"{path}: no vector matches '{pattern}'")
        drops = np.array([mean_over(time, data[net] - data[common.lower()], start, stop)
                          for net in nets])
        if np.mean(drops) <= 0:
            raise MeasError(f"{path}: mean drop from '{pattern}' to '{common}' is not positive")
        shares.extend(drops / np.mean(drops))
    if len(shares) != count:
        raise MeasError(f"{path}: the sides name {len(shares)} ballast nets, {count} expected")

    return {"tj_rise_max_k": max(rises), "slice_max_ratio": float(max(shares))}
