# Input match tests

import numpy as np
import pytest

from measure import fit_tone, probe_phasor, reflection, s11_two_windows, uniform_window

F_PROBE = 2.401e9
WINDOW = 100e-9
FIRST = (0.0, WINDOW)
SECOND = (WINDOW, 2 * WINDOW)


def ragged_time(stop, step, seed=6):
    rng = np.random.default_rng(seed)
    steps = step * (0.5 + rng.random(int(2 * stop / step) + 10))
    t = np.concatenate(([0.0], np.cumsum(steps)))
    return np.append(t[t < stop], stop)


def port(z_in, f_lo, image_phase):
    t = ragged_time(2 * WINDOW, 1 / F_PROBE / 30)
    f_image = 2 * f_lo - F_PROBE

    # probe phase steps by +90 degrees in the second window, the image by -90
    second = t >= WINDOW
    shift = np.where(second, np.pi / 2, 0.0)
    current = 0.01 * np.exp(0.4j)
    voltage = z_in * current
    image_current = 0.2 * abs(current) * np.exp(1j * image_phase)
    image_voltage = 0.2 * abs(voltage) * np.exp(1j * (image_phase + 1.0))
    probe = np.exp(1j * (2 * np.pi * F_PROBE * t + shift))
    image = np.exp(1j * (2 * np.pi * f_image * t - shift))
    i = np.real(current * probe + image_current * image) + 1e-3
    v = np.real(voltage * probe + image_voltage * image) + 0.3 + 0.05 * second
    return t, v, i


@pytest.mark.parametrize("image_phase", [0, 90, 180, 270])
@pytest.mark.parametrize("f_lo", [F_PROBE - 1e6, F_PROBE])
def test_image_cancelled(f_lo, image_phase):
    z_in = 30 + 20j
    t, v, i = port(z_in, f_lo, np.radians(image_phase))

    db, s11 = s11_two_windows(t, v, i, FIRST, SECOND, F_PROBE, f_lo)

    expected_db, expected = reflection(z_in)
    assert expected_db == pytest.approx(-9.29, abs=0.01)
    assert db == pytest.approx(expected_db, abs=0.3)
    assert np.angle(s11) == pytest.approx(np.angle(expected), abs=0.02)


@pytest.mark.parametrize("image_phase", [0, 90, 180, 270])
def test_matched_port(image_phase):
    t, v, i = port(50.0, F_PROBE - 1e6, np.radians(image_phase))

    db, _ = s11_two_windows(t, v, i, FIRST, SECOND, F_PROBE, F_PROBE - 1e6)

    assert db < -40


def test_reference_impedance():
    t, v, i = port(100.0, F_PROBE - 1e6, 0.0)

    db, _ = s11_two_windows(t, v, i, FIRST, SECOND, F_PROBE, F_PROBE - 1e6, z0=100.0)
    _, s11 = s11_two_windows(t, v, i, FIRST, SECOND, F_PROBE, F_PROBE - 1e6)

    assert db < -40
    assert s11.real == pytest.approx(1 / 3, abs=0.01)


def test_single_window_fit_is_off():
    z_in = 30 + 20j
    expected_db, _ = reflection(z_in)
    periods = int(WINDOW * F_PROBE)

    # plain fit at the probe frequency over the first window only
    errors = []
    for image_phase in (0, 90, 180, 270):
        t, v, i = port(z_in, F_PROBE - 1e6, np.radians(image_phase))
        v_amplitude, v_phase = fit_tone(t, v, F_PROBE, 0.0, periods)
        i_amplitude, i_phase = fit_tone(t, i, F_PROBE, 0.0, periods)
        db, _ = reflection(v_amplitude / i_amplitude * np.exp(1j * (v_phase - i_phase)))
        errors.append(abs(db - expected_db))

    assert max(errors) > 1.0


def test_rejects_bad_input():
    t, v, i = port(30 + 20j, F_PROBE - 1e6, 0.0)

    with pytest.raises(ValueError, match="outside the record"):
        s11_two_windows(t, v, i, FIRST, (WINDOW, 3 * WINDOW), F_PROBE, F_PROBE - 1e6)
    with pytest.raises(ValueError, match="equal length"):
        s11_two_windows(t, v[:-1], i, FIRST, SECOND, F_PROBE, F_PROBE - 1e6)
    with pytest.raises(ValueError, match="image frequency"):
        s11_two_windows(t, v, i, FIRST, SECOND, F_PROBE, F_PROBE / 2)
    with pytest.raises(ValueError, match="no probe current"):
        s11_two_windows(t, v, np.zeros_like(t), FIRST, SECOND, F_PROBE, F_PROBE - 1e6)


# Baseband tone of a phase-stepped probe

IF_WINDOWS = ((935e-9, 1015e-9), (1025e-9, 1105e-9))


def stepped_baseband(f_if, step_sign, amplitude=0.013):
    t = ragged_time(1110e-9, 1 / f_if / 400)
    shift = np.where(t >= IF_WINDOWS[0][1], step_sign * np.pi / 2, 0.0)
    offset = np.where(t >= IF_WINDOWS[0][1], 0.4e-3, -0.2e-3)
    return t, amplitude * np.cos(2 * np.pi * f_if * t + 0.7 + shift) + offset


def baseband_windows(t, y, points=400):
    return [uniform_window(t, y, start, stop, points) for start, stop in IF_WINDOWS]


@pytest.mark.parametrize("f_if", [6.4e6, 19.0e6, 73.6e6])
@pytest.mark.parametrize("step_sign", [1, -1])
def test_stepped_tone_amplitude(f_if, step_sign):
    t, y = stepped_baseband(f_if, step_sign)

    amplitude = abs(probe_phasor(baseband_windows(t, y), f_if, sign=step_sign))

    assert 20 * np.log10(amplitude / 0.013) == pytest.approx(0.0, abs=0.1)


@pytest.mark.parametrize("step_sign", [1, -1])
def test_stepped_tone_wrong_sign_is_off(step_sign):
    t, y = stepped_baseband(6.4e6, step_sign)

    amplitude = abs(probe_phasor(baseband_windows(t, y), 6.4e6, sign=-step_sign))

    assert abs(20 * np.log10(amplitude / 0.013)) > 1.0


def test_stepped_tone_rejects_bad_sign():
    t, y = stepped_baseband(6.4e6, 1)

    with pytest.raises(ValueError, match="sign"):
        probe_phasor(baseband_windows(t, y), 6.4e6, sign=0)
