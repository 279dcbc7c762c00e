"""Measurement code tests"""

import numpy as np
import pytest

import stage_waves
from gangsample import measure, transfer
from gangsample.rawfile import RawFileError, read
from gangsample.waveform import WaveformError

FULL_SCALE = [-1.0, 1.0, -1.0, 1.0, -1.0, 1.0]


def run(bench, waves, tmp_path):
    """Write the waves as the bench's raw file and measure them as the sign-off run would."""
    stage_waves.write_raw(tmp_path / f"{bench}.raw", waves)
    function, traces = measure.BENCHES[bench]
    return function(read(tmp_path / f"{bench}.raw", traces))[0]


# known gain error

def test_gain_error_of_two_per_mille_reads_two_millivolts_at_full_scale(tmp_path):
    waves = stage_waves.stage(FULL_SCALE, residue=lambda vin, d: 1.002 * transfer.residue(vin, d, 1.0))
    figures = run("step", waves, tmp_path)
    print("residue error", figures["residue_error_mv"])
    assert figures["residue_error_mv"] == pytest.approx(2.0, abs=0.01)


def test_exact_stage_reads_no_error_and_no_failure(tmp_path):
    levels = [-1.0, -0.55, -0.30, 0.0, 0.2, 0.30, 0.6, 1.0]
    assert run("stage", stage_waves.stage(levels), tmp_path)["failures"] == 0
    assert run("step", stage_waves.stage(FULL_SCALE), tmp_path)["residue_error_mv"] < 1e-3


def test_gain_error_fails_the_stage_only_beyond_its_tolerance(tmp_path):
    levels = [-1.0, 1.0]
    small = stage_waves.stage(levels, residue=lambda vin, d: 1.005 * transfer.residue(vin, d, 1.0))
    large = stage_waves.stage(levels, residue=lambda vin, d: 1.02 * transfer.residue(vin, d, 1.0))
    assert run("stage", small, tmp_path)["failures"] == 0
    assert run("stage", large, tmp_path)["failures"] == 2


# known offset sign

def offset_code(offset):
    """Codes of a sub-ADC whose every threshold sits offset volts high."""
    return lambda vin: transfer.code(vin - offset, 1.0)


def test_threshold_offset_reads_its_size_plus_one_step(tmp_path):
    levels = list(np.arange(-0.5, 0.5, 0.015))
    figures = run("ramp", stage_waves.stage(levels, code=offset_code(0.06)), tmp_path)
    print("threshold error", figures["threshold_error_mv"])
    assert 60 <= figures["threshold_error_mv"] <= 60 + 2 * 15


def test_offset_sign_decides_which_code_is_wrong():
    # high thresholds give a low code just above a threshold, and never a high one
    assert transfer.code(0.13, 1.0) == 1
    assert offset_code(0.06)(0.13) == 0
    assert transfer.distance_outside(0.13, 0, 1.0) == pytest.approx(0.005)
    assert transfer.distance_outside(0.13, 1, 1.0) == 0
    assert transfer.distance_outside(-0.13, 0, 1.0) == pytest.approx(0.005)
    assert transfer.distance_outside(-0.13, -1, 1.0) == 0


def test_code_beyond_redundancy_fails_the_stage(tmp_path):
    # inputs between 1/8 and 0.2 V above a threshold fail with thresholds 0.2 V high, and the reverse
    above, below = [0.30, -0.20], [0.20, -0.30]
    for levels in (above, below):
        for offset in (0.10, -0.10):
            assert run("stage", stage_waves.stage(levels, code=offset_code(offset)), tmp_path)["failures"] == 0
    assert run("stage", stage_waves.stage(above, code=offset_code(0.20)), tmp_path)["failures"] == 2
    assert run("stage", stage_waves.stage(below, code=offset_code(0.20)), tmp_path)["failures"] == 0
    assert run("stage", stage_waves.stage(below, code=offset_code(-0.20)), tmp_path)["failures"] == 2
    assert run("stage", stage_waves.stage(above, code=offset_code(-0.20)), tmp_path)["failures"] == 0


def test_residue_sign_is_that_of_the_input(tmp_path):
    flipped = stage_waves.stage([0.30, -0.30], residue=lambda vin, d: -transfer.residue(vin, d, 1.0))
    assert run("stage", flipped, tmp_path)["failures"] == 2


# unequal results in both orders

@pytest.mark.parametrize("levels", [[0.30, 1.0], [1.0, 0.30]])
def test_worst_residue_error_in_either_order(tmp_path, levels):
    def residue(vin, d):
        return transfer.residue(vin, d, 1.0) + (0.003 if vin > 0.5 else 0.001)

    figures = run("step", stage_waves.stage(levels, residue=residue), tmp_path)
    assert figures["residue_error_mv"] == pytest.approx(3.0, abs=0.01)


@pytest.mark.parametrize("order", [[1.0, 5.0], [5.0, 1.0]])
def test_worst_in_either_order(order):
    from gangsample.conversions import worst
    assert worst(order) == 5.0


# missing or garbled input

def test_truncated_raw_file_fails(tmp_path):
    path = tmp_path / "stage.raw"
    stage_waves.write_raw(path, stage_waves.stage([0.30, -0.30]))
    data = path.read_bytes()
    path.write_bytes(data[: len(data) - 1000])
    with pytest.raises(RawFileError):
        read(path, measure.STAGE_TRACES)
    assert measure.main(["stage", "--folder", str(tmp_path)]) == 1


def test_missing_raw_file_fails(tmp_path):
    assert measure.main(["stage", "--folder", str(tmp_path)]) == 1


def test_missing_trace_fails(tmp_path):
    waves = stage_waves.stage([0.30])
    del waves["v(outn)"]
    stage_waves.write_raw(tmp_path / "stage.raw", waves)
    with pytest.raises(RawFileError):
        read(tmp_path / "stage.raw", measure.STAGE_TRACES)


def test_run_without_amplify_phase_fails(tmp_path):
    waves = stage_waves.stage(FULL_SCALE)
    waves["v(xdut.phi2)"] = np.zeros_like(waves["time"])
    with pytest.raises(WaveformError):
        run("step", waves, tmp_path)
