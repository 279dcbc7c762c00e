"""Ideal transfer of the stage"""

import numpy as np

# thresholds of the SA sub-ADC, in units of Vref
THRESHOLDS = np.array([-5, -3, -1, 1, 3, 5, 7]) / 8
GAIN = 4
CODES = range(-3, 4)


def code(vin, vref):
    """The code D that exact decisions give: thresholds passed, less three, at most +3."""
    passed = int(np.sum(vin > THRESHOLDS * vref))
    return min(passed - 3, 3)


def allowed_codes(vin, vref, margin):
    """Every code that thresholds moved by up to margin (volts) can give."""
    return set(range(code(vin - margin, vref), code(vin + margin, vref) + 1))


def residue(vin, d, vref):
    return GAIN * vin - d * vref


def interval(d, vref):
    """The input interval of code D: lower and upper threshold, unbounded at the ends."""
    if d not in CODES:
        raise ValueError(f"no code {d}")
    lower = THRESHOLDS[d + 2] * vref if d > -3 else -np.inf
    upper = THRESHOLDS[d + 3] * vref if d < 3 else np.inf
    return lower, upper


def distance_outside(vin, d, vref):
    """How far the input lies outside the interval of its code (0 inside)."""
    lower, upper = interval(d, vref)
    return max(lower - vin, vin - upper, 0.0)
