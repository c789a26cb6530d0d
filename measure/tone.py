# Tone fit and gain

import numpy as np

from .sampling import uniform_window


def fit_tone(t, y, frequency, t_start, periods=2, extra=(), points_per_period=64):
    if frequency <= 0 or periods <= 0:
        raise ValueError("frequency and period count must be positive")
    frequencies = [frequency, *extra]
    if len(set(frequencies)) != len(frequencies):
        raise ValueError("extra frequencies must differ from the tone and from each other")

    # resample whole periods of the tone
    points = int(np.ceil(periods * points_per_period * max(frequencies) / frequency))
    grid, values = uniform_window(t, y, t_start, t_start + periods / frequency, points)

    # fit cos, sin per frequency plus a constant
    columns = []
    for f in frequencies:
        columns += [np.cos(2 * np.pi * f * grid), np.sin(2 * np.pi * f * grid)]
    columns.append(np.ones_like(grid))
    matrix = np.column_stack(columns)
    solution, _, rank, _ = np.linalg.lstsq(matrix, values, rcond=None)
    if rank < matrix.shape[1]:
        raise ValueError("tone fit is singular; use a longer window")

    # y = A cos(wt + phase)
    cosine, sine = solution[0], solution[1]
    return np.hypot(cosine, sine), np.arctan2(-sine, cosine)


def gain_db(output_amplitude, source_amplitude):
    if output_amplitude <= 0 or source_amplitude <= 0:
        raise ValueError("amplitudes must be positive")
    return 20 * np.log10(output_amplitude / source_amplitude)
