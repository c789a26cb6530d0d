# LO frequency, swing and duty tests

import numpy as np
import pytest

from measure import differential_swing, lo_frequency, overlap_share, switch_duty

F_LO = 2.4e9


def ragged_time(stop, step, seed=5):
    rng = np.random.default_rng(seed)
    steps = step * (0.5 + rng.random(int(2 * stop / step) + 10))
    t = np.concatenate(([0.0], np.cumsum(steps)))
    return np.append(t[t < stop], stop)


def lo_pair(t, amplitude=0.6, offset=0.0):
    wave = amplitude * np.cos(2 * np.pi * F_LO * t) + offset / 2
    return 0.9 + wave, 0.9 - wave


def test_lo_frequency():
    t = ragged_time(10e-9, 1 / F_LO / 40)
    lop, lon = lo_pair(t)

    assert lo_frequency(t, lop, lon, 1e-9, 9e-9) == pytest.approx(F_LO, rel=1e-4)
    assert lo_frequency(t, lon, lop, 1e-9, 9e-9) == pytest.approx(F_LO, rel=1e-4)


def test_lo_frequency_needs_three_crossings():
    t = ragged_time(10e-9, 1 / F_LO / 40)
    lop, lon = lo_pair(t)

    with pytest.raises(ValueError, match="need 3"):
        lo_frequency(t, lop, lon, 1e-9, 1.8e-9)
    with pytest.raises(ValueError, match="need 3"):
        lo_frequency(t, lop, lop, 1e-9, 9e-9)


def test_swing_refines_coarse_peaks():
    t = ragged_time(10e-9, 1 / F_LO / 12)
    lop, lon = lo_pair(t)

    assert differential_swing(t, lop, lon, 1e-9, 9e-9) == pytest.approx(1.2, rel=2e-3)


def test_swing_averages_both_peaks():
    t = ragged_time(10e-9, 1 / F_LO / 40)
    lop, lon = lo_pair(t, offset=0.1)

    # peaks of 1.3 and 1.1 V average to 1.2 V in either polarity
    assert differential_swing(t, lop, lon, 1e-9, 9e-9) == pytest.approx(1.2, rel=1e-3)
    assert differential_swing(t, lon, lop, 1e-9, 9e-9) == pytest.approx(1.2, rel=1e-3)


def test_swing_averages_cycles():
    t = ragged_time(10e-9, 1 / F_LO / 40)
    start = np.floor(2e-9 * F_LO) / F_LO
    growth = np.where(t < start + 2.75 / F_LO, 0.5, 0.7)
    lop, lon = lo_pair(t, amplitude=growth)

    # step at a rising crossing, two cycles at 1.0 V and two at 1.4 V
    swing = differential_swing(t, lop, lon, start - 0.2 / F_LO, start + 5.1 / F_LO)

    assert swing == pytest.approx(1.2, rel=1e-3)


def test_swing_needs_three_cycles():
    t = ragged_time(10e-9, 1 / F_LO / 40)
    lop, lon = lo_pair(t)

    with pytest.raises(ValueError, match="need 3"):
        differential_swing(t, lop, lon, 1e-9, 1e-9 + 2.5 / F_LO)


def test_switch_duty_uses_whole_periods():
    t = ragged_time(10e-9, 1 / F_LO / 200)
    vgs = 0.5 + np.cos(2 * np.pi * F_LO * t)

    # above 1.0 V for one third of each period
    assert switch_duty(t, vgs, 1.0, 0.0, 3.25 / F_LO, F_LO) == pytest.approx(1 / 3, abs=2e-3)
    assert switch_duty(t, vgs, 0.5, 0.0, 3.25 / F_LO, F_LO) == pytest.approx(1 / 2, abs=2e-3)
    with pytest.raises(ValueError, match="shorter than one"):
        switch_duty(t, vgs, 1.0, 0.0, 0.9 / F_LO, F_LO)


def test_overlap_of_four_switches():
    t = ragged_time(10e-9, 1 / F_LO / 200)
    wave = np.cos(2 * np.pi * F_LO * t)
    gates = [0.9 + wave, 0.9 + wave, 0.9 - wave, 0.9 - wave]

    # all four conduct while |cos| < 0.3
    expected = 2 / np.pi * np.arcsin(0.3)
    assert overlap_share(t, gates, 0.6, 0.0, 8e-9, F_LO) == pytest.approx(expected, abs=2e-3)
    assert overlap_share(t, gates[::-1], 0.6, 0.0, 8e-9, F_LO) == pytest.approx(expected, abs=2e-3)
    assert overlap_share(t, gates, 1.0, 0.0, 8e-9, F_LO) == 0.0
    assert overlap_share(t, gates[:3] + [np.zeros_like(t)], 0.6, 0.0, 8e-9, F_LO) == 0.0
    with pytest.raises(ValueError, match="four"):
        overlap_share(t, gates[:3], 0.6, 0.0, 8e-9, F_LO)
