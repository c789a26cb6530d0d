# DSB noise figure from folded noise densities

import numpy as np

BOLTZMANN = 1.380649e-23


def conversion(n, duty):
    return np.sin(n * np.pi * duty) / (n * np.pi * duty)


def dsb_noise_factor(duty, s_tank, s_source, r_switch, temperature, s_bb):
    """Noise factor of the switching mixer, densities in V^2/Hz.

    s_tank maps each odd harmonic n to the differential noise density at the
    mixer RF input at n*f_LO. s_source is the part at f_LO due to the source
    alone, referred to 290 K. s_bb is the baseband amplifier input noise.
    """
    if not 0 < duty <= 0.5:
        raise ValueError(f"duty {duty:g} is outside (0, 0.5]")
    if not s_tank or any(n < 1 or n % 2 == 0 for n in s_tank):
        raise ValueError("harmonic numbers must be odd and positive")
    if any(density < 0 for density in s_tank.values()) or s_bb < 0:
        raise ValueError("noise densities must not be negative")
    if s_source <= 0 or r_switch < 0 or temperature <= 0:
        raise ValueError("source density and temperature must be positive, r_switch not negative")

    # fold tank noise from every harmonic, add switch and amplifier noise
    folded = sum(2 * conversion(n, duty) ** 2 * density for n, density in s_tank.items())
    switch = 4 * BOLTZMANN * temperature * r_switch / (2 * duty)
    signal = 2 * conversion(1, duty) ** 2 * s_source
    return (folded + switch + s_bb) / signal


def dsb_noise_figure_db(duty, s_tank, s_source, r_switch, temperature, s_bb):
    return 10 * np.log10(dsb_noise_factor(duty, s_tank, s_source, r_switch, temperature, s_bb))
