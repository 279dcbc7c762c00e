"""Model and agreement benches"""

import argparse
import dataclasses
import os
import sys
from pathlib import Path

import numpy as np

from . import blockruns, model, sine, spectrum
from . import conversions as found
from .measure import RAMP_LEAD_IN as LEAD_IN
from .measure import STAGE_TRACES
from .rawfile import RawFileError, read
from .sampling import SINE_CYCLES
from .waveform import WaveformError

# Levels 100 mV apart lie 25 mV from every threshold, two to four a code.
SEGMENTS = 2
LEVELS = 20
REACH = 0.95
# the lead-ins of the first segment lie below the ramp, as in the ramp bench
FIRST_LEAD_INS = (-0.98, -0.965)
VCM = 0.8
PERIOD = 250e-9
FIRST_SAMPLE = 700e-9
LEVEL_START = 580e-9
EDGE = 1e-9
# the run ends once the last conversion's read instant and slot are inside it
STOP_AFTER_LAST = 135e-9


def ramp_levels():
    """Levels of each segment, lead-ins first, in units of Vref."""
    levels = np.linspace(-REACH, REACH, LEVELS)
    size = LEVELS // SEGMENTS
    segments = []
    for segment in range(SEGMENTS):
        start = segment * size
        lead = list(FIRST_LEAD_INS) if segment == 0 else list(levels[start - LEAD_IN:start])
        segments.append(lead + list(levels[start:start + size]))
    return segments


def staircase(levels, sign):
    """PWL points of one input leg: each level from 5 ns after a CLK rise until the next one's edge."""
    points = [(0.0, VCM + sign * levels[0] / 2)]
    for index in range(1, len(levels)):
        change = LEVEL_START + index * PERIOD
        points += [(change, VCM + sign * levels[index - 1] / 2), (change + EDGE, VCM + sign * levels[index] / 2)]
    return " ".join(f"{moment:.4e} {value:.6f}" for moment, value in points)


def segment_deck(segment, levels):
    template = (blockruns.DECKS / "ramp.sp").read_text()
    stop = FIRST_SAMPLE + (len(levels) - 1) * PERIOD + STOP_AFTER_LAST
    return (template.replace("@POSITIVE@", staircase(levels, +1)).replace("@NEGATIVE@", staircase(levels, -1))
            .replace("@STOP@", f"{stop:.4e}").replace("@RAW@", f"segment{segment}.raw"))


def agreement(parameters, folder, segments):
    """Model residue against the transistors' at the inputs and codes of the judged ramp conversions."""
    stage = parameters.stage()
    rows, differences, differing = [], [], 0
    lines = ["  segment   vin mV   D  model D   residue mV   model mV   difference mV"]
    for segment, levels in enumerate(segments):
        conversions = found.complete(found.find(read(folder / f"segment{segment}.raw", STAGE_TRACES)))
        if len(conversions) != len(levels):
            raise WaveformError(f"segment {segment} holds {len(conversions)} conversions, not {len(levels)}")
        judged = conversions[LEAD_IN:]
        residues = model.residue_differences(parameters, judged)
        for item, difference in zip(judged, residues):
            model_code = int(stage.sa.convert(item.vin, item.vref)[0])
            differing += model_code != item.code
            differences.append(difference)
            lines.append(f"{segment:9d} {item.vin * 1e3:8.1f} {item.code:+3d} {model_code:+8d} {item.residue * 1e3:12.2f}"
                         f" {(item.residue + difference) * 1e3:10.2f} {difference * 1e3:15.3f}")
        rows += judged
    figures = {
        "residue_difference_mv": 1e3 * found.worst(np.abs(differences)),
        "residue_difference_mean_mv": 1e3 * float(np.mean(differences)),
        "codes_differing": differing,
        "conversions": len(rows),
    }
    return figures, lines


def source_sine(waves, start):
    """The transistor run's source as a sine of the bench's frequency, fitted over its whole cycles from start."""
    phasor = sine.source_at_known_frequency(waves, start)
    return lambda t: phasor.real * np.sin(sine.OMEGA * t) + phasor.imag * np.cos(sine.OMEGA * t)


def sine_against_model(parameters, judged, source, transistor_sndr, predicted_sndr):
    """Model front end at the transistor conversions' sampling instants, against the transistors and the sweep."""
    times = np.array([item.sampled for item in judged])
    transistor = sine.record(judged)
    modelled = parameters.stage().front_end(source, times)
    try:
        model_figures = spectrum.sine_figures(modelled, SINE_CYCLES)
    except spectrum.SpectrumError as error:
        raise WaveformError(f"sine record: {error}") from None

    lines = ["  n   D   record mV   model mV   difference mV"]
    for number, (item, value, model_value) in enumerate(zip(judged, transistor, modelled)):
        lines.append(f"{number:3d} {item.code:+3d} {value * 1e3:11.3f} {model_value * 1e3:10.3f}"
                     f" {(model_value - value) * 1e3:15.4f}")
    figures = {
        "predicted_sndr_db": predicted_sndr,
        "prediction_difference_db": abs(predicted_sndr - transistor_sndr),
        "model_sndr_db": model_figures["sndr_db"],
        "model_hd2_dbc": model_figures["hd2_dbc"],
        "model_hd3_dbc": model_figures["hd3_dbc"],
        "model_sfdr_db": model_figures["sfdr_db"],
        "model_difference_db": abs(model_figures["sndr_db"] - transistor_sndr),
        "record_difference_rms_mv": 1e3 * float(np.sqrt(np.mean((modelled - transistor) ** 2))),
    }
    return figures, lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run the block decks of one corner and print the model's figures.")
    parser.add_argument("bench", choices=["model", "agreement", "sine"])
    parser.add_argument("--jobs", type=int, default=int(os.environ.get("MODEL_JOBS", "4")),
                        help="ngspice runs side by side")
    arguments = parser.parse_args(argv)

    try:
        corner = blockruns.Corner.from_environment()
        print(f"{arguments.bench} bench at {corner.name} in {corner.folder}", file=sys.stderr, flush=True)
        segments = ramp_levels() if arguments.bench == "agreement" else []
        extra = [(f"segment{index}", segment_deck(index, levels)) for index, levels in enumerate(segments)]
        if arguments.bench == "sine":
            extra = [(f"sine{segment}", sine.deck(segment)) for segment in range(sine.SEGMENTS)]
        parameters, figures, _ = blockruns.parameters(corner, arguments.jobs, extra)
        figures.update(parameters.figures())

        # keep the parameters for the datasheet's curves
        kept = {name: value for name, value in dataclasses.asdict(parameters).items() if value is not None}
        np.savez(Path(corner.folder) / "parameters.npz", **kept)

        # model figures, the transistor sine against the sweep and the model, or the ramp against the model
        if arguments.bench == "model":
            print("computing ENOB and 2 x 1000 DNL draws", file=sys.stderr, flush=True)
            figures.update(model.figures(parameters))
        elif arguments.bench == "sine":
            runs = [read(corner.folder / f"sine{segment}.raw", sine.TRACES) for segment in range(sine.SEGMENTS)]
            sine_figures, lines, judged = sine.measure(runs)
            source = source_sine(runs[0], judged[0].sampled)
            compared, model_lines = sine_against_model(parameters, judged, source, sine_figures["sndr_db"],
                                                       figures["predicted_sndr_db"])
            for line in lines + model_lines:
                print(line)
            figures.update(sine_figures)
            figures.update(compared)
        else:
            ramp_figures, lines = agreement(parameters, corner.folder, segments)
            for line in lines:
                print(line)
            figures.update(ramp_figures)
    except (blockruns.RunError, RawFileError, WaveformError, ValueError) as error:
        print(f"Error: {arguments.bench}: {error}")
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
