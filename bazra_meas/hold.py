import numpy as np

from .errors import MeasError
from .tran import mean_over, read_columns


def sliding_means(time, values, start, stop, window, step):
    """Means of a record over window-long intervals from start to stop.

    The intervals start every step from start, and one more ends exactly at stop.
    Returns the start times, end times and means as arrays.
    """
    if window <= 0 or step <= 0:
        raise MeasError(f"window {window:g} s and step {step:g} s must be positive")
    if stop - start < window:
        raise MeasError(f"span {start:.4g} to {stop:.4g} s is shorter than the window {window:g} s")
    if not (time[0] <= start and stop <= time[-1]):
        raise MeasError(f"span {start:.4g} to {stop:.4g} s is outside the record "
                        f"{time[0]:.4g} to {time[-1]:.4g} s")

    # the small margin keeps an exact fit from dropping its last interval
    count = int(np.floor((stop - window - start) / step + 1e-6)) + 1
    starts = np.unique(np.minimum(np.append(start + step * np.arange(count), stop - window), stop - window))
    ends = np.minimum(starts + window, stop)

    means = np.empty(len(starts))
    for index, (first, last) in enumerate(zip(starts, ends)):
        # a slice one sample wider than the interval keeps mean_over fast on long records
        low = max(np.searchsorted(time, first, "right") - 1, 0)
        high = min(np.searchsorted(time, last, "left") + 1, len(time))
        means[index] = mean_over(time[low:high], values[low:high], first, last)
    return starts, ends, means


def hold_figures(path, idle, drive, window, step=None):
    """Idle and highest windowed mean of the pair current, and the base line at both.

    The wrdata file holds i_pair (A, positive into the collectors) and v_line (V).
    idle and drive are (T0, T1) in s, and drive must start at or after the idle
    window ends. step defaults to a hundredth of the window.
    """
    columns = read_columns(path, ("i_pair", "v_line"))
    time, current, line = columns["time"], columns["i_pair"], columns["v_line"]

    idle_start, idle_stop = idle
    drive_start, drive_stop = drive
    if drive_start < idle_stop:
        raise MeasError(f"{path}: drive from {drive_start:g} s starts inside the idle window")
    try:
        idle_current = mean_over(time, current, idle_start, idle_stop)
        idle_line = mean_over(time, line, idle_start, idle_stop)
        starts, ends, means = sliding_means(time, current, drive_start, drive_stop, window,
                                            window / 100 if step is None else step)
    except MeasError as error:
        raise MeasError(f"{path}: {error}") from None
    if idle_current <= 0:
        raise MeasError(f"{path}: idle pair current is {1e3 * idle_current:g} mA, "
                        "so the pair is off or its sign is reversed")

    peak = int(np.argmax(means))
    return {
        "pair_idle_ma": 1e3 * idle_current,
        "pair_peak_ma": 1e3 * float(means[peak]),
        "hold_ratio": float(means[peak]) / idle_current,
        "peak_start_ns": 1e9 * float(starts[peak]),
        "line_idle_v": idle_line,
        "line_peak_v": mean_over(time, line, starts[peak], ends[peak]),
    }
