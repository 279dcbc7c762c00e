"""Measurement code tests"""

import re
from pathlib import Path

import numpy as np
import pytest

from stage_waves import COMPARATOR_CLOCKS, FIRST_FALL, PERIOD, VDD, Stage, write_raw, damage_raw
from gangsample import measure, transfer
from gangsample.rawfile import RawFileError, read
from gangsample.waveform import WaveformError

FULL_SCALE = [-1.0, 1.0, -1.0, 1.0, -1.0, 1.0]
STAGE_LEVELS = [-1.0, -0.55, -0.30, 0.02, 0.20, 0.30, 0.60, 1.0]
MISMATCH_LEVELS = [-1.0, 1.0, -0.5, 0.5, -0.25, 0.25]
SINE_FREQUENCY = 1.9e6
BENCHES = Path(__file__).resolve().parents[1] / "benches"
DECIDING_THRESHOLDS = [-0.625, -0.375, -0.125, 0.125, 0.375, 0.625]


def run(bench, stage, tmp_path):
    """Write the stage's waves as the bench's raw file and measure them as the sign-off run would."""
    write_raw(tmp_path / f"{bench}.raw", stage.waves())
    function, traces = measure.BENCHES[bench]
    figures = function(read(tmp_path / f"{bench}.raw", traces))[0]
    print(bench, {name: round(value, 4) for name, value in figures.items()})
    return figures


def with_error(errors):
    """A residue off by errors[vin] volts at each input level."""
    return lambda vin, d: 4 * vin - d + errors[round(vin, 3)]


# ideal transfer

def test_ideal_residues_typed_in():
    assert transfer.residue(0.30, 1, 1.0) == pytest.approx(0.20)
    assert transfer.residue(-0.55, -2, 1.0) == pytest.approx(-0.20)
    assert transfer.residue(1.0, 3, 1.0) == pytest.approx(1.0)
    assert transfer.code(0.30, 1.0) == 1
    assert transfer.code(-0.55, 1.0) == -2
    assert transfer.code(0.95, 1.0) == 3
    assert transfer.code(-0.95, 1.0) == -3


def test_offset_sign_decides_which_code_is_wrong():
    assert transfer.distance_outside(0.13, 0, 1.0) == pytest.approx(0.005)
    assert transfer.distance_outside(0.13, 1, 1.0) == 0
    assert transfer.distance_outside(-0.13, 0, 1.0) == pytest.approx(0.005)
    assert transfer.distance_outside(-0.13, -1, 1.0) == 0


# stage failures

def test_exact_stage_has_no_failure(tmp_path):
    figures = run("stage", Stage(STAGE_LEVELS), tmp_path)
    assert figures == {"failures": 0, "conversions": 8}


def test_stage_tolerance_is_ten_millivolts(tmp_path):
    # 7 mV passes and 13 mV fails, at two conversions of eight
    errors = {level: 0.0 for level in STAGE_LEVELS}
    errors[0.3], errors[-0.55] = 0.007, -0.007
    assert run("stage", Stage(STAGE_LEVELS, residue=with_error(errors)), tmp_path)["failures"] == 0
    errors[0.3], errors[-0.55] = 0.013, -0.013
    assert run("stage", Stage(STAGE_LEVELS, residue=with_error(errors)), tmp_path)["failures"] == 2


def offset_code(offset):
    """Codes of a sub-ADC whose every threshold sits offset volts high."""
    return lambda vin: transfer.code(vin - offset, 1.0)


def test_code_beyond_redundancy_fails_the_stage(tmp_path):
    # with thresholds 0.2 V high, 0.30 gives D = 0 and a residue of 1.2 V, outside what Vref/8 allows
    above, below = [0.30, -0.20], [0.20, -0.30]
    for levels in (above, below):
        for offset in (0.10, -0.10):
            stage = Stage(levels, code=offset_code(offset), residue=lambda vin, d: 4 * vin - d)
            assert run("stage", stage, tmp_path)["failures"] == 0
    exact = lambda vin, d: 4 * vin - d
    assert run("stage", Stage(above, code=offset_code(0.20), residue=exact), tmp_path)["failures"] == 2
    assert run("stage", Stage(below, code=offset_code(0.20), residue=exact), tmp_path)["failures"] == 0
    assert run("stage", Stage(below, code=offset_code(-0.20), residue=exact), tmp_path)["failures"] == 2
    assert run("stage", Stage(above, code=offset_code(-0.20), residue=exact), tmp_path)["failures"] == 0


def test_residue_sign_is_that_of_the_input(tmp_path):
    flipped = Stage([0.30, -0.30], residue=lambda vin, d: -(4 * vin - d))
    assert run("stage", flipped, tmp_path)["failures"] == 2


def test_phases_that_stop_after_two_cycles_fail_the_rest(tmp_path):
    figures = run("stage", Stage(STAGE_LEVELS, phases_stop_after=2), tmp_path)
    assert figures == {"failures": 6, "conversions": 8}


def test_clock_that_stops_after_two_cycles_fails_the_rest(tmp_path):
    figures = run("stage", Stage(STAGE_LEVELS, clock_stops_after=2), tmp_path)
    assert figures == {"failures": 6, "conversions": 8}


def test_d_line_between_the_rails_fails(tmp_path):
    assert run("stage", Stage(STAGE_LEVELS, mid_rail=3), tmp_path)["failures"] == 1
    with pytest.raises(WaveformError):
        run("ramp", Stage(STAGE_LEVELS, mid_rail=3), tmp_path)


# step residue error

def test_gain_error_of_two_per_mille_reads_two_millivolts_at_full_scale(tmp_path):
    stage = Stage(FULL_SCALE, residue=lambda vin, d: 1.002 * (4 * vin - d))
    figures = run("step", stage, tmp_path)
    assert figures["residue_error_mv"] == pytest.approx(2.00, abs=0.01)
    assert figures["missing_conversions"] == 0


def test_exact_step_reads_no_error(tmp_path):
    assert run("step", Stage(FULL_SCALE), tmp_path)["residue_error_mv"] < 1e-3


@pytest.mark.parametrize("levels", [[0.30, 1.0], [1.0, 0.30]])
def test_worst_residue_error_in_either_order(tmp_path, levels):
    errors = {0.3: 0.001, 1.0: 0.003}
    figures = run("step", Stage(levels, residue=with_error(errors)), tmp_path)
    assert figures["residue_error_mv"] == pytest.approx(3.0, abs=0.01)


def test_residue_that_collapses_before_the_read_instant_is_caught(tmp_path):
    # PHI2 falls 0.43 ns after CLK rises, as in the first cut at ff_cold, so the residue is gone
    # at CLK rising + d + 0.5 ns
    early = Stage(FULL_SCALE, hold=-0.27e-9)
    assert run("step", early, tmp_path)["residue_error_mv"] == pytest.approx(1000, abs=1)


def test_residue_that_collapses_after_the_read_instant_reads_no_error(tmp_path):
    # the residue holds until 0.2 ns after the read instant and is gone 0.2 ns later
    late = Stage(FULL_SCALE, hold=1.5e-9, collapse=0.7e-9 + 0.7e-9)
    assert run("step", late, tmp_path)["residue_error_mv"] < 1e-3


def test_read_instant_follows_the_stage_delay(tmp_path):
    # with d = 1.0 ns the residue lasts to CLK rising + 1.7 ns, past the read at 1.5 ns
    slow = Stage(FULL_SCALE, delay=1.0e-9, collapse=1.7e-9)
    assert run("step", slow, tmp_path)["residue_error_mv"] < 1e-3
    # with d = 0.4 ns a residue that falls from CLK rising + 0.6 ns is gone before the read at 0.9 ns
    fast = Stage(FULL_SCALE, delay=0.4e-9, collapse=0.6e-9)
    assert run("step", fast, tmp_path)["residue_error_mv"] == pytest.approx(1000, abs=1)


def test_input_is_taken_at_the_sampling_edge(tmp_path):
    # the source moves to the next level 20 ns after CLK falls, so a late sample reads the wrong input
    stage = Stage(FULL_SCALE, input_change=20e-9)
    assert run("step", stage, tmp_path)["residue_error_mv"] < 1e-3


def test_step_counts_missing_conversions(tmp_path):
    figures = run("step", Stage(FULL_SCALE, clock_stops_after=2), tmp_path)
    assert figures["missing_conversions"] == 4
    assert figures["conversions"] == 6


def test_settling_reading_is_ten_nanoseconds_early(tmp_path):
    # the residue reaches its value 1 ns after PHI2 rises, long before the early reading
    figures = run("step", Stage(FULL_SCALE), tmp_path)
    assert figures["residue_error_early_mv"] < 1e-3


@pytest.mark.parametrize("levels", [FULL_SCALE, FULL_SCALE[::-1]])
def test_output_common_mode_at_the_read_instant(tmp_path, levels):
    # 6 mV above VCM at +Vref and 2 mV below at -Vref, three conversions each
    stage = Stage(levels, common_mode=lambda vin: 0.006 if vin > 0 else -0.002)
    figures = run("step", stage, tmp_path)
    assert figures["output_cm_error_mv"] == pytest.approx(6.0, abs=0.01)
    assert figures["output_cm_mean_mv"] == pytest.approx(2.0, abs=0.01)
    assert figures["residue_error_mv"] < 1e-3


def test_output_common_mode_below_vcm_keeps_its_sign(tmp_path):
    stage = Stage(FULL_SCALE, common_mode=lambda vin: -0.004 if vin > 0 else -0.010)
    figures = run("step", stage, tmp_path)
    assert figures["output_cm_error_mv"] == pytest.approx(10.0, abs=0.01)
    assert figures["output_cm_mean_mv"] == pytest.approx(-7.0, abs=0.01)


def test_exact_step_has_its_outputs_at_vcm(tmp_path):
    figures = run("step", Stage(FULL_SCALE), tmp_path)
    assert figures["output_cm_error_mv"] < 1e-3
    assert figures["output_cm_mean_mv"] == pytest.approx(0.0, abs=1e-3)


# mismatch split

@pytest.mark.parametrize("levels", [MISMATCH_LEVELS, MISMATCH_LEVELS[::-1]])
def test_mismatch_split_typed_in(tmp_path, levels):
    # offset 5 mV, gain part 1 mV, ratio error 2.5 mV at +Vref/2 and 1 mV at the quarters
    errors = {1.0: 0.006, -1.0: 0.004, 0.5: 0.0075, -0.5: 0.005, 0.25: 0.004, -0.25: 0.006}
    figures = run("mismatch", Stage(levels, residue=with_error(errors)), tmp_path)
    assert figures["residue_error_mv"] == pytest.approx(6.0, abs=0.01)
    assert figures["offset_mv"] == pytest.approx(5.0, abs=0.01)
    assert figures["gain_part_mv"] == pytest.approx(1.0, abs=0.01)
    assert figures["ratio_error_mv"] == pytest.approx(2.5, abs=0.01)
    assert figures["missing_conversions"] == 0


def test_mismatch_offset_keeps_its_sign(tmp_path):
    errors = {1.0: -0.008, -1.0: -0.002, 0.5: -0.005, -0.5: -0.005, 0.25: -0.005, -0.25: -0.005}
    figures = run("mismatch", Stage(MISMATCH_LEVELS, residue=with_error(errors)), tmp_path)
    assert figures["offset_mv"] == pytest.approx(-5.0, abs=0.01)
    assert figures["gain_part_mv"] == pytest.approx(3.0, abs=0.01)
    assert figures["residue_error_mv"] == pytest.approx(8.0, abs=0.01)
    assert figures["ratio_error_mv"] < 1e-3


def test_mismatch_without_a_level_fails(tmp_path):
    with pytest.raises(WaveformError):
        run("mismatch", Stage(MISMATCH_LEVELS[:4]), tmp_path)


def test_mismatch_counts_missing_conversions(tmp_path):
    figures = run("mismatch", Stage(MISMATCH_LEVELS + [1.0], phases_stop_after=6), tmp_path)
    assert figures["missing_conversions"] == 1


# ramp thresholds

def ramp_stage(levels, code, following=0.5):
    """A staircase of two lead-ins and the levels, stepping once more after the last conversion."""
    stage = Stage(levels + [following], code=code, residue=lambda vin, d: 4 * vin - d, conversions=len(levels))
    stage.tail = 40e-9
    return stage


RAMP = [0.0, 0.05, 0.10, 0.14, 0.155, 0.17, 0.185, 0.20, 0.25]


def test_threshold_fifty_millivolts_high_reads_sixty(tmp_path):
    # 0.17 gets D = 0 and lies 45 mV above +Vref/8, with 15 mV steps either side
    figures = run("ramp", ramp_stage(RAMP, offset_code(0.05)), tmp_path)
    assert figures["threshold_error_mv"] == pytest.approx(60.0, abs=0.01)
    assert figures["judged_conversions"] == 7


def test_threshold_fifty_millivolts_low_reads_sixty(tmp_path):
    # mirrored: -0.17 gets D = 0 and lies 45 mV below -Vref/8
    levels = [-level for level in RAMP[::-1]]
    figures = run("ramp", ramp_stage(levels, offset_code(-0.05), following=-0.5), tmp_path)
    assert figures["threshold_error_mv"] == pytest.approx(60.0, abs=0.01)


def test_exact_ramp_reads_the_step_across_each_threshold(tmp_path):
    figures = run("ramp", ramp_stage(RAMP, offset_code(0.0)), tmp_path)
    assert figures["threshold_error_mv"] == pytest.approx(40.0, abs=0.01)
    assert figures["residue_peak_mv"] == pytest.approx(440.0, abs=0.01)


def test_threshold_error_never_under_reads_on_coarse_steps(tmp_path):
    # a threshold 130 mV high on 50 mV steps: 0.225 lies 100 mV above +Vref/8 with D = 0
    levels = [-0.025, 0.025, 0.075, 0.175, 0.225, 0.275, 0.325]
    figures = run("ramp", ramp_stage(levels, offset_code(0.13)), tmp_path)
    assert figures["threshold_error_mv"] == pytest.approx(150.0, abs=0.01)


def test_last_level_takes_its_step_from_the_following_level(tmp_path):
    # 0.17 is the last level and gets D = 0; the staircase then steps 60 mV to 0.23
    levels = RAMP[:6]
    figures = run("ramp", ramp_stage(levels, offset_code(0.05), following=0.23), tmp_path)
    assert figures["threshold_error_mv"] == pytest.approx(45.0 + 60.0, abs=0.01)


def test_ramp_without_a_following_level_fails(tmp_path):
    stage = Stage(RAMP, residue=lambda vin, d: 4 * vin - d)
    stage.tail = 40e-9
    with pytest.raises(WaveformError):
        run("ramp", stage, tmp_path)


def test_ramp_with_a_missing_conversion_fails(tmp_path):
    stage = ramp_stage(RAMP, offset_code(0.0))
    stage.phases_stop_after = 5
    with pytest.raises(WaveformError):
        run("ramp", stage, tmp_path)


# ramp deck

def ternary(expression, segment):
    """Value of a deck's chain of segment conditions for one segment."""
    if "?" not in expression:
        return float(expression)
    condition, rest = expression.split("?", 1)
    first, rest = rest.split(":", 1)
    holds = eval(condition.replace("||", " or ").replace("&&", " and "), {"segment": segment})
    return float(first) if holds else ternary(rest, segment)


def ramp_deck_segments():
    """Levels of each segment of the ramp deck: lead-ins, judged levels and the following level."""
    text = (BENCHES / "ramp.sp").read_text()
    parameters = dict(re.findall(r"(?m)^\.param (\w+)\s*=\s*\{(.*)\}\s*$", text))
    segments = []
    for segment in range(4):
        conversions = int(ternary(parameters["conversions"], segment))
        segments.append([ternary(parameters[f"p{index}"], segment) for index in range(conversions + 1)])
    return segments


def judged(levels):
    return levels[measure.RAMP_LEAD_IN:-1]


def single_threshold_code(moves):
    """Codes of a sub-ADC whose thresholds at the given nominal values (V) moved by the given amounts."""
    def code(vin):
        thresholds = [nominal + moves.get(nominal, 0.0) for nominal in DECIDING_THRESHOLDS]
        return int(np.sum(vin > np.array(thresholds))) - 3
    return code


def test_ramp_deck_levels_typed_in():
    segments = ramp_deck_segments()
    assert segments[0] == pytest.approx([-0.98, -0.965, -0.95, -0.67, -0.64, -0.61, -0.58, -0.42, -0.39, -0.36])
    assert segments[1] == pytest.approx([-0.42, -0.39, -0.36, -0.33, -0.17, -0.14, -0.11, -0.08, 0.08])
    assert segments[2] == pytest.approx([-0.11, -0.08, 0.08, 0.11, 0.14, 0.17, 0.33, 0.36, 0.39])
    assert segments[3] == pytest.approx([0.33, 0.36, 0.39, 0.42, 0.58, 0.61, 0.64, 0.67, 0.95, 0.965])


def test_ramp_deck_levels_straddle_every_deciding_threshold():
    levels = sorted(level for segment in ramp_deck_segments() for level in judged(segment))
    assert len(levels) == len(set(levels)) == 26
    assert levels[0] == pytest.approx(-0.95) and levels[-1] == pytest.approx(0.95)
    for threshold in DECIDING_THRESHOLDS:
        near = [level - threshold for level in levels if abs(level - threshold) < 0.06]
        assert near == pytest.approx([-0.045, -0.015, 0.015, 0.045])
    for threshold in transfer.THRESHOLDS:
        assert min(abs(level - threshold) for level in levels) > 0.01


def test_ramp_deck_segments_join_into_one_staircase():
    segments = ramp_deck_segments()
    assert segments[0][:2] == pytest.approx([-0.98, -0.965])
    for before, after in zip(segments, segments[1:]):
        assert after[:2] == pytest.approx(judged(before)[-2:])
        assert before[-1] == pytest.approx(judged(after)[0])
    for levels in segments:
        assert all(step > 0 for step in np.diff(levels))


def test_every_ramp_segment_crosses_a_threshold():
    for levels in ramp_deck_segments():
        codes = [transfer.code(level, 1.0) for level in levels[measure.RAMP_LEAD_IN - 1:-1]]
        assert len(set(codes)) > 1


@pytest.mark.parametrize("segment", range(4))
def test_exact_deck_segment_reads_the_thirty_millivolt_step(tmp_path, segment):
    levels = ramp_deck_segments()[segment]
    figures = run("ramp", ramp_stage(levels[:-1], offset_code(0.0), following=levels[-1]), tmp_path)
    assert figures["threshold_error_mv"] == pytest.approx(30.0, abs=0.01)
    assert figures["residue_peak_mv"] == pytest.approx(800.0 if segment in (0, 3) else 440.0, abs=0.01)
    assert figures["judged_conversions"] == len(levels) - 3


@pytest.mark.parametrize("segment, move", [(2, 0.020), (2, -0.020), (1, 0.020), (0, -0.025)])
def test_threshold_between_the_fine_levels_reads_the_level_beyond_it(tmp_path, segment, move):
    # the level 15 mV from the threshold gets the other code, so 15 mV and a 30 mV step
    levels = ramp_deck_segments()[segment]
    nominal = {0: -0.625, 1: -0.125, 2: 0.125}[segment]
    stage = ramp_stage(levels[:-1], single_threshold_code({nominal: move}), following=levels[-1])
    assert run("ramp", stage, tmp_path)["threshold_error_mv"] == pytest.approx(45.0, abs=0.01)


def test_threshold_beyond_the_fine_levels_reads_the_coarse_step(tmp_path):
    # +Vref/8 at 0.175: 0.17 gets D = 0, 45 mV above the threshold, and steps 160 mV to 0.33
    levels = ramp_deck_segments()[2]
    stage = ramp_stage(levels[:-1], single_threshold_code({0.125: 0.050}), following=levels[-1])
    assert run("ramp", stage, tmp_path)["threshold_error_mv"] == pytest.approx(205.0, abs=0.01)


@pytest.mark.parametrize("segment", range(4))
def test_planted_threshold_fault_fails_every_segment(tmp_path, segment):
    # +-5Vref/8 133 mV and +-Vref/8 92 mV nearer zero, +-3Vref/8 60 mV further out, as the fault's ramps place them
    moves = {-0.625: 0.133, 0.625: -0.133, -0.125: 0.092, 0.125: -0.092, -0.375: -0.060, 0.375: 0.060}
    levels = ramp_deck_segments()[segment]
    stage = ramp_stage(levels[:-1], single_threshold_code(moves), following=levels[-1])
    figures = run("ramp", stage, tmp_path)
    assert figures["threshold_error_mv"] == pytest.approx(205.0, abs=0.01)
    assert figures["threshold_error_mv"] > 125


@pytest.mark.parametrize("damage", ["truncated", "garbled"])
def test_damaged_ramp_raw_file_fails(tmp_path, damage):
    levels = ramp_deck_segments()[1]
    write_raw(tmp_path / "ramp.raw", ramp_stage(levels[:-1], offset_code(0.0), following=levels[-1]).waves())
    damage_raw(tmp_path / "ramp.raw", damage, keep=lambda size: size // 2)
    assert measure.main(["ramp", "--folder", str(tmp_path)]) == 1


# ramp decisions

def deck_stage(segment, **knobs):
    """The exact stage on one segment of the ramp deck."""
    levels = ramp_deck_segments()[segment]
    stage = ramp_stage(levels[:-1], offset_code(0.0), following=levels[-1])
    for name, value in knobs.items():
        setattr(stage, name, value)
    return stage


def decision_rows(lines):
    """Decision errors in mV of each line of the decision table, by conversion number."""
    start = next(index for index, line in enumerate(lines) if "decision errors" in line)
    rows = {}
    for line in lines[start + 1:]:
        fields = line.split()
        rows[int(fields[0])] = [float(field) for field in fields[-3:]]
    return rows


def test_decision_thresholds_follow_the_search():
    assert measure.decision_thresholds(-3, 1.0) == pytest.approx([0.125, -0.375, -0.625])
    assert measure.decision_thresholds(0, 1.0) == pytest.approx([0.125, -0.375, -0.125])
    assert measure.decision_thresholds(1, 1.0) == pytest.approx([0.125, 0.625, 0.375])
    assert measure.decision_thresholds(3, 1.0) == pytest.approx([0.125, 0.625, 0.875])
    with pytest.raises(WaveformError):
        measure.decision_thresholds(-4, 1.0)


@pytest.mark.parametrize("segment", range(4))
def test_exact_deck_segment_reads_no_decision_error(tmp_path, segment):
    figures = run("ramp", deck_stage(segment), tmp_path)
    assert figures["decision_error_mv"] < 1e-3
    assert figures["sa_attenuation"] == pytest.approx(0.92, abs=1e-4)
    assert figures["decisions"] == 3 * figures["judged_conversions"]


@pytest.mark.parametrize("sign", [+1, -1])
def test_top_plates_twelve_millivolts_off_at_the_input_read_twelve(tmp_path, sign):
    # top plates moved toward the threshold less Vin show the input that much lower
    figures = run("ramp", deck_stage(2, drift=(sign * 0.012,) * 3), tmp_path)
    assert figures["decision_error_mv"] == pytest.approx(12.0, abs=0.01)
    assert figures["decision_error_mean_mv"] == pytest.approx(-sign * 12.0, abs=0.01)
    assert figures["threshold_error_mv"] == pytest.approx(30.0, abs=0.01)


@pytest.mark.parametrize("errors", [(0.008, 0.020), (0.020, 0.008)])
def test_worst_decision_error_in_either_order(tmp_path, errors):
    # 110 mV at its first decision and 360 mV at its third see the input high
    # Both lie 15 mV below their thresholds, near the mean drive, so the errors barely tilt the attenuation fit.
    stage = deck_stage(2, drift_at={3: (-errors[0], 0.0, 0.0), 7: (0.0, 0.0, -errors[1])})
    write_raw(tmp_path / "ramp.raw", stage.waves())
    function, traces = measure.BENCHES["ramp"]
    figures, lines = function(read(tmp_path / "ramp.raw", traces))
    print("\n".join(lines))
    assert figures["decision_error_mv"] == pytest.approx(20.0, abs=0.1)
    rows = decision_rows(lines)
    assert rows[3][0] == pytest.approx(1e3 * errors[0], abs=0.1)
    assert rows[7][2] == pytest.approx(1e3 * errors[1], abs=0.1)
    others = [error for number, row in rows.items() for decision, error in enumerate(row)
              if (number, decision) not in ((3, 0), (7, 2))]
    assert max(np.abs(others)) < 0.1


def clock_pulse(waves, start, width=1.5e-9):
    """Add a comparator clock pulse to the waves."""
    time = waves["time"]
    waves["v(xdut.ckc)"] = np.where((time >= start) & (time < start + width), VDD, waves["v(xdut.ckc)"])


@pytest.mark.parametrize("fault", ["first missing", "third missing", "fourth clock", "no start"])
def test_conversion_without_three_whole_comparator_clocks_fails(tmp_path, fault):
    waves = deck_stage(1).waves()
    time, clock = waves["time"], waves["v(xdut.ckc)"]

    # damage the clocks of conversion 4, two periods after the reset
    fall = FIRST_FALL + (4 + 2) * PERIOD
    if fault == "first missing":
        clock[(time > fall + COMPARATOR_CLOCKS[0] - 1e-9) & (time < fall + COMPARATOR_CLOCKS[0] + 2e-9)] = 0.0
    elif fault == "third missing":
        clock[(time > fall + COMPARATOR_CLOCKS[2] - 1e-9) & (time < fall + COMPARATOR_CLOCKS[2] + 2e-9)] = 0.0
    elif fault == "fourth clock":
        clock_pulse(waves, fall + COMPARATOR_CLOCKS[2] + 3e-9)
    else:
        # the clock stays at 30 % of the supply between the first and second decision
        between = (time > fall + COMPARATOR_CLOCKS[0]) & (time < fall + COMPARATOR_CLOCKS[1])
        clock[between] = np.maximum(clock[between], 0.3 * VDD)
    write_raw(tmp_path / "ramp.raw", waves)
    function, traces = measure.BENCHES["ramp"]
    with pytest.raises(WaveformError, match="comparator clock"):
        function(read(tmp_path / "ramp.raw", traces))
    assert measure.main(["ramp", "--folder", str(tmp_path)]) == 1


@pytest.mark.parametrize("trace", measure.RAMP_TRACES)
def test_ramp_without_a_comparator_trace_fails(tmp_path, trace):
    waves = deck_stage(1).waves()
    del waves[trace]
    write_raw(tmp_path / "ramp.raw", waves)
    with pytest.raises(RawFileError):
        read(tmp_path / "ramp.raw", measure.BENCHES["ramp"][1])
    assert measure.main(["ramp", "--folder", str(tmp_path)]) == 1


def test_ramp_deck_saves_and_writes_every_measured_trace():
    text = (BENCHES / "ramp.sp").read_text()
    saved = re.search(r"(?m)^\.save (.*)$", text)[1].split()
    written = re.search(r"(?m)^write ramp\.raw (.*)$", text)[1].split()
    for trace in measure.BENCHES["ramp"][1]:
        assert trace in saved and trace in written


# aperture

def sine(time):
    return np.sin(2 * np.pi * SINE_FREQUENCY * np.asarray(time))


def test_one_nanosecond_of_sa_skew_reads_eleven_point_nine_millivolts(tmp_path):
    stage = Stage(source=sine, conversions=16, sa_delay=2.1e-9, mdac_delay=1.1e-9)
    figures = run("aperture", stage, tmp_path)
    assert figures["difference_mv"] == pytest.approx(11.9, abs=0.1)
    assert figures["sa_delay_ns"] == pytest.approx(2.1, abs=0.01)
    assert figures["mdac_delay_ns"] == pytest.approx(1.1, abs=0.01)
    assert figures["aperture_delay_ns"] == pytest.approx(1.6, abs=0.01)
    assert figures["branch_delay_difference_ns"] == pytest.approx(1.0, abs=0.01)
    assert figures["sa_gain"] == pytest.approx(-0.92, abs=0.001)
    assert figures["mdac_gain"] == pytest.approx(4.0, abs=0.001)


def test_mdac_skew_reads_the_opposite_difference(tmp_path):
    stage = Stage(source=sine, conversions=16, sa_delay=0.6e-9, mdac_delay=1.6e-9)
    figures = run("aperture", stage, tmp_path)
    assert figures["difference_mv"] == pytest.approx(11.9, abs=0.1)
    assert figures["branch_delay_difference_ns"] == pytest.approx(-1.0, abs=0.01)
    assert figures["aperture_delay_ns"] == pytest.approx(1.1, abs=0.01)


def test_common_delay_costs_no_difference(tmp_path):
    stage = Stage(source=sine, conversions=16, sa_delay=1.1e-9, mdac_delay=1.1e-9)
    figures = run("aperture", stage, tmp_path)
    assert figures["difference_mv"] < 0.05
    assert figures["aperture_delay_ns"] == pytest.approx(1.1, abs=0.01)


def test_static_offset_of_one_branch_is_included(tmp_path):
    # 8 mV more residue at every code is 2 mV at the input
    stage = Stage(source=sine, conversions=16, sa_delay=1.1e-9, mdac_delay=1.1e-9,
                  residue=lambda vin, d: 4 * vin - d + 0.008)
    assert run("aperture", stage, tmp_path)["difference_mv"] == pytest.approx(2.0, abs=0.05)


def test_kickback_during_the_clock_edge_is_left_out(tmp_path):
    # 20 mV of kickback at the input builds up over the first clock's 0.1 ns edge, so the top
    # plates carry 1 mV of it where the clock leaves 5 % of the supply and 10 mV at its 50 % point
    stage = Stage(source=sine, conversions=16, sa_delay=1.1e-9, mdac_delay=1.1e-9, kick=0.020)
    assert run("aperture", stage, tmp_path)["difference_mv"] == pytest.approx(1.0, abs=0.1)


def test_a_comparator_clock_that_never_leaves_half_the_supply_fails(tmp_path):
    waves = Stage(source=sine, conversions=16, sa_delay=1.1e-9, mdac_delay=1.1e-9).waves()
    clock = waves["v(xdut.ckc)"]
    waves["v(xdut.ckc)"] = np.where(clock > clock.max() / 2, clock.max(), clock.max() / 2)
    write_raw(tmp_path / "aperture.raw", waves)
    function, traces = measure.BENCHES["aperture"]
    with pytest.raises(WaveformError):
        function(read(tmp_path / "aperture.raw", traces))


# conversion time and unsettled decisions

CONVERSION_LEVELS = [0.95, 0.30, -0.30, 0.45, 0.374, -0.626, -0.95, 0.62]


def test_conversion_time_is_clk_falling_to_done(tmp_path):
    figures = run("conversion", Stage(CONVERSION_LEVELS), tmp_path)
    assert figures["time_ns"] == pytest.approx(22.0, abs=0.01)
    assert figures["unsettled_decisions"] == 0
    assert figures["late_code_moves"] == 0
    assert figures["sa_attenuation"] == pytest.approx(0.92, abs=0.001)


def test_code_settling_after_done_lengthens_the_time(tmp_path):
    figures = run("conversion", Stage(CONVERSION_LEVELS, late_move=0.6e-9), tmp_path)
    assert figures["time_ns"] == pytest.approx(22.6, abs=0.01)
    assert figures["late_code_moves"] == 0


def test_code_move_while_done_is_high_is_counted(tmp_path):
    figures = run("conversion", Stage(CONVERSION_LEVELS, late_move=40e-9), tmp_path)
    assert figures["late_code_moves"] == 8
    assert figures["time_ns"] == pytest.approx(22.0, abs=0.01)


@pytest.mark.parametrize("decision", [0, 1, 2])
def test_drift_above_a_sixty_fourth_of_vref_at_the_input_is_unsettled(tmp_path, decision):
    # 16.5 mV at the input is 15.2 mV on the top plates, under Vref/64 there but not at the input
    drift = [0.0, 0.0, 0.0]
    drift[decision] = 0.0165
    figures = run("conversion", Stage(CONVERSION_LEVELS, drift=tuple(drift)), tmp_path)
    assert figures["unsettled_decisions"] == 8


@pytest.mark.parametrize("sign", [+1, -1])
def test_drift_below_a_sixty_fourth_of_vref_at_the_input_is_settled(tmp_path, sign):
    figures = run("conversion", Stage(CONVERSION_LEVELS, drift=(sign * 0.014, sign * 0.014, sign * 0.014)), tmp_path)
    assert figures["unsettled_decisions"] == 0


def test_kickback_during_the_clock_edge_is_not_unsettled(tmp_path):
    # 40 mV of kickback at the input builds up over the first clock's edge: 20 mV at its
    # 50 % point, over Vref/64, and 2 mV where the clock leaves 5 % of the supply
    figures = run("conversion", Stage(CONVERSION_LEVELS, kick=0.040), tmp_path)
    assert figures["unsettled_decisions"] == 0
    assert figures["sa_attenuation"] == pytest.approx(0.92, abs=0.003)


def test_third_decision_is_judged_before_phi2_rises(tmp_path):
    # PHI2 moves the top plates by 20 mV after the third decision, which is not a settling error
    figures = run("conversion", Stage(CONVERSION_LEVELS, phi2_kick=0.020), tmp_path)
    assert figures["unsettled_decisions"] == 0


def test_conversion_with_a_missing_conversion_fails(tmp_path):
    with pytest.raises(WaveformError):
        run("conversion", Stage(CONVERSION_LEVELS, phases_stop_after=4), tmp_path)


# start-up

STARTUP_LEVELS = [0.30, -0.30, 0.95, -0.95] * 4


def startup_residue(wrong):
    """A residue 50 mV off at the listed input indices."""
    counter = {"index": -1}

    def residue(vin, d):
        counter["index"] += 1
        return 4 * vin - d + (0.05 if counter["index"] in wrong else 0.0)
    return residue


def startup_deck():
    """Levels of the start-up deck and the CLK falls of its run after the supply ramp."""
    text = (BENCHES / "startup.sp").read_text()
    levels = [float(value) for _, value in sorted(re.findall(r"\bl(\d+)=(\S+)", text), key=lambda item: int(item[0]))]
    stop = float(re.search(r"(?m)^\.tran 1n ([\d.]+)u ", text)[1]) * 1e-6
    falls = [fall for fall in np.arange(200e-9, stop, 250e-9) if 1e-6 < fall and fall + 127e-9 <= stop]
    return levels, falls


def test_startup_deck_converts_each_level_again_after_the_eighth_cycle():
    levels, falls = startup_deck()
    assert levels == [0.30, -0.30, 0.95, -0.95] * 3
    assert len(falls) == measure.STARTUP_CONVERSIONS == 12
    assert falls[0] == pytest.approx(1.2e-6)
    assert sorted(levels[8:]) == sorted(set(levels))


def test_startup_counts_cycles_from_the_end_of_the_supply_ramp(tmp_path):
    # the ramp ends at 990 ns, so the first cycle after it is the conversion at 1200 ns (index 2)
    stage = Stage(STARTUP_LEVELS, supply_ramp=1e-6, residue=startup_residue({2, 3, 4}))
    figures = run("startup", stage, tmp_path)
    assert figures["settle_cycles"] == 3
    assert figures["conversions"] == 14


def test_startup_counts_a_missing_conversion_as_wrong(tmp_path):
    stage = Stage(STARTUP_LEVELS, supply_ramp=1e-6, phases_stop_after=15)
    assert run("startup", stage, tmp_path)["settle_cycles"] == 14


def test_startup_that_is_right_at_once_reads_zero(tmp_path):
    stage = Stage(STARTUP_LEVELS, supply_ramp=1e-6, residue=startup_residue({0, 1}))
    assert run("startup", stage, tmp_path)["settle_cycles"] == 0


def deck_startup_stage(**changes):
    """The start-up deck's twelve levels after two conversions in the supply ramp, which hold the first level."""
    levels, _ = startup_deck()
    return Stage(levels[:1] * 2 + levels, supply_ramp=1e-6, **changes)


def test_startup_deck_sees_nine_wrong_cycles(tmp_path):
    figures = run("startup", deck_startup_stage(residue=startup_residue(set(range(2, 11)))), tmp_path)
    assert figures["settle_cycles"] == 9
    assert figures["conversions"] == 12


def test_startup_deck_reads_eight_with_four_right_cycles_after(tmp_path):
    figures = run("startup", deck_startup_stage(residue=startup_residue(set(range(2, 10)))), tmp_path)
    assert figures["settle_cycles"] == 8


@pytest.mark.parametrize("level", range(4))
def test_startup_deck_sees_a_level_that_is_always_wrong(tmp_path, level):
    # every conversion of one level is 50 mV off, so the last of them ends the count
    wrong = {index + 2 for index in range(12) if index % 4 == level}
    figures = run("startup", deck_startup_stage(residue=startup_residue(wrong)), tmp_path)
    assert figures["settle_cycles"] == 9 + level


def test_startup_run_with_too_few_cycles_fails(tmp_path):
    stage = Stage(STARTUP_LEVELS[:12], supply_ramp=1e-6)
    with pytest.raises(WaveformError):
        run("startup", stage, tmp_path)


@pytest.mark.parametrize("damage", ["truncated", "garbled"])
def test_damaged_startup_raw_file_fails(tmp_path, damage):
    write_raw(tmp_path / "startup.raw", deck_startup_stage().waves())
    damage_raw(tmp_path / "startup.raw", damage)
    assert measure.main(["startup", "--folder", str(tmp_path)]) == 1


# worst of unequal values

@pytest.mark.parametrize("order", [[1.0, 5.0], [5.0, 1.0]])
def test_worst_in_either_order(order):
    from gangsample.conversions import worst
    assert worst(order) == 5.0


# missing or garbled input

def test_truncated_raw_file_fails(tmp_path):
    path = tmp_path / "stage.raw"
    write_raw(path, Stage([0.30, -0.30]).waves())
    data = path.read_bytes()
    path.write_bytes(data[: len(data) - 1000])
    with pytest.raises(RawFileError):
        read(path, measure.STAGE_TRACES)
    assert measure.main(["stage", "--folder", str(tmp_path)]) == 1


def test_missing_raw_file_fails(tmp_path):
    assert measure.main(["stage", "--folder", str(tmp_path)]) == 1


def test_missing_trace_fails(tmp_path):
    waves = Stage([0.30]).waves()
    del waves["v(clk)"]
    write_raw(tmp_path / "stage.raw", waves)
    with pytest.raises(RawFileError):
        read(tmp_path / "stage.raw", measure.STAGE_TRACES)


def test_run_without_amplify_phase_fails(tmp_path):
    stage = Stage(FULL_SCALE)
    waves = stage.waves()
    waves["v(xdut.phi2)"] = np.zeros_like(waves["time"])
    write_raw(tmp_path / "step.raw", waves)
    assert measure.main(["step", "--folder", str(tmp_path)]) == 1


def test_cpu_seconds_per_conversion_from_the_run_log(tmp_path):
    write_raw(tmp_path / "stage.raw", Stage(STAGE_LEVELS).waves())
    (tmp_path / "run.log").write_text("Total elapsed time (seconds) = 130.0\nTotal analysis time (seconds) = 120.0\n")
    assert measure.main(["stage", "--folder", str(tmp_path)]) == 0
    assert measure.cpu_seconds(tmp_path / "run.log") == 120.0
