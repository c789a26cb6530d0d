# DSB noise figure tests

import numpy as np
import pytest

from measure import dsb_noise_factor, dsb_noise_figure_db

BOLTZMANN = 1.380649e-23
S_SOURCE = 4 * BOLTZMANN * 290 * 50


def factor(duty, s_tank, r_switch=0.0, s_bb=0.0):
    return dsb_noise_factor(duty, s_tank, S_SOURCE, r_switch, 350.0, s_bb)


def test_source_alone_is_noiseless():
    assert factor(0.5, {1: S_SOURCE}) == pytest.approx(1.0)
    figure = dsb_noise_figure_db(0.25, {1: S_SOURCE}, S_SOURCE, 0.0, 300.0, 0.0)

    assert figure == pytest.approx(0.0, abs=1e-12)


def test_white_source_folds_to_pi_squared_over_8():
    harmonics = {n: S_SOURCE for n in range(1, 2000, 2)}

    noise_factor = factor(0.5, harmonics)

    assert 10 * np.log10(noise_factor) == pytest.approx(10 * np.log10(np.pi**2 / 8), abs=0.02)
    assert 10 * np.log10(np.pi**2 / 8) == pytest.approx(0.91, abs=0.005)


def test_each_term():
    duty = 0.25
    c1 = np.sin(np.pi / 4) / (np.pi / 4)
    c3 = np.sin(3 * np.pi / 4) / (3 * np.pi / 4)
    signal = 2 * c1**2 * S_SOURCE

    # add third harmonic tank noise, switch noise and amplifier noise
    s_tank = {1: 2 * S_SOURCE, 3: 3 * S_SOURCE}
    tank = 2 * c1**2 * 2 * S_SOURCE + 2 * c3**2 * 3 * S_SOURCE
    switch = 4 * BOLTZMANN * 350.0 * 20.0 / (2 * duty)
    amplifier = 5e-18
    expected = (tank + switch + amplifier) / signal

    assert factor(duty, s_tank, 20.0, amplifier) == pytest.approx(expected, rel=1e-12)
    assert factor(duty, s_tank) == pytest.approx(tank / signal, rel=1e-12)
    assert factor(duty, {1: S_SOURCE}, r_switch=20.0) == pytest.approx(1 + switch / signal, rel=1e-12)
    assert factor(duty, {1: S_SOURCE}, s_bb=amplifier) == pytest.approx(1 + amplifier / signal, rel=1e-12)


@pytest.mark.parametrize(
    "duty, s_tank, s_source, r_switch, s_bb",
    [
        (0.0, {1: S_SOURCE}, S_SOURCE, 0.0, 0.0),
        (0.6, {1: S_SOURCE}, S_SOURCE, 0.0, 0.0),
        (-0.25, {1: S_SOURCE}, S_SOURCE, 0.0, 0.0),
        (0.5, {1: -S_SOURCE}, S_SOURCE, 0.0, 0.0),
        (0.5, {1: S_SOURCE}, S_SOURCE, 0.0, -1e-18),
        (0.5, {1: S_SOURCE}, 0.0, 0.0, 0.0),
        (0.5, {1: S_SOURCE}, S_SOURCE, -5.0, 0.0),
        (0.5, {2: S_SOURCE}, S_SOURCE, 0.0, 0.0),
        (0.5, {}, S_SOURCE, 0.0, 0.0),
    ],
)
def test_rejects_bad_input(duty, s_tank, s_source, r_switch, s_bb):
    with pytest.raises(ValueError):
        dsb_noise_factor(duty, s_tank, s_source, r_switch, 300.0, s_bb)
