"""Synthetic stage waveforms"""

import dataclasses
from typing import Callable

import numpy as np

VDD = 1.8
VREF = 1.0
VCM = 0.8
PERIOD = 250e-9
FIRST_FALL = 200e-9
RESET_END = 501e-9
STEP = 0.05e-9
EDGE = 0.1e-9

# SA events after CLK falling: comparator clocks, READY falling 3 ns later, DAC bits 1 ns after that
COMPARATOR_CLOCKS = (6e-9, 12e-9, 18e-9)
READY_DELAY = 3e-9
BIT_DELAY = 1e-9
PHI2_AFTER_DONE = 0.6e-9
ATTENUATION = 0.92


def ideal_code(vin):
    """D of exact decisions."""
    thresholds = np.array([-5, -3, -1, 1, 3, 5]) / 8 * VREF
    return int(np.sum(vin > thresholds)) - 3


def sa_codes(vin):
    """DAC codes (0 to 7) at the three decisions of an exact SA search, and the final code."""
    codes, code = [], 4
    for bit in (2, 1, 0):
        codes.append(code)
        threshold = (2 * code - 7) / 8 * VREF
        if vin <= threshold:
            code -= 1 << bit
        if bit:
            code |= 1 << (bit - 1)
    return codes, code


def search_codes(final):
    """DAC codes at the three decisions of the SA search that ends in the final code."""
    high, middle = final >> 2 & 1, final >> 1 & 1
    return [4, 4 * high + 2, 4 * high + 2 * middle + 1]


@dataclasses.dataclass
class Stage:
    """A stage that converts a level each CLK period after reset, with knobs for faults."""

    inputs: list = None
    source: Callable = None
    conversions: int = None
    residue: Callable = None
    common_mode: Callable = None
    code: Callable = None
    delay: float = 0.7e-9
    hold: float = 1.5e-9
    collapse: float = None
    input_change: float = 130e-9
    mdac_delay: float = 0.0
    sa_delay: float = 0.0
    phases_stop_after: int = None
    clock_stops_after: int = None
    drift: tuple = (0.0, 0.0, 0.0)
    drift_at: dict = None
    phi2_kick: float = 0.0
    kick: float = 0.0
    late_move: float = None
    mid_rail: int = None
    supply_ramp: float = None
    tail: float = 25e-9

    def count(self):
        return self.conversions if self.conversions is not None else len(self.inputs)

    def vin(self, moment):
        """Source voltage at a time."""
        if self.source is not None:
            return float(self.source(moment))
        index = int(np.floor((moment - FIRST_FALL - 2 * PERIOD - self.input_change) / PERIOD)) + 1
        return float(self.inputs[min(max(index, 0), len(self.inputs) - 1)])

    def waves(self):
        count = self.count()
        end = FIRST_FALL + (count + 1) * PERIOD + PERIOD / 2 + self.tail
        time = np.arange(0, end, STEP)
        events = {name: [] for name in ("clk", "phi1e", "phi1", "phi2", "done", "ckc", "ready",
                                        "b2", "b1", "b0", "d2", "d1", "d0",
                                        "up1", "up2", "up3", "dn1", "dn2", "dn3")}
        residue_points, common_points, top_points = [(0.0, 0.0)], [(0.0, 0.0)], [(0.0, 0.0)]

        # clock through every period of the run
        clock_periods = int(np.ceil(end / PERIOD)) + 1
        for period in range(clock_periods):
            if self.clock_stops_after is not None and period >= self.clock_stops_after + 2:
                break
            fall = FIRST_FALL + period * PERIOD
            events["clk"] += [(fall, 0.0), (fall + PERIOD / 2, VDD)]

        # conversions after reset
        for index in range(count):
            stopped = self.phases_stop_after is not None and index >= self.phases_stop_after
            stopped = stopped or (self.clock_stops_after is not None and index >= self.clock_stops_after)
            if stopped:
                break
            fall = FIRST_FALL + (index + 2) * PERIOD
            rise = fall + PERIOD / 2
            sampled = fall + self.delay
            mdac_vin = self.vin(sampled - self.mdac_delay)
            sa_vin = self.vin(sampled - self.sa_delay)
            d = self.code(mdac_vin) if self.code else ideal_code(mdac_vin)
            residue = self.residue(mdac_vin, d) if self.residue else 4 * mdac_vin - d * VREF

            # phases
            done = fall + COMPARATOR_CLOCKS[2] + READY_DELAY + BIT_DELAY
            amplify = done + PHI2_AFTER_DONE
            amplify_end = rise + self.delay + self.hold
            track = amplify_end + 1e-9
            events["phi1e"] += [(sampled, 0.0), (track, VDD)]
            events["phi1"] += [(sampled + 1e-9, 0.0), (track, VDD)]
            events["phi2"] += [(amplify, VDD), (amplify_end, 0.0)]
            events["done"] += [(done, VDD), (track + 1e-9, 0.0)]

            # code lines while DONE is high
            bits = d & 7
            lines = {"d2": bits >> 2 & 1, "d1": bits >> 1 & 1, "d0": bits & 1,
                     "up1": d >= 1, "up2": d >= 2, "up3": d >= 3, "dn1": d <= -1, "dn2": d <= -2, "dn3": d <= -3}
            for name, high in lines.items():
                level = VDD / 2 if self.mid_rail == index and name == "d1" else VDD * bool(high)
                events[name] += [(done, level), (track + 1e-9, 0.0)]
            if self.late_move is not None:
                events["up1"] += [(done + self.late_move, VDD - events["up1"][-2][1])]

            # residue from PHI2 rising until the reset after PHI2 falls
            collapse = amplify_end if self.collapse is None else rise + self.collapse
            residue_points += [(amplify, 0.0), (amplify + 1e-9, residue), (collapse, residue), (collapse + 0.2e-9, 0.0)]
            shift = self.common_mode(mdac_vin) if self.common_mode else 0.0
            common_points += [(amplify, 0.0), (amplify + 1e-9, shift), (collapse, shift), (collapse + 0.2e-9, 0.0)]

            # SA search: top plates settle to each code's value, drifting by the given input-referred amount at its clock
            # steer the search by a given code function, so that the top plates follow its decisions
            if self.code:
                final = d + 3
                codes = search_codes(final)
            else:
                codes, final = sa_codes(sa_vin)
            drifts = (self.drift_at or {}).get(index, self.drift)
            changes = [sampled + 1e-9] + [fall + clock + READY_DELAY + BIT_DELAY for clock in COMPARATOR_CLOCKS[:2]]
            ends = changes[1:] + [done]
            for decision, (code, change, end) in enumerate(zip(codes, changes, ends)):
                clock = fall + COMPARATOR_CLOCKS[decision]
                value = ATTENUATION * ((2 * code - 7) / 8 * VREF - sa_vin)
                drift = ATTENUATION * drifts[decision]
                kick = ATTENUATION * self.kick if decision == 0 else 0.0
                top_points += [(change + EDGE / 2, value + drift), (clock - EDGE / 2, value + drift),
                               (clock + EDGE / 2, value + drift + kick), (clock + 1e-9, value),
                               (end - EDGE / 2, value)]
                events["ckc"] += [(clock, VDD), (clock + 1.5e-9, 0.0)]
                events["ready"] += [(clock + 1e-9, VDD), (clock + READY_DELAY, 0.0)]
            final_value = ATTENUATION * ((2 * final - 7) / 8 * VREF - sa_vin)
            top_points += [(done + EDGE / 2, final_value), (amplify - EDGE / 2, final_value),
                           (amplify + EDGE / 2, final_value + self.phi2_kick),
                           (track, final_value + self.phi2_kick), (track + 0.5e-9, 0.0)]
            for bit, name in ((2, "b2"), (1, "b1"), (0, "b0")):
                states = [(changes[0], VDD * (codes[0] >> bit & 1))]
                states += [(change, VDD * (code >> bit & 1)) for change, code in zip(changes[1:], codes[1:])]
                states += [(done, VDD * (final >> bit & 1)), (track + 1e-9, VDD * (bit == 2))]
                events[name] += states

        # assemble the traces
        initial = {"clk": VDD, "phi1e": VDD, "phi1": VDD, "b2": VDD}
        waves = {"time": time}
        for name, changes in events.items():
            waves[name] = logic(time, initial.get(name, 0.0), changes)
        residue = piecewise(time, residue_points)
        common = VCM + piecewise(time, common_points)
        top = piecewise(time, top_points)
        if self.source is None:
            vin = np.array([self.vin(moment) for moment in time])
        else:
            vin = np.asarray(self.source(time), dtype=float)

        supply = np.full_like(time, VDD)
        if self.supply_ramp is not None:
            supply = np.clip(time / self.supply_ramp, 0, 1) * VDD
        return {
            "time": time,
            "v(vdd)": supply,
            "v(rstn)": np.where(time > RESET_END, VDD, 0.0),
            "v(clk)": waves["clk"],
            "v(sinp)": VCM + vin / 2, "v(sinn)": VCM - vin / 2,
            "v(srefp)": np.full_like(time, VCM + VREF / 2), "v(srefn)": np.full_like(time, VCM - VREF / 2),
            "v(xdut.phi1e)": waves["phi1e"], "v(xdut.phi1)": waves["phi1"], "v(xdut.phi2)": waves["phi2"],
            "v(d2)": waves["d2"], "v(d1)": waves["d1"], "v(d0)": waves["d0"],
            "v(outp)": common + residue / 2, "v(outn)": common - residue / 2,
            "v(vcm)": np.full_like(time, VCM),
            "v(done)": waves["done"],
            "v(xdut.ckc)": waves["ckc"], "v(xdut.ready)": waves["ready"],
            "v(xdut.xsa.topp)": 0.55 + top / 2, "v(xdut.xsa.topn)": 0.55 - top / 2,
            **{f"v(xdut.{name})": waves[name] for name in ("b2", "b1", "b0", "up1", "up2", "up3", "dn1", "dn2", "dn3")},
        }


def logic(time, initial, changes):
    """A level that moves to each new value at its time, with linear edges centred there."""
    points, level = [(0.0, initial)], initial
    for moment, value in sorted(changes, key=lambda change: change[0]):
        points += [(moment - EDGE / 2, level), (moment + EDGE / 2, value)]
        level = value
    return piecewise(time, points)


def piecewise(time, points):
    """Linear interpolation through (time, value) points, in time order."""
    points = sorted(points, key=lambda point: point[0])
    return np.interp(time, [point[0] for point in points], [point[1] for point in points])


def write_raw(path, waves):
    """Write the waves as an ngspice binary raw file."""
    names = list(waves)
    header = [
        "Title: synthetic stage", "Date: none", "Plotname: Transient Analysis", "Flags: real",
        f"No. Variables: {len(names)}", f"No. Points: {len(waves['time'])}", "Variables:",
    ]
    header += [f"\t{index}\t{name}\t{'time' if name == 'time' else 'voltage'}" for index, name in enumerate(names)]
    header.append("Binary:")
    data = np.column_stack([waves[name] for name in names]).astype("<f8")
    with open(path, "wb") as handle:
        handle.write(("\n".join(header) + "\n").encode("ascii"))
        handle.write(data.tobytes())


def damage_raw(path, damage, keep=lambda size: size - 1000):
    """Cut a raw file to keep(size) bytes ("truncated"), or overwrite 1000 bytes near its end ("garbled")."""
    data = bytearray(path.read_bytes())
    if damage == "truncated":
        data = data[: keep(len(data))]
    else:
        data[-4000:-3000] = b"\xff" * 1000
    path.write_bytes(bytes(data))
