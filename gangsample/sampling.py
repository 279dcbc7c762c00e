"""Sampled delay of the input network and the sine it predicts"""

import argparse
import dataclasses
import math
import os
import re
import sys
from pathlib import Path

import numpy as np
from scipy.interpolate import CubicSpline

from . import spectrum

# the transistor sine: 31 cycles in 64 conversions at 4 MS/s, 0.95 Vref
SAMPLE_RATE = 4e6
SINE_CONVERSIONS = 64
SINE_CYCLES = 31
SINE_AMPLITUDE = 0.95
# the prediction's own record, long enough that its figures no longer move with the phase
PREDICTION_SAMPLES = 4096
SUPPLY_ENDS = (1.62, 1.98)
# levels of the sweep must reach the sine's peaks with one step to spare
LEVEL_REACH = 1.0

SWEEP_LINE = re.compile(r"^sweep supply (\S+) level (\S+) delay_ns (\S+) gain (\S+) inp_pf (\S+) inn_pf (\S+)\s*$")


class SweepError(Exception):
    """A sweep that can't give a delay curve."""


@dataclasses.dataclass
class DelayCurve:
    """Sampled delay against the differential input level at one supply, in volts and seconds."""
    supply: float
    levels: np.ndarray
    delays: np.ndarray
    pin_capacitance: np.ndarray

    def __post_init__(self):
        self.levels = np.asarray(self.levels, dtype=float)
        self.delays = np.asarray(self.delays, dtype=float)
        self.pin_capacitance = np.asarray(self.pin_capacitance, dtype=float)
        if len(self.levels) < 5:
            raise SweepError(f"{len(self.levels)} levels at {self.supply} V are too few for a curve")
        steps = np.diff(self.levels)
        if np.any(steps <= 0) or np.ptp(steps) > 1e-3 * np.mean(steps):
            raise SweepError(f"the levels at {self.supply} V are not an even grid, so a level is missing or repeated")
        if not (np.all(np.isfinite(self.delays)) and np.all(np.isfinite(self.pin_capacitance))):
            raise SweepError(f"the curve at {self.supply} V holds non-finite values")
        if self.levels[0] > -LEVEL_REACH or self.levels[-1] < LEVEL_REACH:
            raise SweepError(f"the levels at {self.supply} V span {self.levels[0]:g} to {self.levels[-1]:g} V, "
                             f"short of +-{LEVEL_REACH:g} V")
        if np.any(self.delays <= 0) or np.any(self.delays > 50e-9):
            raise SweepError(f"the delays at {self.supply} V lie outside 0 to 50 ns")

    def delay(self, level):
        """Delay at the given differential levels, interpolated."""
        return CubicSpline(self.levels, self.delays)(level)

    @property
    def spread(self):
        """Largest less smallest delay over the sine's range."""
        inside = np.abs(self.levels) <= SINE_AMPLITUDE + 1e-9
        return float(np.ptp(self.delays[inside]))


def parse(text):
    """Delay curves of a sweep file, by supply, from its 'sweep supply ...' lines; '*' lines are comments."""
    rows = {}
    for line in text.splitlines():
        if not line.strip() or line.startswith("*"):
            continue
        match = SWEEP_LINE.match(line)
        if not match:
            raise SweepError(f"unreadable sweep line: {line.strip()}")
        try:
            supply, level, delay_ns, _, inp_pf, inn_pf = (float(value) for value in match.groups())
        except ValueError:
            raise SweepError(f"unreadable sweep line: {line.strip()}") from None
        rows.setdefault(supply, []).append((level, 1e-9 * delay_ns, 0.5e-12 * (inp_pf + inn_pf)))
    if not rows:
        raise SweepError("the file holds no sweep line")
    curves = {}
    for supply, points in rows.items():
        points = np.array(sorted(points))
        curves[supply] = DelayCurve(supply, points[:, 0], points[:, 1], points[:, 2])
    return curves


def delayed_sine(curve, amplitude, frequency, times):
    """A sine sampled at the given instants, each sample held from its own level's delay earlier."""
    level = amplitude * np.sin(2 * np.pi * frequency * times)
    return amplitude * np.sin(2 * np.pi * frequency * (times - curve.delay(level)))


def predict(curve, samples=PREDICTION_SAMPLES, amplitude=SINE_AMPLITUDE):
    """SNDR, HD2 and HD3 of the transistor bench's sine held through this delay curve."""
    cycles = spectrum.coherent_cycles(samples, SAMPLE_RATE, SINE_CYCLES * SAMPLE_RATE / SINE_CONVERSIONS)
    frequency = cycles * SAMPLE_RATE / samples
    record = delayed_sine(curve, amplitude, frequency, np.arange(samples) / SAMPLE_RATE)
    return spectrum.sine_figures(record, cycles)


def figures(curves, corner_supply):
    """Printed figures of the sweep: each supply's prediction and the worst of them."""
    missing = [supply for supply in SUPPLY_ENDS + (corner_supply,) if not any(math.isclose(supply, known) for known in curves)]
    if missing:
        raise SweepError(f"the file holds no sweep at {', '.join(f'{supply:g} V' for supply in missing)}")
    result = {}
    for supply, curve in sorted(curves.items()):
        name = f"{round(1000 * supply)}mv"
        predicted = predict(curve)
        result[f"predicted_sndr_{name}_db"] = predicted["sndr_db"]
        result[f"predicted_hd2_{name}_dbc"] = predicted["hd2_dbc"]
        result[f"predicted_hd3_{name}_dbc"] = predicted["hd3_dbc"]
        result[f"delay_spread_{name}_ns"] = 1e9 * curve.spread
        result[f"pin_capacitance_spread_{name}_pf"] = 1e12 * float(np.ptp(curve.pin_capacitance))
    corner = next(curve for supply, curve in curves.items() if math.isclose(supply, corner_supply))
    result["predicted_sndr_db"] = min(value for key, value in result.items() if key.startswith("predicted_sndr_"))
    result["mean_delay_ns"] = 1e9 * float(np.mean(corner.delays[np.abs(corner.levels) <= SINE_AMPLITUDE + 1e-9]))
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description="Predict the sine's SNDR from the delay curves of a sweep.")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "."), help="run folder holding sweep.txt")
    parser.add_argument("--supply", type=float, default=float(os.environ.get("SIGNOFF_VDD", "nan")),
                        help="the corner's own supply, in volts")
    arguments = parser.parse_args(argv)
    path = Path(arguments.folder) / "sweep.txt"
    print(f"predicting the sine from {path}", file=sys.stderr)
    try:
        if not math.isfinite(arguments.supply):
            raise SweepError("no corner supply given (SIGNOFF_VDD or --supply)")
        if not path.exists():
            raise SweepError(f"{path} is missing")
        result = figures(parse(path.read_text(errors="replace")), arguments.supply)
    except (SweepError, spectrum.SpectrumError) as error:
        print(f"Error: sweep: {error}")
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
