"""Front-end figures of a coherent sine through the whole stage"""

import dataclasses
import os

import numpy as np

from . import blockruns, spectrum
from . import conversions as found
from .measure import STAGE_TRACES, sine_phasor, source_phasor
from .sampling import SAMPLE_RATE, SINE_AMPLITUDE, SINE_CONVERSIONS, SINE_CYCLES
from .waveform import WaveformError, sample

TRACES = STAGE_TRACES
LEAD_IN = 2
PERIOD = 1 / SAMPLE_RATE
FREQUENCY = SINE_CYCLES * SAMPLE_RATE / SINE_CONVERSIONS
OMEGA = 2 * np.pi * FREQUENCY
# first CLK fall after reset, as in the agreement bench
FIRST_SAMPLE = 700e-9
# the run ends once the last conversion's read instant and slot are inside it
STOP_AFTER_LAST = 135e-9
# A source 1e-4 cycles off coherence leaks 74 dB below the signal into the other bins.
COHERENCE_TOLERANCE = 1e-4
# The period enters the record's cycles 31 times over, so it is held to 1e-6 (0.25 ps).
PERIOD_TOLERANCE = 1e-6
# points a cycle of the source fit
SOURCE_POINTS = 64
# The record runs as four segments side by side, each with its own reset and
# lead-ins and its source shifted so that its conversions take their places in
# the one coherent record.
SEGMENTS = 4
SEGMENT_CONVERSIONS = SINE_CONVERSIONS // SEGMENTS
# a segment's source phase must agree with the first segment's within this share of the amplitude
PHASE_TOLERANCE = 1e-4


def shift(segment):
    """Time from a segment's own clock to its place in the record."""
    return segment * SEGMENT_CONVERSIONS * PERIOD


def deck(segment=0, fine=None):
    """Text of one segment's transistor sine deck, filled from its template.

    The deck keeps the fixture's reltol of 2e-3 but bounds the step at 2 ns in place of
    4 ns, because the longer steps leave a floor near -82 dBc in the record. With fine
    (default: the parameter fine = 1 of signoff sim --at) it takes reltol 1e-4 and steps
    of at most 0.5 ns.
    """
    if not 0 <= segment < SEGMENTS:
        raise ValueError(f"the sine has segments 0 to {SEGMENTS - 1}, not {segment}")
    if fine is None:
        fine = float(os.environ.get("SIGNOFF_FINE") or 0) != 0
    stop = FIRST_SAMPLE + (LEAD_IN + SEGMENT_CONVERSIONS - 1) * PERIOD + STOP_AFTER_LAST
    phase = 360 * FREQUENCY * shift(segment)
    template = (blockruns.DECKS / "sine.sp").read_text()
    return (template.replace("@FREQUENCY@", f"{FREQUENCY:.10g}").replace("@AMPLITUDE@", f"{SINE_AMPLITUDE:g}")
            .replace("@PHASE@", f"{phase:.10g}").replace("@RAW@", f"sine{segment}.raw")
            .replace("@STOP@", f"{stop:.4e}").replace("@OPTIONS@", " reltol=1e-4" if fine else "")
            .replace("@STEP@", "0.5n" if fine else "1n").replace("@STEP_LIMIT@", "0.5n" if fine else "2n"))


def record(conversions):
    """(D Vref + residue) / 4 of each conversion, the input that a following stage sees, in volts."""
    return np.array([(item.code * item.vref + item.residue) / 4 for item in conversions])


def check_coherent(waves, judged):
    """The CLK period and the source's frequency must give SINE_CYCLES whole cycles in the record."""
    clocks = np.array([item.clock for item in judged])
    period = (clocks[-1] - clocks[0]) / (len(clocks) - 1)
    if abs(period - PERIOD) > PERIOD_TOLERANCE * PERIOD:
        raise WaveformError(f"CLK falls every {period * 1e9:.4f} ns, not {PERIOD * 1e9:g} ns")
    omega, _ = source_phasor(waves["time"], found.differential(waves, "sinp", "sinn"))
    cycles = omega / (2 * np.pi) * SINE_CONVERSIONS / SAMPLE_RATE
    if abs(cycles - SINE_CYCLES) > COHERENCE_TOLERANCE:
        raise WaveformError(f"the source at {omega / (2 * np.pi) * 1e-6:.6f} MHz gives {cycles:.5f} cycles in "
                            f"{SINE_CONVERSIONS} conversions, not {SINE_CYCLES}")


def source_at_known_frequency(waves, start):
    """Phasor of the source sine at the sine's own frequency, over whole cycles from start."""
    time = waves["time"]
    cycles = int(np.floor((time[-1] - start) * FREQUENCY))
    if cycles < 1:
        raise WaveformError("the run holds no whole source cycle after the first judged conversion")
    grid = start + np.arange(cycles * SOURCE_POINTS) / (SOURCE_POINTS * FREQUENCY)
    phasor, _ = sine_phasor(grid, sample(time, found.differential(waves, "sinp", "sinn"), grid), OMEGA)
    if abs(phasor) < 1e-3:
        raise WaveformError("the source holds no sine")
    return phasor


def placed(segments):
    """Judged conversions of every segment at their places in the record, and the source phasor."""
    if len(segments) != SEGMENTS:
        raise WaveformError(f"the sine has {len(segments)} segments, not {SEGMENTS}")
    judged, phasors = [], []
    for segment, waves in enumerate(segments):
        own = found.complete(found.find(waves))[LEAD_IN:]
        if len(own) != SEGMENT_CONVERSIONS:
            raise WaveformError(f"segment {segment} holds {len(own)} conversions after {LEAD_IN} lead-ins, "
                                f"not {SEGMENT_CONVERSIONS}")
        check_coherent(waves, own)

        # move the segment's conversions and source to the record's time
        offset = shift(segment)
        judged += [dataclasses.replace(item, clock=item.clock + offset, sampled=item.sampled + offset,
                                       read=item.read + offset) for item in own]
        phasors.append(source_at_known_frequency(waves, own[0].sampled) * np.exp(-1j * OMEGA * offset))

    # every segment must continue the first one's source
    for segment, phasor in enumerate(phasors[1:], start=1):
        if abs(phasor - phasors[0]) > PHASE_TOLERANCE * abs(phasors[0]):
            raise WaveformError(f"segment {segment}'s source is {np.degrees(np.angle(phasor / phasors[0])):.3f} degrees "
                                f"off the first segment's, so the record is not one coherent sine")
    return judged, phasors[0]


def measure(segments):
    """Figures, table lines and judged conversions of the sine bench, from its segments' waves in order."""
    judged, source = placed(segments)

    # take the spectrum of the record
    values = record(judged)
    try:
        figures = spectrum.sine_figures(values, SINE_CYCLES)
    except spectrum.SpectrumError as error:
        raise WaveformError(f"sine record: {error}") from None

    # fit a sine of the known frequency at the sampling instants
    sampled = np.array([item.sampled for item in judged])
    phasor, offset = sine_phasor(sampled, values, OMEGA)
    ratio = phasor / source
    delay = -np.angle(ratio) / OMEGA
    fitted = phasor.real * np.sin(OMEGA * sampled) + phasor.imag * np.cos(OMEGA * sampled) + offset
    error = values - fitted

    figures.update({
        "fitted_delay_ns": 1e9 * float(delay),
        "fitted_gain": float(abs(ratio)),
        "fit_error_rms_mv": 1e3 * float(np.sqrt(np.mean(error ** 2))),
        "fit_error_peak_mv": 1e3 * float(np.max(np.abs(error))),
        "conversions": len(judged),
    })
    return figures, table(judged, values, fitted), judged


def table(judged, values, fitted):
    """Lines of the conversion table, without equals signs."""
    lines = ["  n   PHI1E fall ns   vin mV   D   residue mV   record mV   fitted mV   error mV"]
    for number, (item, value, fit) in enumerate(zip(judged, values, fitted)):
        lines.append(f"{number:3d} {item.sampled * 1e9:15.3f} {item.vin * 1e3:8.2f} {item.code:+3d}"
                     f" {item.residue * 1e3:12.2f} {value * 1e3:11.3f} {fit * 1e3:11.3f} {(value - fit) * 1e3:10.4f}")
    return lines
