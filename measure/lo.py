# LO frequency, swing and switch duty

import numpy as np

from .sampling import check_signal, check_window, crossings, uniform_window


def differential_window(t, positive, negative, t_start, t_stop):
    t, positive = check_signal(t, positive)
    t, negative = check_signal(t, negative)
    check_window(t, t_start, t_stop)
    inside = (t >= t_start) & (t <= t_stop)
    return t[inside], positive[inside] - negative[inside]


def lo_frequency(t, lop, lon, t_start, t_stop):
    t, difference = differential_window(t, lop, lon, t_start, t_stop)
    _, times = crossings(t, difference)
    if len(times) < 3:
        raise ValueError(f"only {len(times)} rising LO crossings in the window, need 3")
    return (len(times) - 1) / (times[-1] - times[0])


def parabola_peak(t, y, index):
    # fit through the sample and its two neighbours, scaled for conditioning
    span = t[index + 1] - t[index - 1]
    x = (t[index - 1 : index + 2] - t[index]) / span
    a, b, c = np.polyfit(x, y[index - 1 : index + 2], 2)
    if a == 0 or not x[0] <= -b / (2 * a) <= x[2]:
        return y[index]
    return c - b * b / (4 * a)


def differential_swing(t, lop, lon, t_start, t_stop):
    t, difference = differential_window(t, lop, lon, t_start, t_stop)
    index, _ = crossings(t, difference)
    if len(index) < 4:
        raise ValueError(f"only {max(len(index) - 1, 0)} LO cycles in the window, need 3")

    # take refined max and -min of every cycle
    peaks = []
    for first, last in zip(index[:-1], index[1:]):
        cycle = slice(first + 1, last + 1)
        high = first + 1 + np.argmax(difference[cycle])
        low = first + 1 + np.argmin(difference[cycle])
        peaks.append(parabola_peak(t, difference, high))
        peaks.append(-parabola_peak(t, difference, low))
    return np.mean(peaks)


def whole_periods(t_start, t_stop, f_lo):
    count = int(np.floor((t_stop - t_start) * f_lo * (1 + 1e-9)))
    if count < 1:
        raise ValueError("window is shorter than one LO period")
    return t_start + count / f_lo, count


def switch_duty(t, vgs, threshold, t_start, t_stop, f_lo, points_per_period=1000):
    stop, count = whole_periods(t_start, t_stop, f_lo)
    _, values = uniform_window(t, vgs, t_start, stop, count * points_per_period)
    return np.mean(values > threshold)


def overlap_share(t, gates, threshold, t_start, t_stop, f_lo, points_per_period=1000):
    if len(gates) != 4:
        raise ValueError(f"overlap needs four gate-source voltages, got {len(gates)}")

    # mark the time during which every switch conducts
    stop, count = whole_periods(t_start, t_stop, f_lo)
    points = count * points_per_period
    above = [uniform_window(t, vgs, t_start, stop, points)[1] > threshold for vgs in gates]
    return np.mean(np.all(above, axis=0))
