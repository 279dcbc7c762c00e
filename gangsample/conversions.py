"""Conversions found in a transient of the whole stage"""

import dataclasses

import numpy as np

from . import transfer
from .waveform import WaveformError, crossings, sample

# residue read this long before phi2 falls, ahead of the switch edges
READ_MARGIN = 0.5e-9
# second reading for the settling check
EARLY = 10e-9


@dataclasses.dataclass
class Conversion:
    sampled: float
    vin: float
    vref: float
    code: int = None
    residue: float = None
    residue_early: float = None

    @property
    def ideal(self):
        return transfer.residue(self.vin, self.code, self.vref)

    @property
    def error(self):
        return self.residue - self.ideal


def supply(waves):
    """The supply at the end of the run, for logic thresholds."""
    level = float(waves["v(vdd)"][-1])
    if level < 1.0:
        raise WaveformError(f"the supply ends at {level:.3f} V")
    return level


def differential(waves, positive, negative):
    return waves[f"v({positive})"] - waves[f"v({negative})"]


def find(waves, after_reset=True):
    """Every conversion sampled in the run, in order, with its code and residue where phi2 ended."""
    time, vdd = waves["time"], supply(waves)
    half = vdd / 2

    # find the phase edges
    sampled = crossings(time, waves["v(xdut.phi1e)"], half, -1)
    if after_reset:
        released = crossings(time, waves["v(rstn)"], half, +1)
        if not released.size:
            raise WaveformError("RSTN never rises")
        sampled = sampled[sampled > released[0]]
    if not sampled.size:
        raise WaveformError("no sampling edge (phi1e falling) in the run")
    amplify_start = crossings(time, waves["v(xdut.phi2)"], half, +1)
    amplify_end = crossings(time, waves["v(xdut.phi2)"], half, -1)

    # sample input and reference at each sampling edge
    vin = sample(time, differential(waves, "sinp", "sinn"), sampled)
    vref = sample(time, differential(waves, "srefp", "srefn"), sampled)
    residue = differential(waves, "outp", "outn")

    found = []
    for index, moment in enumerate(sampled):
        conversion = Conversion(float(moment), float(vin[index]), float(vref[index]))
        limit = sampled[index + 1] if index + 1 < len(sampled) else time[-1]
        ends = amplify_end[(amplify_end > moment) & (amplify_end <= limit)]
        starts = amplify_start[(amplify_start > moment) & (amplify_start <= limit)]
        if ends.size and starts.size and starts[0] < ends[0]:
            read = ends[0] - READ_MARGIN
            bits = [int(sample(time, waves[f"v({name})"], read)[0] > half) for name in ("d2", "d1", "d0")]
            conversion.code = -4 * bits[0] + 2 * bits[1] + bits[2]
            conversion.residue = float(sample(time, residue, read)[0])
            early = max(read - EARLY, starts[0])
            conversion.residue_early = float(sample(time, residue, early)[0])
        found.append(conversion)
    return found


def failed(conversion, tolerance, margin):
    """A conversion fails when its code lies outside what thresholds off by margin allow, or its residue is off."""
    if conversion.code is None or conversion.code not in transfer.CODES:
        return True
    if conversion.code not in transfer.allowed_codes(conversion.vin, conversion.vref, margin):
        return True
    return abs(conversion.error) > tolerance


def table(conversions):
    """Lines of a conversion table, without equals signs."""
    lines = ["  n   sampled ns    vin mV   D   residue mV   ideal mV   error mV"]
    for number, conversion in enumerate(conversions):
        if conversion.code is None:
            lines.append(f"{number:3d} {conversion.sampled * 1e9:11.2f} {conversion.vin * 1e3:9.2f}   none")
            continue
        lines.append(f"{number:3d} {conversion.sampled * 1e9:11.2f} {conversion.vin * 1e3:9.2f} {conversion.code:+3d}"
                     f" {conversion.residue * 1e3:11.2f} {conversion.ideal * 1e3:10.2f} {conversion.error * 1e3:10.3f}")
    return lines


def worst(values):
    """The largest of the values, which must not be empty."""
    values = [float(value) for value in values]
    if not values:
        raise WaveformError("no value to take the worst of")
    return max(values)


def median_step(values):
    steps = np.abs(np.diff(np.asarray(values, dtype=float)))
    if not steps.size:
        raise WaveformError("a ramp needs two conversions")
    return float(np.median(steps))
