# Input match with the mixer image cancelled

import numpy as np

from .sampling import uniform_window


def probe_phasor(windows, f_probe, f_image=None, sign=1):
    # window k carries the probe at phase sign*k*pi/2 and the image, if any, at -k*pi/2
    if sign not in (1, -1):
        raise ValueError(f"the phase step's sign must be 1 or -1, not {sign!r}")
    blocks, values = [], []
    for k, (t, y) in enumerate(windows):
        shift = k * np.pi / 2
        probe = 2 * np.pi * f_probe * t + sign * shift
        columns = [np.cos(probe), -np.sin(probe)]
        if f_image is not None:
            image = 2 * np.pi * f_image * t - shift
            columns += [np.cos(image), -np.sin(image)]
        offsets = np.zeros((len(t), len(windows)))
        offsets[:, k] = 1
        blocks.append(np.column_stack(columns + [offsets]))
        values.append(y)

    # solve Re{P e^jprobe} + Re{M e^jimage} + offset per window
    matrix = np.vstack(blocks)
    solution, _, rank, _ = np.linalg.lstsq(matrix, np.concatenate(values), rcond=None)
    if rank < matrix.shape[1]:
        raise ValueError("probe and image cannot be separated with these windows")
    return complex(solution[0], solution[1])


def reflection(z_in, z0=50.0):
    s11 = (z_in - z0) / (z_in + z0)
    return 20 * np.log10(abs(s11)), s11


def s11_two_windows(t, v, i, first, second, f_probe, f_lo, z0=50.0, points_per_period=64):
    f_image = 2 * f_lo - f_probe
    if f_image <= 0:
        raise ValueError("image frequency 2*f_lo - f_probe must be positive")

    # resample both windows on a common step
    step = 1 / (points_per_period * max(f_probe, f_image))
    v_windows, i_windows = [], []
    for t_start, t_stop in (first, second):
        points = int(np.ceil((t_stop - t_start) / step))
        v_windows.append(uniform_window(t, v, t_start, t_stop, points))
        i_windows.append(uniform_window(t, i, t_start, t_stop, points))

    # take Zin from the probe phasors
    current = probe_phasor(i_windows, f_probe, f_image)
    if current == 0:
        raise ValueError("no probe current at the port")
    return reflection(probe_phasor(v_windows, f_probe, f_image) / current, z0)
