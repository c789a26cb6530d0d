# Parameter fits of the real-number model

import math

import numpy as np


def peak(f, y):
    # parabola through the highest sample and its neighbours
    f, y = np.asarray(f, dtype=float), np.asarray(y, dtype=float)
    if len(f) != len(y) or len(f) < 3 or not np.all(np.isfinite(y)) or not np.all(np.diff(f) > 0):
        raise ValueError("a peak needs three or more finite samples on a rising frequency axis")
    index = int(np.argmax(y))
    if index == 0 or index == len(y) - 1:
        raise ValueError(f"the peak lies at the sweep's end ({f[index]:.4g})")
    y0, y1, y2 = y[index - 1 : index + 2]
    shift = 0.5 * (y0 - y2) / (y0 - 2 * y1 + y2)
    return f[index] + shift * (f[index + 1] - f[index]), y1 - 0.25 * (y0 - y2) * shift


def resonance(f, y):
    # centre, quality from the half-power points, and height of a resonance curve
    f, y = np.asarray(f, dtype=float), np.asarray(y, dtype=float)
    centre, height = peak(f, y)
    half = height / math.sqrt(2)
    above = np.nonzero(y > half)[0]
    if above[0] == 0 or above[-1] == len(y) - 1 or np.any(np.diff(above) != 1):
        raise ValueError("the half-power points lie outside the sweep")
    low = np.interp(half, [y[above[0] - 1], y[above[0]]], [f[above[0] - 1], f[above[0]]])
    high = np.interp(half, [y[above[-1] + 1], y[above[-1]]], [f[above[-1] + 1], f[above[-1]]])
    return centre, centre / (high - low), height


def swing_law(codes, currents, swings):
    """Tank resistance and swing limit of A = L / (1 + L / limit), L = (4/pi) I R, through two codes.

    Returns base and unit tail currents, tank resistance and swing limit.
    """
    (code_a, code_b), (current_a, current_b), (swing_a, swing_b) = codes, currents, swings
    if code_b <= code_a or current_a <= 0 or current_b <= current_a or swing_a <= 0 or swing_b <= swing_a:
        raise ValueError(f"current {currents} and swing {swings} must rise with the code {codes}")
    unit = (current_b - current_a) / (code_b - code_a)
    inverse_k = (1 / swing_a - 1 / swing_b) / (1 / current_a - 1 / current_b)
    inverse_limit = 1 / swing_a - inverse_k / current_a
    if inverse_k <= 0 or inverse_limit <= 0:
        raise ValueError(f"the swing law does not fit: 1/k {inverse_k:.4g}, 1/limit {inverse_limit:.4g}")
    return current_a - code_a * unit, unit, math.pi / 4 / inverse_k, 1 / inverse_limit


def line_through(x, y, low, high):
    # slope and zero crossing of a straight line fitted over low <= x <= high
    x, y = np.asarray(x, dtype=float), np.asarray(y, dtype=float)
    chosen = (x >= low) & (x <= high) & np.isfinite(y)
    if chosen.sum() < 10:
        raise ValueError(f"only {chosen.sum()} points between {low} and {high}")
    slope, intercept = np.polyfit(x[chosen], y[chosen], 1)
    if slope <= 0:
        raise ValueError(f"the line falls ({slope:.4g})")
    return slope, -intercept / slope


def odd_transfer(x, y, reach):
    # a1, a3, a5 of y = a1 x + a3 x^3 + a5 x^5 over |x| <= reach
    x, y = np.asarray(x, dtype=float), np.asarray(y, dtype=float)
    chosen = (np.abs(x) <= reach * (1 + 1e-9)) & np.isfinite(y)
    if chosen.sum() < 10 or x[chosen].min() > -0.5 * reach or x[chosen].max() < 0.5 * reach:
        raise ValueError(f"the transfer does not span +-{reach}")
    terms = np.vstack([x[chosen], x[chosen] ** 3, x[chosen] ** 5]).T
    (a1, a3, a5), *_ = np.linalg.lstsq(terms, y[chosen], rcond=None)
    if a1 <= 0 or a3 >= 0:
        raise ValueError(f"the transfer does not compress: a1 {a1:.4g}, a3 {a3:.4g}")
    return a1, a3, a5
