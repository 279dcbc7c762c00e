"""Synthetic block runs of the stage model"""

import numpy as np

from stage_waves import piecewise

VDD = 1.8
VCM = 0.8
PERIOD = 250e-9
FIRST_FALL = 200e-9
STEP = 0.02e-9
EDGE = 0.1e-9
LEVEL = 0.2
SLOPE = 11.94e6
# phases after CLK falling: PHI1E, PHI2 rising; PHI2 falls this long after CLK rises
SAMPLING_DELAY = 0.7e-9
AMPLIFY_START = 41e-9
HOLD = 2e-9


def source(time):
    """0 V, +0.2 V and -0.2 V held, then a ramp through zero at the fourth CLK fall."""
    middle = FIRST_FALL + 3 * PERIOD
    points = [(0.0, 0.0), (FIRST_FALL + PERIOD - 20e-9, 0.0), (FIRST_FALL + PERIOD - 19e-9, LEVEL),
              (FIRST_FALL + 2 * PERIOD - 20e-9, LEVEL), (FIRST_FALL + 2 * PERIOD - 19e-9, -LEVEL),
              (middle - LEVEL / SLOPE, -LEVEL), (middle + LEVEL / SLOPE, LEVEL), (middle + 200e-9, LEVEL)]
    return piecewise(np.asarray(time), points)


def clock(time, idle, change, back, count):
    """A level at idle (0 or 1) that takes the other level from change to back after each CLK fall, for count cycles."""
    points = [(0.0, idle)]
    for cycle in range(count):
        fall = FIRST_FALL + cycle * PERIOD
        points += [(fall + change - EDGE / 2, idle), (fall + change + EDGE / 2, 1 - idle),
                   (fall + back - EDGE / 2, 1 - idle), (fall + back + EDGE / 2, idle)]
    return VDD * piecewise(time, points)


def timing_waves(sa_delay=1.4e-9, mdac_delay=1.2e-9, attenuation=0.9, residue_offset=0.5e-3, gain=4.0):
    """Waves of the timing deck for branches with these delays, SA attenuation and residue offset."""
    time = np.arange(0, FIRST_FALL + 3 * PERIOD + PERIOD / 2 + 8e-9, STEP)
    count = 4
    top_points, residue_points = [(0.0, 0.0)], [(0.0, 0.0)]
    for cycle in range(count):
        fall = FIRST_FALL + cycle * PERIOD
        edge = fall + SAMPLING_DELAY
        top = attenuation * (1 / 8 - float(source(edge - sa_delay)))
        residue = gain * float(source(edge - mdac_delay)) + residue_offset
        top_points += [(edge + 1e-9, 0.0), (edge + 2e-9, top), (fall + PERIOD / 2, top), (fall + PERIOD / 2 + 1e-9, 0.0)]
        residue_points += [(fall + AMPLIFY_START, 0.0), (fall + AMPLIFY_START + 5e-9, residue),
                           (fall + PERIOD / 2 + SAMPLING_DELAY + HOLD, residue),
                           (fall + PERIOD / 2 + SAMPLING_DELAY + HOLD + 0.2e-9, 0.0)]
    vin = source(time)
    top = piecewise(time, top_points)
    residue = piecewise(time, residue_points)
    return {
        "time": time,
        "v(vdd)": np.full_like(time, VDD),
        "v(clk)": clock(time, 1.0, 0.0, PERIOD / 2, count + 1),
        "v(sinp)": VCM + vin / 2, "v(sinn)": VCM - vin / 2,
        "v(phi1e)": clock(time, 1.0, SAMPLING_DELAY, PERIOD / 2 + SAMPLING_DELAY + HOLD + 1e-9, count + 1),
        "v(phi2)": clock(time, 0.0, AMPLIFY_START, PERIOD / 2 + SAMPLING_DELAY + HOLD, count + 1),
        "v(outp)": VCM + residue / 2, "v(outn)": VCM - residue / 2,
        "v(xsa.topp)": 0.55 + top / 2, "v(xsa.topn)": 0.55 - top / 2,
    }


def sweep_file(supply, delay, levels=None):
    """Text of the sweep deck's sweep.txt for a delay curve delay(level) in seconds."""
    levels = np.linspace(-1, 1, 41) if levels is None else levels
    lines = ["* sampled delay of the input network at the corner's supply"]
    for level in levels:
        lines.append(f"sweep supply {supply:g} level {level:g} delay_ns {1e9 * delay(level):.6g} gain 1.00427"
                     f" inp_pf 7.48 inn_pf 7.93")
    return "\n".join(lines) + "\n"


def sine_source_waves(amplitude, frequency, phase, duration=20e-6, step=1e-9):
    """Source legs of a sine run about the common mode, differential amplitude in volts."""
    time = np.arange(0, duration, step)
    difference = amplitude * np.sin(2 * np.pi * frequency * time + phase)
    return {"time": time, "v(sinp)": VCM + difference / 2, "v(sinn)": VCM - difference / 2}
