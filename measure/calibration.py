# Amplitude calibration and supply figures

import numpy as np

from .sampling import crossing_time, window_mean


def precal_error_percent(swing, reference=1.2):
    if reference <= 0:
        raise ValueError("reference swing must be positive")
    return (swing / reference - 1) * 100


def done_time_ns(t, en, done, vdd=1.8):
    enable = crossing_time(t, en, vdd / 2, t[0], "rising")
    return (crossing_time(t, done, vdd / 2, enable, "rising") - enable) * 1e9


def supply_current_ma(t, i_source, t_start, t_stop):
    # a source that delivers power reports negative current
    return -1e3 * window_mean(t, i_source, t_start, t_stop)


def held_code(t, bits, at, vdd=1.8):
    # bits are the code's lines, least significant first
    if not bits:
        raise ValueError("a code needs at least one bit")
    if not t[0] <= at <= t[-1]:
        raise ValueError(f"time {at:g} s is outside the record")
    return sum(int(np.interp(at, t, line) > vdd / 2) << bit for bit, line in enumerate(bits))
