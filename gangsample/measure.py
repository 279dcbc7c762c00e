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
from .waveform import WaveformError, crossings, first_after, last_before, sample

STAGE_TOLERANCE = 10e-3
RAMP_LEAD_IN = 2
# each of the four start-up levels comes once more after the eighth cycle
STARTUP_CONVERSIONS = 12
# levels of the mismatch bench, in units of Vref
FULL_SCALE_LEVELS = (-1.0, 1.0)
RATIO_LEVELS = (-0.5, 0.5, -0.25, 0.25)
LEVEL_TOLERANCE = 0.02

STAGE_TRACES = ["v(vdd)", "v(rstn)", "v(clk)", "v(sinp)", "v(sinn)", "v(srefp)", "v(srefn)", "v(xdut.phi1e)",
                "v(xdut.phi2)", "v(d2)", "v(d1)", "v(d0)", "v(outp)", "v(outn)"]
HOLD_TRACES = ["v(xdut.phi1)", "v(vcm)"]
SA_TRACES = ["v(xdut.ckc)", "v(xdut.ready)", "v(xdut.xsa.topp)", "v(xdut.xsa.topn)"]
RAMP_TRACES = ["v(xdut.ckc)", "v(xdut.xsa.topp)", "v(xdut.xsa.topn)"]
THERMOMETER_TRACES = [f"v(xdut.{line}{unit})" for line in ("up", "dn") for unit in (1, 2, 3)]
CODE_TRACES = THERMOMETER_TRACES + ["v(d2)", "v(d1)", "v(d0)"]
BIT_TRACES = ["v(xdut.b2)", "v(xdut.b1)", "v(xdut.b0)"]
DONE_TRACES = ["v(done)"] + THERMOMETER_TRACES + BIT_TRACES

# output reset read this long before PHI2 rises
HOLD_MARGIN = 0.5e-9
# code lines may settle this long after DONE rises, since they leave the logic with DONE
CODE_SETTLE = 1e-9
# a decision's final top-plate value is read this long before the next DAC bit or PHI2 moves
FINAL_MARGIN = 0.2e-9
# level, as a share of the supply, at which a comparator clock starts to rise
CLOCK_START = 0.05
# SA attenuation accepted, that of a capacitive divider
ATTENUATION_RANGE = (0.5, 1.0)


def stage(waves):
    conversions = found.find(waves)
    failures = sum(found.failed(conversion, STAGE_TOLERANCE) for conversion in conversions)
    return {"failures": failures, "conversions": len(conversions)}, found.table(conversions)


def step(waves):
    conversions = found.find(waves)
    done = [conversion for conversion in conversions if conversion.complete]
    figures = {
        "residue_error_mv": 1e3 * found.worst(abs(conversion.error) for conversion in done),
        "residue_error_early_mv": 1e3 * found.worst(abs(conversion.residue_early - conversion.ideal) for conversion in done),
        "hold_excursion_mv": 1e3 * hold_excursion(waves, done),
        **output_common_mode(waves, done),
        "missing_conversions": len(conversions) - len(done),
        "conversions": len(conversions),
    }
    return figures, found.table(conversions)


def output_common_mode(waves, conversions):
    """Distance of (OUTP + OUTN) / 2 from VCM at each read instant: the largest, and the mean with its sign."""
    reads = [conversion.read for conversion in conversions]
    time = waves["time"]
    common = (sample(time, waves["v(outp)"], reads) + sample(time, waves["v(outn)"], reads)) / 2
    shift = common - sample(time, waves["v(vcm)"], reads)
    return {"output_cm_error_mv": 1e3 * found.worst(np.abs(shift)), "output_cm_mean_mv": 1e3 * float(np.mean(shift))}


def hold_excursion(waves, conversions):
    """Largest distance of either output from VCM while the OTA waits for the code, up to the PHI2 edge."""
    time, half = waves["time"], found.supply(waves) / 2
    inputs_open = crossings(time, waves["v(xdut.phi1)"], half, -1)
    amplify = crossings(time, waves["v(xdut.phi2)"], half, +1)
    worst = []
    for conversion in conversions:
        start = inputs_open[inputs_open > conversion.sampled][0]
        end = amplify[amplify > start][0] - HOLD_MARGIN
        window = (time >= start) & (time <= end)
        for output in ("v(outp)", "v(outn)"):
            worst.append(np.max(np.abs(waves[output][window] - waves["v(vcm)"][window])))
    return found.worst(worst)


def mismatch(waves):
    """Residue error at full scale split into offset and gain part, and the error at the levels that see the capacitor ratios."""
    conversions = found.find(waves)
    done = [conversion for conversion in conversions if conversion.complete]

    # sort the conversions by level
    errors = {level: [] for level in FULL_SCALE_LEVELS + RATIO_LEVELS}
    for conversion in done:
        level = conversion.vin / conversion.vref
        nearest = min(errors, key=lambda nominal: abs(nominal - level))
        if abs(nearest - level) > LEVEL_TOLERANCE:
            raise WaveformError(f"an input of {conversion.vin * 1e3:.1f} mV is none of the mismatch levels")
        errors[nearest].append(conversion.error)
    absent = [level for level, values in errors.items() if not values]
    if absent:
        raise WaveformError(f"no complete conversion at {', '.join(f'{level:+g}' for level in absent)} Vref")

    # split the full-scale errors
    low, high = np.mean(errors[-1.0]), np.mean(errors[1.0])
    offset = (high + low) / 2
    figures = {
        "residue_error_mv": 1e3 * found.worst(abs(error) for level in FULL_SCALE_LEVELS for error in errors[level]),
        "offset_mv": 1e3 * offset,
        "gain_part_mv": 1e3 * abs(high - low) / 2,
        "ratio_error_mv": 1e3 * found.worst(abs(error - offset) for level in RATIO_LEVELS for error in errors[level]),
        "missing_conversions": len(conversions) - len(done),
        "conversions": len(conversions),
    }
    return figures, found.table(conversions)


def ramp(waves):
    """Threshold error that never under-reads, the error of each decision and the residue peak, over a staircase."""
    conversions = found.complete(found.find(waves))
    if len(conversions) <= RAMP_LEAD_IN:
        raise WaveformError(f"the ramp holds {len(conversions)} conversions, no more than its lead-in")

    # add the level that the staircase steps to after its last conversion
    levels = [conversion.vin for conversion in conversions]
    time = waves["time"]
    following = float(sample(time, found.differential(waves, "sinp", "sinn"), time[-1])[0])
    if abs(following - levels[-1]) < 1e-4:
        raise WaveformError("the staircase does not step after its last conversion")
    levels.append(following)

    # take the error of each code against the local step
    readings, judged = [], conversions[RAMP_LEAD_IN:]
    for index, conversion in enumerate(judged, start=RAMP_LEAD_IN):
        local_step = max(abs(levels[index] - levels[index - 1]), abs(levels[index + 1] - levels[index]))
        outside = transfer.distance_outside(conversion.vin, conversion.code, conversion.vref)
        if outside > 0:
            readings.append(outside + local_step)
        if conversion.code != conversions[index - 1].code:
            readings.append(abs(levels[index] - levels[index - 1]))

    # take the comparator input of each decision against its threshold
    errors, attenuation = decision_errors(waves, judged)
    figures = {
        "threshold_error_mv": 1e3 * found.worst(readings),
        "decision_error_mv": 1e3 * found.worst(np.abs(errors).ravel()),
        "decision_error_mean_mv": 1e3 * float(np.mean(errors)),
        "decisions": errors.size,
        "sa_attenuation": attenuation,
        "residue_peak_mv": 1e3 * found.worst(abs(conversion.residue) for conversion in judged),
        "judged_conversions": len(judged),
        "conversions": len(conversions),
    }
    return figures, found.table(conversions) + decision_table(judged, errors, RAMP_LEAD_IN)


def decision_thresholds(code, vref):
    """Thresholds of the three decisions that end in code D, each set by the DAC code before it."""
    if code not in transfer.CODES:
        raise WaveformError(f"no SA search ends in the code {code}")

    # codes 6 and 7 both give D = +3 and differ only in the last bit, which sets no threshold
    final = code + 3
    high, middle = final >> 2 & 1, final >> 1 & 1
    dac = np.array([4, 4 * high + 2, 4 * high + 2 * middle + 1])
    return transfer.THRESHOLDS[dac - 1] * vref


def decision_errors(waves, conversions):
    """Comparator input at each decision, referred to the input, less Vin minus that decision's threshold.

    Rows are conversions and columns their three decisions. A positive error means that the
    comparator sees the input above where it lies.
    """
    time, vdd = waves["time"], found.supply(waves)
    clocks = crossings(time, waves["v(xdut.ckc)"], vdd / 2, +1)
    top = found.differential(waves, "xdut.xsa.topp", "xdut.xsa.topn")

    # find where each comparator clock starts to rise
    reads, drives = [], []
    for item in conversions:
        own = clocks[(clocks > item.sampled) & (clocks < item.read)]
        if len(own) != 3:
            raise WaveformError(f"the conversion at {item.clock * 1e9:.1f} ns has {len(own)} comparator clocks, not 3")
        reads += list(clock_starts(waves, own, item.sampled))
        drives.append(decision_thresholds(item.code, item.vref) - item.vin)

    # refer the top plates to the input through the fitted attenuation
    drive = np.array(drives)
    value = sample(time, top, reads).reshape(drive.shape)
    attenuation = fit_attenuation(drive.ravel(), value.ravel())
    return drive - value / attenuation, attenuation


def clock_starts(waves, clocks, since):
    """Where each comparator clock, given by its rising half-supply crossing, starts to rise.

    The comparator's kickback has begun by the half-supply crossing, so the top plates
    are read where the clock leaves CLOCK_START of the supply after the previous clock.
    """
    starts = crossings(waves["time"], waves["v(xdut.ckc)"], CLOCK_START * found.supply(waves), +1)
    found_starts = []
    for clock in clocks:
        rising = starts[(starts > since) & (starts < clock)]
        if not rising.size:
            raise WaveformError(f"the comparator clock at {clock * 1e9:.2f} ns does not start from below "
                                f"{CLOCK_START:.0%} of the supply after the previous decision")
        found_starts.append(rising[-1])
        since = clock
    return np.array(found_starts)


def decision_table(conversions, errors, first):
    """Lines of the decision table, numbered as the conversion table, without equals signs."""
    lines = ["  n    vin mV   D   thresholds mV          decision errors mV"]
    for number, (item, row) in enumerate(zip(conversions, errors), start=first):
        thresholds = "".join(f"{1e3 * level:6.0f}" for level in decision_thresholds(item.code, item.vref))
        lines.append(f"{number:3d} {item.vin * 1e3:9.2f} {item.code:+3d}  {thresholds}    "
                     + "".join(f"{1e3 * error:+9.3f}" for error in row))
    return lines


def aperture(waves):
    """Delay of each branch behind PHI1E falling, and the worst difference of the two samples referred to the input."""
    conversions = found.complete(found.find(waves))
    time = waves["time"]
    clocks = crossings(time, waves["v(xdut.ckc)"], found.supply(waves) / 2, +1)
    starts = crossings(time, waves["v(xdut.ckc)"], CLOCK_START * found.supply(waves), +1)
    top = found.differential(waves, "xdut.xsa.topp", "xdut.xsa.topn")
    sampled = np.array([conversion.sampled for conversion in conversions])
    vref = np.array([conversion.vref for conversion in conversions])

    # fit the source sine
    omega, source = source_phasor(time, found.differential(waves, "sinp", "sinn"))

    # SA branch: top plates as the first comparator clock starts to rise, code (+1, -1, -1)
    # By the clock's 50 % crossing the comparator's kickback has begun and moves them by a few mV.
    sa_value = sample(time, top, last_before(starts, first_after(clocks, sampled), sampled))
    sa_gain, sa_delay = branch_fit(sampled, sa_value, omega, source)
    sa_sample = vref / 8 + sa_value / sa_gain

    # MDAC branch: residue with the code taken back
    mdac_value = np.array([conversion.residue + conversion.code * conversion.vref for conversion in conversions])
    mdac_gain, mdac_delay = branch_fit(sampled, mdac_value, omega, source)
    mdac_sample = mdac_value / mdac_gain

    figures = {
        "difference_mv": 1e3 * found.worst(np.abs(sa_sample - mdac_sample)),
        "sa_delay_ns": 1e9 * sa_delay,
        "mdac_delay_ns": 1e9 * mdac_delay,
        "aperture_delay_ns": 1e9 * (sa_delay + mdac_delay) / 2,
        "branch_delay_difference_ns": 1e9 * (sa_delay - mdac_delay),
        "sa_gain": sa_gain,
        "mdac_gain": mdac_gain,
        "conversions": len(conversions),
    }
    return figures, found.table(conversions)


def sine_phasor(times, values, omega):
    """Least-squares a, b, c of a sin(wt) + b cos(wt) + c, as the phasor a + jb and c."""
    basis = np.column_stack([np.sin(omega * times), np.cos(omega * times), np.ones_like(times)])
    (a, b, c), *_ = np.linalg.lstsq(basis, values, rcond=None)
    return complex(a, b), c


def source_phasor(time, wave):
    """Angular frequency and phasor of the source sine, from its whole periods."""
    middle = (wave.max() + wave.min()) / 2
    rises = crossings(time, wave, middle, +1)
    if len(rises) < 3:
        raise WaveformError(f"the source crosses its middle {len(rises)} times rising, too few for a sine")
    omega = 2 * np.pi * (len(rises) - 1) / (rises[-1] - rises[0])
    grid = np.linspace(rises[0], rises[-1], 64 * (len(rises) - 1), endpoint=False)
    phasor, _ = sine_phasor(grid, np.interp(grid, time, wave), omega)
    if abs(phasor) < 1e-3:
        raise WaveformError("the source holds no sine")
    return omega, phasor


def branch_fit(times, values, omega, source):
    """Gain g and delay tau of values = g * source(t - tau) + c at the sampling times.

    The sign of g is the one that leaves the delay within a quarter period.
    """
    if len(times) < 4:
        raise WaveformError(f"{len(times)} samples are too few to fit a sine")
    phasor, _ = sine_phasor(np.asarray(times), np.asarray(values), omega)
    ratio = phasor / source
    sign = 1.0 if ratio.real >= 0 else -1.0
    delay = -np.angle(sign * ratio) / omega
    return sign * abs(ratio), float(delay)


def conversion(waves):
    """Time from CLK falling to DONE with D settled, decisions taken before the DAC settled, and late code moves."""
    conversions = found.complete(found.find(waves))
    time, half = waves["time"], found.supply(waves) / 2
    done_rises = crossings(time, waves["v(done)"], half, +1)
    done_falls = crossings(time, waves["v(done)"], half, -1)
    requests = crossings(time, waves["v(xdut.ckc)"], half, +1)
    resets = crossings(time, waves["v(xdut.ready)"], half, -1)
    amplify = crossings(time, waves["v(xdut.phi2)"], half, +1)
    top = found.differential(waves, "xdut.xsa.topp", "xdut.xsa.topn")
    code_moves = edges(waves, CODE_TRACES, half)
    bit_moves = edges(waves, BIT_TRACES, half)
    attenuation = sa_attenuation(waves, conversions, requests, top)

    times, unsettled, late = [], 0, 0
    for item in conversions:
        start = item.clock
        done = done_rises[(done_rises > start) & (done_rises < item.read)]
        if not done.size:
            raise WaveformError(f"the conversion at {start * 1e9:.1f} ns never raises DONE")
        done = done[0]
        done_end = done_falls[done_falls > done]
        done_end = done_end[0] if done_end.size else time[-1]

        # time the code and look for moves while DONE is high
        settled = code_moves[(code_moves > start) & (code_moves <= done + CODE_SETTLE)]
        times.append(max([done, *settled]) - start)
        late += int(np.any((code_moves > done + CODE_SETTLE) & (code_moves < done_end - CODE_SETTLE)))

        # compare the top plates where each comparator clock starts with the final value of that code
        clocks = requests[(requests > item.sampled) & (requests < done)]
        reads = resets[(resets > item.sampled) & (resets < done + CODE_SETTLE)]
        phi2 = amplify[amplify > done]
        if len(clocks) != 3 or len(reads) != 3 or not phi2.size:
            raise WaveformError(f"the conversion at {start * 1e9:.1f} ns has {len(clocks)} comparator clocks, "
                                f"{len(reads)} resets and {phi2.size} PHI2 rises, not 3, 3 and 1")
        finals = []
        for read_moment in reads:
            later = bit_moves[(bit_moves > read_moment) & (bit_moves < phi2[0])]
            finals.append((later[0] if later.size else phi2[0]) - FINAL_MARGIN)
        drift = np.abs(sample(time, top, clock_starts(waves, clocks, item.sampled)) - sample(time, top, finals)) / attenuation
        unsettled += int(np.sum(drift > item.vref / 64))

    figures = {"time_ns": 1e9 * found.worst(times), "unsettled_decisions": unsettled,
               "late_code_moves": late, "sa_attenuation": attenuation, "conversions": len(conversions)}
    return figures, found.table(conversions)


def sa_attenuation(waves, conversions, requests, top):
    """Slope of the top-plate difference where the first comparator clock starts against Vref/8 - Vin."""
    firsts = first_after(requests, [item.sampled for item in conversions])
    reads = [clock_starts(waves, [first], item.sampled)[0] for first, item in zip(firsts, conversions)]
    value = sample(waves["time"], top, reads)
    drive = np.array([item.vref / 8 - item.vin for item in conversions])
    return fit_attenuation(drive, value)


def fit_attenuation(drive, value):
    """Slope of the top-plate difference against the threshold less Vin, which must be that of a capacitive divider."""
    if np.ptp(drive) < 0.1:
        raise WaveformError("the inputs span too little to fit the SA attenuation")
    slope, _ = np.polyfit(drive, value, 1)
    if not ATTENUATION_RANGE[0] < slope <= ATTENUATION_RANGE[1]:
        raise WaveformError(f"the SA top plates follow the threshold less Vin with a slope of {slope:.3f}")
    return float(slope)


def edges(waves, names, level):
    """Every crossing of level, either way, by any of the named traces, in order."""
    time = waves["time"]
    return np.sort(np.concatenate([crossings(time, waves[name], level, direction) for name in names for direction in (+1, -1)]))


def startup(waves):
    """Clock cycles after the supply ramp before the run of cycles in which every conversion passes."""
    time, vdd = waves["time"], found.supply(waves)
    ramp_done = time[np.nonzero(waves["v(vdd)"] >= 0.99 * vdd)[0][0]]
    conversions = found.find(waves, start=ramp_done)
    if len(conversions) < STARTUP_CONVERSIONS:
        raise WaveformError(f"the run holds {len(conversions)} clock cycles after the supply ramp, "
                            f"fewer than {STARTUP_CONVERSIONS}")
    passed = [not found.failed(item, STAGE_TOLERANCE) for item in conversions]
    settle = len(passed)
    while settle > 0 and passed[settle - 1]:
        settle -= 1
    return {"settle_cycles": settle, "conversions": len(conversions)}, found.table(conversions)


BENCHES = {
    "stage": (stage, STAGE_TRACES),
    "step": (step, STAGE_TRACES + HOLD_TRACES),
    "mismatch": (mismatch, STAGE_TRACES),
    "ramp": (ramp, STAGE_TRACES + RAMP_TRACES),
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
        if (folder / "run.log").exists():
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
