# Sampling, crossings and window averages

import numpy as np


def check_signal(t, y):
    t = np.asarray(t, dtype=float)
    y = np.asarray(y, dtype=float)
    if t.ndim != 1 or t.shape != y.shape:
        raise ValueError("time and signal must be 1-D arrays of equal length")
    if len(t) < 2:
        raise ValueError("signal needs at least two samples")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(y))):
        raise ValueError("signal contains nan or inf")
    if np.any(np.diff(t) <= 0):
        raise ValueError("time does not increase")
    return t, y


def check_window(t, t_start, t_stop):
    if not t_start < t_stop:
        raise ValueError(f"window start {t_start:g} s is not before stop {t_stop:g} s")
    if t_start < t[0] or t_stop > t[-1]:
        raise ValueError(
            f"window {t_start:g} to {t_stop:g} s is outside the record {t[0]:g} to {t[-1]:g} s"
        )


def uniform_window(t, y, t_start, t_stop, points):
    t, y = check_signal(t, y)
    check_window(t, t_start, t_stop)

    # leave out the end point so that whole periods stay orthogonal
    grid = t_start + (t_stop - t_start) * np.arange(points) / points
    return grid, np.interp(grid, t, y)


def crossings(t, y, level=0.0, direction="rising"):
    t, y = check_signal(t, y)
    if direction == "rising":
        index = np.flatnonzero((y[:-1] < level) & (y[1:] >= level))
    elif direction == "falling":
        index = np.flatnonzero((y[:-1] > level) & (y[1:] <= level))
    else:
        raise ValueError(f"direction must be 'rising' or 'falling', not {direction!r}")

    # interpolate each crossing linearly
    fraction = (level - y[index]) / (y[index + 1] - y[index])
    return index, t[index] + fraction * (t[index + 1] - t[index])


def crossing_time(t, y, level, t_after, direction="rising"):
    _, times = crossings(t, y, level, direction)
    later = times[times > t_after]
    if len(later) == 0:
        raise ValueError(f"no {direction} crossing of {level:g} after {t_after:g} s")
    return later[0]


def window_mean(t, y, t_start, t_stop):
    t, y = check_signal(t, y)
    check_window(t, t_start, t_stop)

    # add interpolated end points, then integrate
    inside = (t > t_start) & (t < t_stop)
    x = np.concatenate(([t_start], t[inside], [t_stop]))
    values = np.concatenate(([np.interp(t_start, t, y)], y[inside], [np.interp(t_stop, t, y)]))
    return np.trapezoid(values, x) / (t_stop - t_start)


def settling_time(t, y, t_start, final, tolerance):
    t, y = check_signal(t, y)
    if not tolerance > 0:
        raise ValueError(f"tolerance must be positive, not {tolerance:g}")
    if not t[0] <= t_start < t[-1]:
        raise ValueError(f"start {t_start:g} s is outside the record {t[0]:g} to {t[-1]:g} s")

    # find the last sample outside the band after the start
    error = np.abs(y - final)
    outside = np.flatnonzero((error > tolerance) & (t >= t_start))
    if len(outside) == 0:
        return t_start
    last = outside[-1]
    if last == len(t) - 1:
        raise ValueError(f"the signal is still {error[-1]:g} from {final:g} at the end of the record")

    # interpolate where it enters the band for good
    fraction = (error[last] - tolerance) / (error[last] - error[last + 1])
    return t[last] + fraction * (t[last + 1] - t[last])
