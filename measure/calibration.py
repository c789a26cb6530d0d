# Amplitude calibration and supply figures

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
