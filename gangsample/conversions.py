"""Conversions found in a transient of the whole stage"""

import dataclasses

import numpy as np

from . import transfer
from .waveform import WaveformError, crossings, sample

# A following stage on inverted CLK samples d after CLK rises, where d is the
# delay from CLK falling to PHI1E falling. The residue and the code are read
# 0.5 ns after that instant.
READ_DELAY = 0.5e-9
# second reading for the settling check
EARLY = 10e-9
# a D line must lie within this share of VDD from a rail
RAIL_SHARE = 0.1
# a slot's CLK fall may lie this share of a period from the periodic one
CLOCK_JITTER_SHARE = 0.1
# a slot is only expected when the run lasts this long after its CLK rises
SLOT_END_MARGIN = 2e-9


@dataclasses.dataclass
class Conversion:
    clock: float
    sampled: float = None
    vin: float = None
    vref: float = None
    read: float = None
    code: int = None
    residue: float = None
    residue_early: float = None
    fault: str = None

    @property
    def complete(self):
        return self.fault is None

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


def reset_release(waves):
    """The time at which RSTN rises."""
    released = crossings(waves["time"], waves["v(rstn)"], supply(waves) / 2, +1)
    if not released.size:
        raise WaveformError("RSTN never rises")
    return float(released[0])


def clock_slots(waves, start):
    """CLK falls after start that a periodic clock gives while the run lasts, the period and the falls found.

    Each slot is taken from the first two CLK falls, so a clock that stops still leaves its
    slots, and each one that finds no CLK fall near it becomes a missing conversion.
    """
    time, half = waves["time"], supply(waves) / 2
    falls = crossings(time, waves["v(clk)"], half, -1)
    if len(falls) < 2:
        raise WaveformError(f"CLK falls {len(falls)} times in the run, too few to find its period")
    period = float(falls[1] - falls[0])
    first = int(np.floor((start - falls[0]) / period)) + 1
    last = int(np.floor((time[-1] - falls[0] - period / 2 - SLOT_END_MARGIN) / period))
    return falls[0] + period * np.arange(max(first, 0), last + 1), period, falls


def find(waves, start=None):
    """One conversion for every CLK fall after start (default: RSTN rising), in order."""
    time, vdd = waves["time"], supply(waves)
    half = vdd / 2
    if start is None:
        start = reset_release(waves)
    slots, period, clock_falls = clock_slots(waves, start)
    if not slots.size:
        raise WaveformError(f"no CLK fall after {start * 1e9:.1f} ns")

    # find the edges
    clock_rises = crossings(time, waves["v(clk)"], half, +1)
    sampling = crossings(time, waves["v(xdut.phi1e)"], half, -1)
    amplify = crossings(time, waves["v(xdut.phi2)"], half, +1)
    vin_wave = differential(waves, "sinp", "sinn")
    vref_wave = differential(waves, "srefp", "srefn")
    residue_wave = differential(waves, "outp", "outn")

    found = []
    for slot in slots:
        near = clock_falls[np.abs(clock_falls - slot) < CLOCK_JITTER_SHARE * period]
        if not near.size:
            found.append(Conversion(float(slot), fault="CLK does not fall"))
            continue
        conversion = Conversion(float(near[0]))
        found.append(conversion)
        conversion.fault = read_conversion(conversion, period, clock_rises, sampling, amplify, waves,
                                           vin_wave, vref_wave, residue_wave, vdd)
    return found


def read_conversion(conversion, period, clock_rises, sampling, amplify, waves, vin_wave, vref_wave,
                    residue_wave, vdd):
    """Fill in one conversion from its CLK fall, or return why it is missing."""
    time, clock = waves["time"], conversion.clock

    # take the sampling edge and the delay d of this conversion
    edges = sampling[(sampling > clock) & (sampling < clock + period / 2)]
    if not edges.size:
        return "PHI1E does not fall"
    conversion.sampled = float(edges[0])
    conversion.vin = float(sample(time, vin_wave, conversion.sampled)[0])
    conversion.vref = float(sample(time, vref_wave, conversion.sampled)[0])
    rises = clock_rises[(clock_rises > clock) & (clock_rises < clock + period)]
    if not rises.size:
        return "CLK does not rise"
    conversion.read = float(rises[0] + (conversion.sampled - clock) + READ_DELAY)
    starts = amplify[(amplify > conversion.sampled) & (amplify < conversion.read)]
    if not starts.size:
        return "PHI2 does not rise before the read instant"

    # read the code and the residue where a following stage samples them
    lines = np.array([sample(time, waves[f"v({name})"], conversion.read)[0] for name in ("d2", "d1", "d0")])
    if np.any((lines > RAIL_SHARE * vdd) & (lines < (1 - RAIL_SHARE) * vdd)):
        levels = ", ".join(f"{level:.2f}" for level in lines)
        return f"D line between the rails ({levels} V)"
    bits = (lines > vdd / 2).astype(int)
    conversion.code = int(-4 * bits[0] + 2 * bits[1] + bits[2])
    conversion.residue = float(sample(time, residue_wave, conversion.read)[0])
    early = max(conversion.read - EARLY, float(starts[0]))
    conversion.residue_early = float(sample(time, residue_wave, early)[0])
    return None


def complete(conversions):
    """The conversions, every one of which must be complete."""
    missing = [item for item in conversions if not item.complete]
    if missing:
        first = missing[0]
        raise WaveformError(f"{len(missing)} of {len(conversions)} conversions are missing, the first at "
                            f"{first.clock * 1e9:.1f} ns: {first.fault}")
    return conversions


def failed(conversion, tolerance):
    """A conversion fails when it is missing, its code lies outside what thresholds off by Vref/8 allow, or its residue is off."""
    if not conversion.complete or conversion.code not in transfer.CODES:
        return True
    if conversion.code not in transfer.allowed_codes(conversion.vin, conversion.vref, conversion.vref / 8):
        return True
    return abs(conversion.error) > tolerance


def table(conversions):
    """Lines of a conversion table, without equals signs."""
    lines = ["  n   CLK fall ns    vin mV   D   residue mV   ideal mV   error mV"]
    for number, conversion in enumerate(conversions):
        if not conversion.complete:
            lines.append(f"{number:3d} {conversion.clock * 1e9:12.2f}   missing: {conversion.fault}")
            continue
        lines.append(f"{number:3d} {conversion.clock * 1e9:12.2f} {conversion.vin * 1e3:9.2f} {conversion.code:+3d}"
                     f" {conversion.residue * 1e3:11.2f} {conversion.ideal * 1e3:10.2f} {conversion.error * 1e3:10.3f}")
    return lines


def worst(values):
    """The largest of the values, which must not be empty."""
    values = [float(value) for value in values]
    if not values:
        raise WaveformError("no value to take the worst of")
    return max(values)
