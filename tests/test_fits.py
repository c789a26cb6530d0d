# Model parameter fit tests

import math

import numpy as np
import pytest

from measure import fits


def tank(f, f0, q, height):
    x = q * (f / f0 - f0 / f)
    return height / np.sqrt(1 + x * x)


def law(code, base, unit, resistance, limit):
    linear = 4 / math.pi * (base + code * unit) * resistance
    return linear / (1 + linear / limit)


@pytest.mark.parametrize("f0, q", [(2.45e9, 3.0), (2.2e9, 2.5), (2.9e9, 4.0)])
def test_resonance_of_a_parallel_tank(f0, q):
    f = np.linspace(1.6e9, 4e9, 241)

    centre, quality, height = fits.resonance(f, tank(f, f0, q, 4.9))

    assert centre == pytest.approx(f0, rel=2e-3)
    assert quality == pytest.approx(q, rel=1e-2)
    assert height == pytest.approx(4.9, rel=1e-3)


def test_peak_between_samples():
    f = np.array([1.0, 2.0, 3.0, 4.0])
    y = -((f - 2.25) ** 2)

    centre, height = fits.peak(f, y)

    assert centre == pytest.approx(2.25)
    assert height == pytest.approx(0.0, abs=1e-12)


def test_resonance_fails_outside_the_sweep():
    f = np.linspace(2.3e9, 2.6e9, 31)
    with pytest.raises(ValueError):
        fits.resonance(f, tank(f, 2.45e9, 3.0, 4.9))
    with pytest.raises(ValueError):
        fits.peak(f, tank(f, 3.5e9, 3.0, 4.9))


def test_resonance_fails_on_garbled_input():
    f = np.linspace(1.6e9, 4e9, 241)
    y = tank(f, 2.45e9, 3.0, 4.9)
    y[100] = np.nan
    with pytest.raises(ValueError):
        fits.resonance(f, y)
    with pytest.raises(ValueError):
        fits.peak(f[::-1], y[::-1])


def test_swing_law_through_two_codes():
    codes = (4, 12)
    currents = [1.38e-3 + code * 0.087e-3 for code in codes]
    swings = [law(code, 1.38e-3, 0.087e-3, 940.0, 2.84) for code in codes]

    base, unit, resistance, limit = fits.swing_law(codes, currents, swings)

    assert base == pytest.approx(1.38e-3)
    assert unit == pytest.approx(0.087e-3)
    assert resistance == pytest.approx(940.0)
    assert limit == pytest.approx(2.84)


def test_swing_law_needs_rising_codes():
    currents = [1.73e-3, 2.43e-3]
    swings = [1.197, 1.436]
    with pytest.raises(ValueError):
        fits.swing_law((12, 4), currents, swings)
    with pytest.raises(ValueError):
        fits.swing_law((4, 12), currents[::-1], swings)
    with pytest.raises(ValueError):
        fits.swing_law((4, 12), currents, swings[::-1])


def test_swing_law_rejects_a_law_that_grows_faster_than_the_current():
    with pytest.raises(ValueError):
        fits.swing_law((4, 12), [1.0e-3, 2.0e-3], [1.0, 2.5])


def test_line_through():
    x = np.linspace(0, 1.2, 241)
    y = np.maximum(0, 0.11 * (x - 0.74))

    slope, onset = fits.line_through(x, y, 0.8, 1.2)

    assert slope == pytest.approx(0.11)
    assert onset == pytest.approx(0.74)


def test_line_through_fails():
    x = np.linspace(0, 1.2, 241)
    with pytest.raises(ValueError):
        fits.line_through(x, -x, 0.8, 1.2)
    with pytest.raises(ValueError):
        fits.line_through(x, x, 1.5, 2.0)


def test_odd_transfer():
    x = np.linspace(-0.3, 0.3, 301)
    y = 4.16 * x - 21.6 * x**3 + 60.0 * x**5

    a1, a3, a5 = fits.odd_transfer(x, y, 0.1)

    assert a1 == pytest.approx(4.16)
    assert a3 == pytest.approx(-21.6)
    assert a5 == pytest.approx(60.0, rel=1e-3)


def test_odd_transfer_fails():
    x = np.linspace(-0.3, 0.3, 301)
    with pytest.raises(ValueError):
        fits.odd_transfer(x, 4 * x + 20 * x**3, 0.1)
    with pytest.raises(ValueError):
        fits.odd_transfer(x[x > 0], 4 * x[x > 0] - 20 * x[x > 0] ** 3, 0.1)
