# flex-tank measurements

from .calibration import done_time_ns, held_code, precal_error_percent, supply_current_ma
from .log import logged_value
from .lo import differential_swing, lo_frequency, overlap_share, switch_duty
from .noise import dsb_noise_factor, dsb_noise_figure_db
from .s11 import probe_phasor, reflection, s11_two_windows
from .sampling import crossing_time, crossings, settling_time, uniform_window, window_mean
from .tone import fit_tone, gain_db
from .wrdata import read_wrdata

__all__ = [
    "crossing_time",
    "crossings",
    "differential_swing",
    "done_time_ns",
    "dsb_noise_factor",
    "dsb_noise_figure_db",
    "fit_tone",
    "held_code",
    "gain_db",
    "lo_frequency",
    "logged_value",
    "overlap_share",
    "precal_error_percent",
    "probe_phasor",
    "read_wrdata",
    "reflection",
    "s11_two_windows",
    "settling_time",
    "supply_current_ma",
    "switch_duty",
    "uniform_window",
    "window_mean",
]
