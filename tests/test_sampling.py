# Crossing and window mean tests

import numpy as np
import pytest

from measure import crossing_time, crossings, settling_time, uniform_window, window_mean


def test_crossings_interpolate():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    y = np.array([-1.0, 1.0, 3.0, -1.0, 0.5])

    _, rising = crossings(t, y, 0.0, "rising")
    _, falling = crossings(t, y, 0.0, "falling")

    np.testing.assert_allclose(rising, [0.5, 3 + 2 / 3])
    np.testing.assert_allclose(falling, [2.75])


def test_crossing_time_after():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    y = np.array([-1.0, 1.0, 3.0, -1.0, 0.5])

    assert crossing_time(t, y, 0.0, 0.0, "rising") == pytest.approx(0.5)
    assert crossing_time(t, y, 0.0, 1.0, "rising") == pytest.approx(3 + 2 / 3)
    assert crossing_time(t, y, 2.0, 0.0, "falling") == pytest.approx(2.25)
    with pytest.raises(ValueError, match="no rising crossing"):
        crossing_time(t, y, 0.0, 3.7, "rising")
    with pytest.raises(ValueError, match="direction"):
        crossing_time(t, y, 0.0, 0.0, "up")


def test_uniform_window_excludes_end():
    grid, values = uniform_window([0.0, 10.0], [0.0, 20.0], 2.0, 4.0, 4)

    np.testing.assert_allclose(grid, [2.0, 2.5, 3.0, 3.5])
    np.testing.assert_allclose(values, [4.0, 5.0, 6.0, 7.0])


def test_window_mean_on_ragged_samples():
    rng = np.random.default_rng(3)
    t = np.sort(np.concatenate(([0.0, 50e-9], rng.uniform(0, 50e-9, 200))))
    ramp = 3.0 + 2e6 * t

    assert window_mean(t, ramp, 10e-9, 30e-9) == pytest.approx(3.04, rel=1e-9)
    assert window_mean(t, ramp, 30e-9, 50e-9) == pytest.approx(3.08, rel=1e-9)


def test_window_mean_rejects_bad_window():
    t = np.linspace(0, 1e-6, 11)
    y = np.ones_like(t)

    with pytest.raises(ValueError, match="not before"):
        window_mean(t, y, 5e-7, 2e-7)
    with pytest.raises(ValueError, match="outside the record"):
        window_mean(t, y, 5e-7, 2e-6)
    with pytest.raises(ValueError, match="time does not increase"):
        window_mean(t[::-1], y, 2e-7, 5e-7)
    with pytest.raises(ValueError, match="nan"):
        window_mean(t, np.full_like(t, np.nan), 2e-7, 5e-7)


def test_settling_time_of_an_exponential():
    t = np.linspace(0.0, 20.0, 20001)
    rising = 1.0 - np.exp(-t)
    falling = 1.0 + np.exp(-t / 2.0)

    assert settling_time(t, rising, 0.0, 1.0, 0.01) == pytest.approx(np.log(100.0), abs=1e-3)
    assert settling_time(t, falling, 0.0, 1.0, 0.01) == pytest.approx(2.0 * np.log(100.0), abs=1e-3)


def test_settling_time_takes_the_last_excursion():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0, 5.0, 6.0])
    y = np.array([0.0, 1.0, 1.0, 1.5, 1.0, 1.0, 1.0])

    assert settling_time(t, y, 0.0, 1.0, 0.1) == pytest.approx(3.8)
    assert settling_time(t, y, 4.0, 1.0, 0.1) == pytest.approx(4.0)


def test_settling_time_rejects_bad_records():
    t = np.linspace(0.0, 1.0, 11)
    with pytest.raises(ValueError, match="still"):
        settling_time(t, t, 0.0, 0.5, 0.01)
    with pytest.raises(ValueError, match="tolerance"):
        settling_time(t, t, 0.0, 1.0, 0.0)
    with pytest.raises(ValueError, match="outside the record"):
        settling_time(t, t, 2.0, 1.0, 0.1)
    with pytest.raises(ValueError, match="nan"):
        settling_time(t, np.full(11, np.nan), 0.0, 1.0, 0.1)
