"""Blocks of the stage model"""

import dataclasses
import math

import numpy as np
from scipy import interpolate, optimize

BOLTZMANN = 1.380649e-23
BACK_END_BITS = 8
# first SA code, (B2, B1, B0) = (1, 0, 0), threshold +Vref/8
FIRST_CODE = 4
# the delay curve's mean is taken over the levels of the full-scale sine, 0.95 V at Vref = 1 V
DELAY_MEAN_REACH = 0.95
# The timing deck's ramp crosses zero at its sampling edge, so the aperture
# delay is the curve's value at zero and the curve is taken relative to it.
APERTURE_LEVEL = 0.0


@dataclasses.dataclass
class Sampler:
    """Both branches hold the source as it was a delay before the sampling edge.

    The SA branch is later than the MDAC branch by branch_difference. With a
    sweep curve (sweep_levels in volts, sweep_delays in seconds) each sample's
    delay moves with the source's level by the curve's change from its value at
    APERTURE_LEVEL, where aperture_delay was measured. The MDAC samples kT/C
    noise on its four units and the summing-node parasitic of each side.
    """
    aperture_delay: float
    branch_difference: float
    capacitance: float
    temperature: float
    sweep_levels: np.ndarray = None
    sweep_delays: np.ndarray = None

    def __post_init__(self):
        self.curve = None
        if self.sweep_levels is None and self.sweep_delays is None:
            return
        if self.sweep_levels is None or self.sweep_delays is None:
            raise ValueError("a delay curve needs both its levels and its delays")
        levels = np.asarray(self.sweep_levels, dtype=float)
        delays = np.asarray(self.sweep_delays, dtype=float)
        if levels.shape != delays.shape or levels.ndim != 1:
            raise ValueError(f"the delay curve has {levels.shape} levels and {delays.shape} delays")
        inside = np.abs(levels) <= DELAY_MEAN_REACH + 1e-9
        if not inside.any():
            raise ValueError("the delay curve holds no level inside the sine's range")
        self.curve = interpolate.CubicSpline(levels, delays)
        self.curve_mean = float(np.mean(delays[inside]))
        self.curve_at_aperture = float(self.curve(APERTURE_LEVEL))

    @property
    def sa_delay(self):
        return self.aperture_delay + self.branch_difference / 2

    @property
    def mdac_delay(self):
        return self.aperture_delay - self.branch_difference / 2

    @property
    def noise(self):
        """Differential rms noise of the MDAC sample, two sides of kT/C."""
        return math.sqrt(2 * BOLTZMANN * self.temperature / self.capacitance)

    def variation(self, level):
        """Delay at each level less the curve's value at the aperture level, zero without a curve."""
        level = np.asarray(level, dtype=float)
        if self.curve is None:
            return np.zeros_like(level)
        return self.curve(level) - self.curve_at_aperture

    def sample(self, source, times, rng=None):
        """The SA and MDAC samples of source(t) at the sampling edges."""
        times = np.asarray(times, dtype=float)

        # each sample is held from its own level's delay earlier
        if self.curve is None:
            sa = source(times - self.sa_delay)
            mdac = source(times - self.mdac_delay)
        else:
            variation = self.variation(source(times))
            sa = source(times - self.sa_delay - variation)
            mdac = source(times - self.mdac_delay - variation)
        if rng is not None:
            mdac = mdac + rng.normal(0.0, self.noise, mdac.shape)
        return sa, mdac


@dataclasses.dataclass
class SaAdc:
    """Three asynchronous decisions on a binary DAC offset by half a step.

    Each side holds bit units 4, 2 and 1 and a termination unit (farads, in that
    order). The P side switches bit k to +Vref/2 when it is 1, the N side to the
    opposite, and the termination goes to VCM. The comparator offset and noise
    are referred to the stage input.
    """
    positive: np.ndarray
    negative: np.ndarray
    parasitic: float
    offset: float = 0.0
    noise: float = 0.0

    def thresholds(self, vref):
        """Input at which each of the eight DAC codes flips its comparison, offset included."""
        levels = []
        for code in range(8):
            signs = np.array([2 * ((code >> bit) & 1) - 1 for bit in (2, 1, 0)])
            weight, total = 0.0, 0.0
            for units in (np.asarray(self.positive), np.asarray(self.negative)):
                share = 1.0 / (units.sum() + self.parasitic)
                weight += share * np.dot(units[:3], signs)
                total += share * units.sum()
            levels.append(vref * weight / total + self.offset)
        return np.array(levels)

    def convert(self, vin, vref, rng=None):
        """The code D from -3 to +3 for each input."""
        vin = np.atleast_1d(np.asarray(vin, dtype=float))
        levels = self.thresholds(vref)
        code = np.full(vin.shape, FIRST_CODE)

        # decide, keep or clear the bit, set the next one
        for bit in (2, 1, 0):
            compared = vin
            if rng is not None and self.noise > 0:
                compared = vin + rng.normal(0.0, self.noise, vin.shape)
            above = compared > levels[code]
            code = np.where(above, code, code - (1 << bit))
            if bit:
                code = code + (1 << (bit - 1))
        return np.minimum(code - 3, 3)


def two_pole_settling(loop_gain, crossover, phase_margin, duration):
    """Remaining share of a step after duration, for a loop of two poles with this DC gain, crossover (Hz) and margin (degrees).

    A margin of 90 degrees or more, which a nulling zero beyond the second pole
    can give, is settled as a single pole at the crossover.
    """
    turns = 2 * math.pi * crossover * duration
    if phase_margin >= 90.0:
        return math.exp(-turns * (1 + loop_gain) / math.sqrt(loop_gain ** 2 - 1))

    # find the second pole that leaves the margin at unity loop gain
    # The poles are taken relative to the crossover, the second one between
    # the bound that the margin sets and the point where both would be equal.
    margin = math.radians(phase_margin)

    def excess(second):
        first = math.tan(math.pi - margin - math.atan(second))
        return math.log((1 + first ** 2) * (1 + second ** 2)) - 2 * math.log(loop_gain)

    lower = (1 + 1e-9) / math.tan(margin)
    middle = math.tan((math.pi - margin) / 2)
    if excess(middle) >= 0:
        raise ValueError(f"a loop gain of {loop_gain:.4g} can't give {phase_margin:.1f} degrees with two poles")
    second = optimize.brentq(excess, lower, middle, xtol=1e-14)
    first = math.tan(math.pi - margin - math.atan(second))

    # step response of T/(1 + T), time in units of one over the crossover
    roots = np.roots([first * second, first + second, 1 + loop_gain]).astype(complex)
    if abs(roots[0] - roots[1]) < 1e-9 * abs(roots[0]):
        rate = -roots[0].real
        return float((1 + rate * turns) * math.exp(-rate * turns))
    fast, slow = roots
    remainder = (slow * np.exp(fast * turns) - fast * np.exp(slow * turns)) / (fast - slow)
    return float(abs(remainder.real))


@dataclasses.dataclass
class Mdac:
    """Flip-around MDAC: three sampling units and one feedback unit a side.

    sampling is (side, unit) in farads, feedback is (side,), parasitic is the
    summing-node capacitance of a side. The OTA offset is referred to its input.
    """
    sampling: np.ndarray
    feedback: np.ndarray
    parasitic: float
    dc_gain: float
    crossover: float
    phase_margin: float
    amplify_time: float
    offset: float = 0.0

    def beta(self, side=None):
        """Feedback factor, of one side or the mean of both."""
        sampling, feedback = np.asarray(self.sampling), np.asarray(self.feedback)
        total = sampling.sum(axis=1) + feedback + self.parasitic
        factors = feedback / total
        return float(factors.mean()) if side is None else float(factors[side])

    @property
    def settling(self):
        return two_pole_settling(self.dc_gain * self.beta(), self.crossover, self.phase_margin, self.amplify_time)

    def residue(self, vin, d, vref):
        """Residue at the end of amplify for inputs vin and codes d, the mean of the two sides."""
        vin = np.asarray(vin, dtype=float)
        d = np.asarray(d)
        sampling, feedback = np.asarray(self.sampling), np.asarray(self.feedback)

        # units 1 to |D| go to the reference of the sign of D
        units = np.arange(1, sampling.shape[1] + 1)
        steps = np.sign(d)[..., None] * (units <= np.abs(d)[..., None])

        sides = []
        for side in range(sampling.shape[0]):
            ratio = sampling[side] / feedback[side]
            beta = self.beta(side)
            ideal = (1 + ratio.sum()) * vin - vref * (steps * ratio).sum(axis=-1) + self.offset / beta
            sides.append(ideal / (1 + 1 / (self.dc_gain * beta)))
        return (1 - self.settling) * np.mean(sides, axis=0)


@dataclasses.dataclass
class BackEnd:
    """Ideal 8-bit quantizer over the residue range of +-Vref."""
    bits: int = BACK_END_BITS

    def convert(self, residue, vref):
        half = 1 << (self.bits - 1)
        return np.clip(np.floor(np.asarray(residue) / vref * half), -half, half - 1).astype(int)


def correct(d, back_end_code, back_end_bits=BACK_END_BITS):
    """10-bit output code from 0 to 1023: D weighted by a quarter of the back end's range, plus its code."""
    half = 1 << (back_end_bits - 1)
    return half * np.asarray(d) + np.asarray(back_end_code) + 4 * half
