# Calibration and supply figure tests

import numpy as np
import pytest

from measure import done_time_ns, held_code, precal_error_percent, supply_current_ma


def edge(t, at, rise=1e-9, vdd=1.8):
    return vdd * np.clip((t - at) / rise + 0.5, 0, 1)


def test_precal_error():
    assert precal_error_percent(1.32) == pytest.approx(10.0)
    assert precal_error_percent(1.08) == pytest.approx(-10.0)
    assert precal_error_percent(1.1, reference=1.0) == pytest.approx(10.0)
    with pytest.raises(ValueError):
        precal_error_percent(1.2, reference=0.0)


def test_done_time():
    t = np.linspace(0, 1e-6, 4001)
    en = edge(t, 20e-9)
    done = edge(t, 270e-9)

    assert done_time_ns(t, en, done) == pytest.approx(250.0, abs=1e-6)
    assert done_time_ns(t, en, done, vdd=1.62) == pytest.approx(250.0, abs=1e-6)


def test_done_time_skips_early_done_edges():
    t = np.linspace(0, 1e-6, 4001)
    en = edge(t, 100e-9)

    # done glitches high and falls back before enable
    done = edge(t, 30e-9) - edge(t, 60e-9) + edge(t, 400e-9)

    assert done_time_ns(t, en, done) == pytest.approx(300.0, abs=1e-6)


def test_done_time_fails_without_done():
    t = np.linspace(0, 1e-6, 4001)

    with pytest.raises(ValueError, match="no rising crossing"):
        done_time_ns(t, edge(t, 20e-9), np.zeros_like(t))
    with pytest.raises(ValueError, match="no rising crossing"):
        done_time_ns(t, 1.8 - edge(t, 20e-9), edge(t, 270e-9))


def test_supply_current_sign_and_mean():
    t = np.sort(np.random.default_rng(4).uniform(0, 400e-9, 4000))
    ripple = 0.4e-3 * np.sin(2 * np.pi * 50e6 * t)
    delivering = -2.5e-3 + ripple

    assert supply_current_ma(t, delivering, 100e-9, 300e-9) == pytest.approx(2.5, abs=1e-3)
    assert supply_current_ma(t, -delivering, 100e-9, 300e-9) == pytest.approx(-2.5, abs=1e-3)
    with pytest.raises(ValueError):
        supply_current_ma(t, delivering, 300e-9, 500e-9)


def test_held_code_reads_bits_in_order():
    t = np.linspace(0, 100e-9, 101)
    low, high = np.zeros_like(t), np.full_like(t, 1.8)
    rising = edge(t, 50e-9)

    assert held_code(t, [high, low, low, high], 20e-9) == 9
    assert held_code(t, [low, high, high, low], 20e-9) == 6
    assert held_code(t, [rising, low, low, low], 20e-9) == 0
    assert held_code(t, [rising, low, low, low], 80e-9) == 1
    assert held_code(t, [high, high], 20e-9, vdd=3.3) == 3
    assert held_code(t, [high], 20e-9, vdd=4.0) == 0


def test_held_code_rejects_bad_input():
    t = np.linspace(0, 100e-9, 101)
    with pytest.raises(ValueError):
        held_code(t, [], 20e-9)
    with pytest.raises(ValueError):
        held_code(t, [np.zeros_like(t)], 200e-9)
