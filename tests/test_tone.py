# Tone fit and gain tests

from pathlib import Path

import numpy as np
import pytest

from measure import fit_tone, gain_db, read_wrdata

CASES = Path(__file__).parent / "cases"


def ragged_time(stop, step, seed=1):
    rng = np.random.default_rng(seed)
    steps = step * (0.5 + rng.random(int(2 * stop / step) + 10))
    t = np.concatenate(([0.0], np.cumsum(steps)))
    return np.append(t[t < stop], stop)


def test_amplitude_and_phase():
    t = ragged_time(300e-9, 1 / 11e6 / 200)
    y = 0.7 * np.cos(2 * np.pi * 11e6 * t + 0.3) + 0.2

    amplitude, phase = fit_tone(t, y, 11e6, 40e-9)

    assert amplitude == pytest.approx(0.7, rel=1e-3)
    assert phase == pytest.approx(0.3, abs=1e-3)


def test_phase_sign():
    t = ragged_time(300e-9, 1 / 11e6 / 200)

    _, phase = fit_tone(t, np.sin(2 * np.pi * 11e6 * t), 11e6, 0.0)

    assert phase == pytest.approx(-np.pi / 2, abs=1e-3)


@pytest.mark.parametrize("product_phase", [0, 90, 180, 270])
def test_product_as_extra_regressor(product_phase):
    t = ragged_time(300e-9, 1 / 11e6 / 200)
    product = 0.1 * np.cos(2 * np.pi * 11.5e6 * t + np.radians(product_phase))
    y = np.cos(2 * np.pi * 11e6 * t) + product

    amplitude, _ = fit_tone(t, y, 11e6, 50e-9, periods=2, extra=[11.5e6])

    assert abs(20 * np.log10(amplitude)) < 0.1


def test_product_without_extra_regressor_is_off():
    t = ragged_time(300e-9, 1 / 11e6 / 200)
    y = np.cos(2 * np.pi * 11e6 * t) + 0.1 * np.cos(2 * np.pi * 11.5e6 * t)

    amplitude, _ = fit_tone(t, y, 11e6, 50e-9, periods=2)

    assert abs(20 * np.log10(amplitude)) > 0.5


@pytest.mark.parametrize("tone_phase", [0, 90])
def test_assumed_frequency_is_off(tone_phase):
    t = ragged_time(300e-9, 1 / 11e6 / 200)
    y = np.cos(2 * np.pi * 11e6 * t + np.radians(tone_phase))

    amplitude, _ = fit_tone(t, y, 10e6, 0.0)

    assert abs(20 * np.log10(amplitude)) > 0.3


def test_rejects_bad_fit():
    t = ragged_time(300e-9, 1 / 11e6 / 200)
    y = np.cos(2 * np.pi * 11e6 * t)

    with pytest.raises(ValueError, match="outside the record"):
        fit_tone(t, y, 11e6, 200e-9)
    with pytest.raises(ValueError, match="differ"):
        fit_tone(t, y, 11e6, 0.0, extra=[11e6])
    with pytest.raises(ValueError, match="positive"):
        fit_tone(t, y, -11e6, 0.0)
    with pytest.raises(ValueError, match="equal length"):
        fit_tone(t, y[:-1], 11e6, 0.0)


def test_rc_lowpass_from_ngspice():
    data = read_wrdata(CASES / "rc_tran.txt")
    pole = 2 * np.pi * 100e6 * 1e-9

    # fit the output after the start-up transient has decayed
    source, _ = fit_tone(data["time"], data["v(in)"], 100e6, 0.0)
    output, phase = fit_tone(data["time"], data["v(out)"], 100e6, 10e-9, periods=1)

    assert gain_db(output, source) == pytest.approx(-10 * np.log10(1 + pole**2), abs=0.01)
    assert phase == pytest.approx(-np.pi / 2 - np.arctan(pole), abs=0.01)


def test_gain():
    assert gain_db(2.0, 0.1) == pytest.approx(26.0206, abs=1e-4)
    assert gain_db(0.05, 0.1) == pytest.approx(-6.0206, abs=1e-4)
    with pytest.raises(ValueError):
        gain_db(0.0, 0.1)
    with pytest.raises(ValueError):
        gain_db(1.0, -0.1)
