"""Figures of the stage benches from their raw files"""

import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

from . import conversions as found
from . import transfer
from .rawfile import RawFileError, read
from .waveform import WaveformError, crossings, sample

STAGE_TOLERANCE = 10e-3
RAMP_LEAD_IN = 2

STAGE_TRACES = ["v(vdd)", "v(rstn)", "v(sinp)", "v(sinn)", "v(srefp)", "v(srefn)", "v(xdut.phi1e)", "v(xdut.phi2)",
                "v(d2)", "v(d1)", "v(d0)", "v(outp)", "v(outn)"]
HOLD_TRACES = ["v(xdut.phi1)", "v(vcm)"]
SA_TRACES = ["v(xdut.ckc)", "v(xdut.ready)", "v(xdut.xsa.topp)", "v(xdut.xsa.topn)"]
CODE_TRACES = [f"v(xdut.{line}{unit})" for line in ("up", "dn") for unit in (1, 2, 3)]
BIT_TRACES = ["v(xdut.b2)", "v(xdut.b1)", "v(xdut.b0)"]
DONE_TRACES = ["v(clk)", "v(done)"] + CODE_TRACES + BIT_TRACES
# quiet time after DONE in which the SA top plates hold their last value
HOLD_AFTER_DONE = 2e-9


def stage(waves):
    conversions = found.find(waves)
    margin = conversions[0].vref / 8
    failures = sum(found.failed(conversion, STAGE_TOLERANCE, margin) for conversion in conversions)
    return {"failures": failures, "conversions": len(conversions)}, found.table(conversions)


def step(waves):
    conversions = complete(found.find(waves))
    figures = {
        "residue_error_mv": 1e3 * found.worst(abs(conversion.error) for conversion in conversions),
        "residue_error_early_mv": 1e3 * found.worst(abs(conversion.residue_early - conversion.ideal) for conversion in conversions),
        "hold_excursion_mv": 1e3 * hold_excursion(waves, conversions),
    }
    return figures, found.table(conversions)


def hold_excursion(waves, conversions):
    """Largest distance of either output from VCM while the OTA waits for the code, up to the PHI2 edge."""
    time, half = waves["time"], found.supply(waves) / 2
    inputs_open = crossings(time, waves["v(xdut.phi1)"], half, -1)
    amplify = crossings(time, waves["v(xdut.phi2)"], half, +1)
    worst = []
    for conversion in conversions:
        start = inputs_open[inputs_open > conversion.sampled][0]
        end = amplify[amplify > start][0] - found.READ_MARGIN
        window = (time >= start) & (time <= end)
        for output in ("v(outp)", "v(outn)"):
            worst.append(np.max(np.abs(waves[output][window] - waves["v(vcm)"][window])))
    return found.worst(worst)


def ramp(waves):
    conversions = complete(found.find(waves)[RAMP_LEAD_IN:])
    step_size = found.median_step([conversion.vin for conversion in conversions])
    outside = found.worst(transfer.distance_outside(conversion.vin, conversion.code, conversion.vref) for conversion in conversions)
    figures = {
        "threshold_error_mv": 1e3 * (outside + step_size),
        "residue_peak_mv": 1e3 * found.worst(abs(conversion.residue) for conversion in conversions),
    }
    return figures, found.table(conversions)


def aperture(waves):
    """Each branch's sample referred to the input through its own fitted gain, and their worst difference."""
    conversions = complete(found.find(waves))
    time = waves["time"]
    clocks = crossings(time, waves["v(xdut.ckc)"], found.supply(waves) / 2, +1)
    top = found.differential(waves, "xdut.xsa.topp", "xdut.xsa.topn")
    vin = np.array([conversion.vin for conversion in conversions])
    vref = np.array([conversion.vref for conversion in conversions])

    # SA branch: top plates at the first comparator clock, code (+1, -1, -1)
    first = np.array([clocks[clocks > conversion.sampled][0] for conversion in conversions])
    sa_value = sample(time, top, first)
    sa_input = vref / 8 - vin
    sa_gain = np.dot(sa_value, sa_input) / np.dot(sa_input, sa_input)
    sa_sample = vref / 8 - sa_value / sa_gain

    # MDAC branch: residue with the code taken back
    mdac_value = np.array([conversion.residue + conversion.code * conversion.vref for conversion in conversions])
    mdac_gain = np.dot(mdac_value, vin) / np.dot(vin, vin)
    mdac_sample = mdac_value / mdac_gain

    figures = {"difference_mv": 1e3 * found.worst(np.abs(sa_sample - mdac_sample)),
               "sa_gain": sa_gain, "mdac_gain": mdac_gain}
    return figures, found.table(conversions)


def conversion(waves):
    """Time from CLK falling to DONE with D settled, and decisions taken before the DAC settled.

    A decision's final top-plate value is read just before the DAC bits next change, which is after
    the comparator has reset, or 2 ns after DONE where they do not change again.
    """
    conversions = found.find(waves)
    time, half = waves["time"], found.supply(waves) / 2
    clock_falls = crossings(time, waves["v(clk)"], half, -1)
    done_rises = crossings(time, waves["v(done)"], half, +1)
    requests = crossings(time, waves["v(xdut.ckc)"], half, +1)
    resets = crossings(time, waves["v(xdut.ready)"], half, -1)
    top = found.differential(waves, "xdut.xsa.topp", "xdut.xsa.topn")
    code_moves = edges(waves, CODE_TRACES, half)
    bit_moves = edges(waves, BIT_TRACES, half)

    times, unsettled = [], 0
    for item in conversions:
        start = clock_falls[clock_falls < item.sampled][-1]
        done = done_rises[done_rises > start]
        if not done.size or item.code is None:
            raise WaveformError(f"the conversion sampled at {item.sampled * 1e9:.2f} ns never raises DONE")
        done = done[0]
        moves = code_moves[(code_moves > start) & (code_moves < done + 5e-9)]
        times.append(max([done, *moves]) - start)

        # compare the top plates at each comparator clock with their final value
        clocks = requests[(requests > start) & (requests < done)]
        reads = resets[(resets > start) & (resets < done + 1e-9)]
        if len(clocks) != 3 or len(reads) != 3:
            raise WaveformError(f"the conversion sampled at {item.sampled * 1e9:.2f} ns has {len(clocks)} comparator clocks and {len(reads)} resets, not 3")
        finals = []
        for read_moment in reads:
            later = bit_moves[(bit_moves > read_moment) & (bit_moves < done + HOLD_AFTER_DONE)]
            finals.append(later[0] - 0.05e-9 if later.size else done + HOLD_AFTER_DONE)
        drift = np.abs(sample(time, top, clocks) - sample(time, top, finals))
        unsettled += int(np.sum(drift > item.vref / 64))
    return {"time_ns": 1e9 * found.worst(times), "unsettled_decisions": unsettled}, found.table(conversions)


def edges(waves, names, level):
    """Every crossing of level, either way, by any of the named traces, in order."""
    time = waves["time"]
    return np.sort(np.concatenate([crossings(time, waves[name], level, direction) for name in names for direction in (+1, -1)]))


def startup(waves):
    """Conversions after the supply ramp before the run in which every conversion passes."""
    time, vdd = waves["time"], found.supply(waves)
    ramp_done = time[np.nonzero(waves["v(vdd)"] >= 0.99 * vdd)[0][0]]
    conversions = [item for item in found.find(waves, after_reset=False) if item.sampled > ramp_done]
    if not conversions:
        raise WaveformError("no conversion after the supply ramp")
    margin = conversions[0].vref / 8
    passed = [not found.failed(item, STAGE_TOLERANCE, margin) for item in conversions]
    settle = len(passed)
    while settle > 0 and passed[settle - 1]:
        settle -= 1
    return {"settle_cycles": settle, "conversions": len(conversions)}, found.table(conversions)


def complete(conversions):
    """The conversions, all of which must have ended with a code and a residue."""
    missing = [item for item in conversions if item.code is None]
    if missing:
        raise WaveformError(f"{len(missing)} of {len(conversions)} conversions never reached the end of phi2")
    return conversions


BENCHES = {
    "stage": (stage, STAGE_TRACES),
    "step": (step, STAGE_TRACES + HOLD_TRACES),
    "ramp": (ramp, STAGE_TRACES),
    "aperture": (aperture, STAGE_TRACES + SA_TRACES),
    "conversion": (conversion, STAGE_TRACES + SA_TRACES + DONE_TRACES),
    "startup": (startup, STAGE_TRACES),
}


def cpu_seconds(log):
    """ngspice's own total analysis time from a run log."""
    match = re.search(r"(?m)^Total analysis time \(seconds\) = (\S+)", Path(log).read_text(errors="replace"))
    if not match:
        raise RawFileError(f"{log}: no analysis time")
    return float(match[1])


def main(argv=None):
    parser = argparse.ArgumentParser(description="Measure a stage bench from its raw file.")
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "."), help="run folder holding BENCH.raw and run.log")
    arguments = parser.parse_args(argv)
    measure, traces = BENCHES[arguments.bench]
    folder = Path(arguments.folder)

    print(f"measuring {arguments.bench} in {folder}", file=sys.stderr)
    try:
        figures, lines = measure(read(folder / f"{arguments.bench}.raw", traces))
        if (folder / "run.log").exists() and "conversions" in figures:
            figures["cpu_s_per_conversion"] = cpu_seconds(folder / "run.log") / max(figures["conversions"], 1)
    except (RawFileError, WaveformError) as error:
        print(f"Error: {arguments.bench}: {error}")
        return 1
    for line in lines:
        print(line)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
