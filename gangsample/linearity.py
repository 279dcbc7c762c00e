"""Static linearity from a code histogram"""

import dataclasses

import numpy as np


class LinearityError(Exception):
    """A ramp that can't give the linearity of every code."""


@dataclasses.dataclass
class Linearity:
    dnl: np.ndarray
    missing: np.ndarray
    offset_lsb: float

    @property
    def worst_dnl(self):
        """Largest DNL magnitude of the inner codes."""
        if not self.dnl.size:
            raise LinearityError("no inner code to take the worst of")
        return float(np.max(np.abs(self.dnl)))

    def passes(self, limit):
        """Every inner code is present and within limit LSB of DNL."""
        return not self.missing.size and self.worst_dnl < limit


def from_ramp(codes, bits, start, step):
    """DNL of the inner codes from the codes of a uniform ramp that overdrives both ends.

    The ramp's points lie at start + i * step, in LSB above the bottom of the
    range, where the ideal converter's code k spans k to k + 1. The end codes
    take every input beyond full scale, so they are left out. A code that never
    occurs inside is missing and has a DNL of -1. The offset is the mean
    distance of the transitions before their ideal places, positive when codes
    come early (the converter reads high).
    """
    codes = np.asarray(codes)
    levels = 1 << bits
    if codes.size * step < levels:
        raise LinearityError(f"{codes.size} points {step:.4g} LSB apart can't span {levels} codes")
    if codes.min() < 0 or codes.max() >= levels:
        raise LinearityError(f"codes run from {codes.min()} to {codes.max()}, outside 0 to {levels - 1}")
    if codes[0] != 0 or codes[-1] != levels - 1:
        raise LinearityError("the ramp does not reach both end codes")

    # count each code and scale the inner ones to their mean width
    histogram = np.bincount(codes, minlength=levels)
    counts = histogram[1:-1].astype(float)
    dnl = counts / counts.mean() - 1

    # place each transition by the points below it
    below = np.cumsum(histogram)[:-1]
    measured = start + (below - 0.5) * step
    ideal = np.arange(1, levels)
    offset = float(np.mean(ideal - measured))
    return Linearity(dnl=dnl, missing=np.nonzero(counts == 0)[0] + 1, offset_lsb=offset)
