"""Stage model and its measurement tests"""

import numpy as np
import pytest

from model_waves import sine_source_waves, sweep_file, timing_waves
from stage_waves import Stage, write_raw, damage_raw
from gangsample import blockruns, linearity, model, modelbench, sampling, spectrum, transfer
from gangsample.blocks import BackEnd, Mdac, SaAdc, Sampler, correct, two_pole_settling
from gangsample.conversions import Conversion
from gangsample.rawfile import RawFileError
from gangsample.waveform import WaveformError

CYCLES = 1945
SAMPLES = 4096
# the transistor sine: 31 cycles in 64 conversions at 4 MS/s, 0.95 V
SINE_OMEGA = 2 * np.pi * 1.9375e6
SINE_TIMES = 0.7e-6 + 0.6e-9 + np.arange(64) / 4e6
SWEEP_LEVELS = np.linspace(-1, 1, 41)


def ideal_parameters(**changes):
    """A stage of equal units, no parasitics, no offsets and a loop that settles completely."""
    values = dict(vref=1.0, temperature=300.0, mdac_units=np.full((2, 4), 500e-15), mdac_areas=np.full((2, 4), 220.5),
                  sa_units=np.full((2, 8), 50e-15), sa_areas=np.full((2, 8), 23.5), summing_parasitic=0.0,
                  sa_attenuation=1.0, ota_dc_gain=1e12, crossover=1e9, phase_margin=90.0, amplify_time=100e-9,
                  aperture_delay=1.3e-9, branch_difference=0.0, residue_offset=0.0, comparator_offset_sigma=0.0,
                  ota_offset_sigma=0.0, comparator_noise=0.0)
    values.update(changes)
    return model.Parameters(**values)


def sine_codes(amplitude_lsb, bits=10):
    """Codes of an ideal quantizer for a coherent sine of the given amplitude in LSB."""
    phase = 2 * np.pi * CYCLES * np.arange(SAMPLES) / SAMPLES
    half = 1 << (bits - 1)
    return np.clip(np.floor(amplitude_lsb * np.sin(phase + 0.1) + half), 0, 2 * half - 1)


def ramp_codes(convert, points_per_lsb=32):
    """Codes of a ramp over +-1.02 Vref through a converter of input volts, with the ramp's start and step in LSB."""
    step = 2 / 1024 / points_per_lsb
    inputs = np.arange(-1.02, 1.02, step)
    return convert(inputs), (inputs[0] + 1) * 512, step * 512


def stage_with_residue(gain):
    """Exact decisions, a residue of gain times the ideal one, ideal back end and correction."""
    def convert(vin):
        d = np.array([transfer.code(value, 1.0) for value in vin])
        return correct(d, BackEnd().convert(gain * (4 * vin - d), 1.0))
    return convert


# ENOB

def test_ideal_ten_bit_quantizer_reads_ten_bits():
    # 6.02 N + 1.76 dB for a full-scale sine, so 10 bits within a few hundredths
    enob = spectrum.enob_bits(sine_codes(511.5), CYCLES)
    print("ideal 10-bit ENOB", enob)
    assert enob == pytest.approx(10.0, abs=0.03)


def test_eight_bit_quantizer_reads_eight_bits():
    enob = spectrum.enob_bits(sine_codes(127.5, bits=8), CYCLES)
    assert enob == pytest.approx(8.0, abs=0.05)


def test_half_scale_sine_loses_one_bit():
    assert spectrum.enob_bits(sine_codes(255.75), CYCLES) == pytest.approx(9.0, abs=0.05)


def test_coherence_is_checked():
    with pytest.raises(spectrum.SpectrumError):
        spectrum.sinad_db(sine_codes(511.5), 1944)
    with pytest.raises(spectrum.SpectrumError):
        spectrum.sinad_db(np.zeros(SAMPLES), CYCLES)
    assert spectrum.coherent_cycles(4096, 4e6, 1.9e6) == 1945


def test_ideal_model_is_an_ideal_ten_bit_quantizer():
    stage = ideal_parameters().stage()
    inputs = np.linspace(-0.999, 0.999, 20001)
    codes = stage.convert_samples(inputs, inputs)[2]
    assert np.array_equal(codes, np.floor(512 * inputs).astype(int) + 512)


def test_ideal_model_enob_is_that_of_the_sine_level():
    # -0.5 dBFS costs about 0.08 bit of the ideal 10
    figures = model.enob(ideal_parameters())
    print("ideal model", figures)
    assert figures["enob_bits"] == pytest.approx(9.91, abs=0.03)
    assert figures["sine_mhz"] == pytest.approx(1.8994, abs=1e-4)


# known gain error

@pytest.mark.parametrize("gain", [1.002, 0.998])
def test_residue_gain_error_of_two_per_mille_reads_an_eighth_of_an_lsb(gain):
    # the residue jumps by 0.2 % of Vref too much or too little, 0.256 LSB, at each of six thresholds,
    # which widens or narrows the two codes beside it by half of that
    codes, start, step = ramp_codes(stage_with_residue(gain))
    result = linearity.from_ramp(codes, 10, start, step)
    print("DNL", gain, result.worst_dnl)
    assert result.worst_dnl == pytest.approx(0.128, abs=0.035)
    assert not result.missing.size


def test_finite_gain_scales_the_residue():
    # A beta = 499 gives 1/(1 + 1/499) = 0.998 of the ideal residue
    mdac = Mdac(sampling=np.full((2, 3), 1.0), feedback=np.full(2, 1.0), parasitic=0.0, dc_gain=1996.0,
                crossover=1e9, phase_margin=90.0, amplify_time=100e-9)
    assert mdac.beta() == pytest.approx(0.25)
    assert mdac.residue(0.30, 1, 1.0) == pytest.approx(0.998 * 0.20, rel=1e-6)
    assert mdac.residue(-0.55, -2, 1.0) == pytest.approx(0.998 * -0.20, rel=1e-6)


def test_feedback_unit_two_percent_larger_moves_residue_by_the_ratio():
    units = np.array([[1.0, 1.0, 1.0, 1.02]] * 2)
    mdac = Mdac(sampling=units[:, :3], feedback=units[:, 3], parasitic=0.0, dc_gain=1e12, crossover=1e9,
                phase_margin=90.0, amplify_time=100e-9)
    # (3/1.02 + 1) 0.2 - 1/1.02, against 4 x 0.2 - 1
    assert mdac.residue(0.2, 1, 1.0) == pytest.approx(-0.2 + 0.4 * 0.02 / 1.02, rel=1e-9)
    # full scale is exact whatever the units
    assert mdac.residue(1.0, 3, 1.0) == pytest.approx(1.0, rel=1e-9)


def test_settling_of_a_seventy_degree_loop():
    # 17.6 MHz crossover, 70 degrees, 65 ns: under 0.1 mV per volt
    assert two_pole_settling(6000, 17.6e6, 70.0, 65e-9) == pytest.approx(8.6e-5, rel=0.05)
    assert two_pole_settling(6000, 17.6e6, 55.0, 65e-9) > 10 * two_pole_settling(6000, 17.6e6, 70.0, 65e-9)


# known offset sign

@pytest.mark.parametrize("offset", [0.3, -0.3])
def test_input_offset_reads_its_sign_in_lsb(offset):
    codes, start, step = ramp_codes(lambda vin: np.clip(np.floor(512 * vin + offset) + 512, 0, 1023).astype(int))
    result = linearity.from_ramp(codes, 10, start, step)
    assert result.offset_lsb == pytest.approx(offset, abs=0.02)
    assert result.worst_dnl < 0.04


def test_ota_offset_moves_the_residue_by_one_over_beta():
    mdac = Mdac(sampling=np.full((2, 3), 1.0), feedback=np.full(2, 1.0), parasitic=0.0, dc_gain=1e12,
                crossover=1e9, phase_margin=90.0, amplify_time=100e-9, offset=+1e-3)
    assert mdac.residue(0.30, 1, 1.0) == pytest.approx(0.20 + 4e-3, rel=1e-6)
    assert mdac.residue(-0.30, -1, 1.0) == pytest.approx(-0.20 + 4e-3, rel=1e-6)


def test_comparator_offset_raises_every_threshold():
    sa = SaAdc(positive=np.array([4.0, 2, 1, 1]), negative=np.array([4.0, 2, 1, 1]), parasitic=0.0, offset=0.010)
    assert sa.thresholds(1.0)[4] == pytest.approx(0.135)
    assert list(sa.convert([0.13, 0.14, -0.12, -0.11], 1.0)) == [0, 1, -1, 0]


def test_residue_offset_of_the_timing_run_is_kept():
    stage = ideal_parameters(residue_offset=2e-3).stage()
    assert stage.mdac.residue(0.30, 1, 1.0) == pytest.approx(0.202, rel=1e-6)


def test_sa_dac_gives_the_seven_thresholds():
    sa = ideal_parameters().stage().sa
    assert np.allclose(sa.thresholds(1.0)[1:], np.array([-5, -3, -1, 1, 3, 5, 7]) / 8)
    inputs = np.linspace(-0.99, 0.99, 396)
    assert list(sa.convert(inputs, 1.0)) == [transfer.code(value, 1.0) for value in inputs]


# missing code

def test_missing_code_reads_minus_one():
    codes, start, step = ramp_codes(lambda vin: np.clip(np.floor(512 * vin) + 512, 0, 1023).astype(int))
    codes = np.where(codes == 300, 301, codes)
    result = linearity.from_ramp(codes, 10, start, step)
    assert list(result.missing) == [300]
    assert result.dnl[300 - 1] == pytest.approx(-1.0, abs=0.01)
    assert result.dnl[301 - 1] == pytest.approx(1.0, abs=0.01)
    assert not result.passes(0.5)


def test_feedback_unit_two_percent_larger_misses_codes():
    units = np.array([[500e-15] * 3 + [510e-15]] * 2)
    parameters = ideal_parameters(mdac_units=units)
    inputs, start, step = model.ramp(1.0)
    result = model.static_linearity(parameters.stage(), inputs, start, step)
    # each residue jump falls short by 2 % of Vref, 2.5 LSB, at each of the six thresholds
    for threshold in (-5, -3, -1, 1, 3, 5):
        code = 512 + 64 * threshold
        assert np.any(np.abs(result.missing - code) <= 3), f"no missing code near {code}"
    assert result.worst_dnl == pytest.approx(1.0, abs=0.01)


def test_ramp_that_misses_an_end_code_fails():
    codes, start, step = ramp_codes(lambda vin: np.clip(np.floor(512 * vin) + 512, 0, 1022).astype(int))
    with pytest.raises(linearity.LinearityError):
        linearity.from_ramp(codes, 10, start, step)


# worst of unequal values

@pytest.mark.parametrize("dnl", [[0.3, -0.45], [-0.45, 0.3]])
def test_worst_dnl_in_either_order(dnl):
    result = linearity.Linearity(dnl=np.array(dnl), missing=np.array([], dtype=int), offset_lsb=0.0)
    assert result.worst_dnl == pytest.approx(0.45)
    assert result.passes(0.5)
    assert not result.passes(0.4)


def segment_stage(levels, error):
    stage = Stage(levels, residue=lambda vin, d: 4 * vin - d + error, conversions=len(levels))
    stage.tail = 40e-9
    return stage


@pytest.mark.parametrize("errors", [(0.4e-3, -1.1e-3), (-1.1e-3, 0.4e-3)])
def test_worst_residue_difference_in_either_order(tmp_path, errors):
    segments = [[-0.62, -0.6, -0.55, -0.30], [0.10, 0.15, 0.30, 0.55]]
    for index, (levels, error) in enumerate(zip(segments, errors)):
        write_raw(tmp_path / f"segment{index}.raw", segment_stage(levels, error).waves())
    figures, lines = modelbench.agreement(ideal_parameters(), tmp_path, segments)
    print("\n".join(lines))
    assert figures["residue_difference_mv"] == pytest.approx(1.1, abs=0.01)
    assert figures["conversions"] == 4
    assert figures["codes_differing"] == 0


def test_agreement_ramp_levels_typed_in():
    segments = modelbench.ramp_levels()
    assert segments[0] == pytest.approx([-0.98, -0.965, -0.95, -0.85, -0.75, -0.65, -0.55, -0.45, -0.35, -0.25,
                                         -0.15, -0.05])
    assert segments[1] == pytest.approx([-0.15, -0.05, 0.05, 0.15, 0.25, 0.35, 0.45, 0.55, 0.65, 0.75, 0.85, 0.95])


def test_agreement_ramp_converts_every_code_clear_of_the_thresholds():
    judged = [level for segment in modelbench.ramp_levels() for level in segment[2:]]
    assert min(abs(level - threshold) for level in judged for threshold in transfer.THRESHOLDS) > 0.024
    codes = [transfer.code(level, 1.0) for level in judged]
    assert all(2 <= codes.count(code) <= 4 for code in transfer.CODES)


def test_segment_with_a_missing_conversion_fails(tmp_path):
    segments = [[0.10, 0.15, 0.30, 0.55]]
    write_raw(tmp_path / "segment0.raw", segment_stage(segments[0][:3], 0.0).waves())
    with pytest.raises(WaveformError):
        modelbench.agreement(ideal_parameters(), tmp_path, segments)


# block runs

def test_timing_run_reads_delays_attenuation_and_offset(tmp_path):
    write_raw(tmp_path / "timing.raw", timing_waves())
    figures = blockruns.timing_figures(tmp_path / "timing.raw")
    print(figures)
    assert figures["sa_delay"] == pytest.approx(1.4e-9, abs=0.02e-9)
    assert figures["mdac_delay"] == pytest.approx(1.2e-9, abs=0.02e-9)
    assert figures["sa_attenuation"] == pytest.approx(0.9, abs=1e-3)
    assert figures["mdac_gain"] == pytest.approx(4.0, abs=1e-3)
    assert figures["residue_offset"] == pytest.approx(0.5e-3, abs=0.01e-3)
    assert figures["amplify_time"] == pytest.approx(85.2e-9, abs=0.05e-9)
    assert figures["sampling_delay"] == pytest.approx(0.7e-9, abs=0.01e-9)


def test_timing_run_tells_the_branches_apart(tmp_path):
    write_raw(tmp_path / "timing.raw", timing_waves(sa_delay=1.0e-9, mdac_delay=1.6e-9, residue_offset=-0.5e-3))
    figures = blockruns.timing_figures(tmp_path / "timing.raw")
    assert figures["sa_delay"] - figures["mdac_delay"] == pytest.approx(-0.6e-9, abs=0.03e-9)
    assert figures["residue_offset"] == pytest.approx(-0.5e-3, abs=0.01e-3)


def test_printed_figures_are_read_and_a_missing_one_fails():
    log = "pm_amplify_deg = 8.123e+01\ncrossover_mhz = 3.1e+01\nbeta = nan\n"
    assert blockruns.printed(log, ["pm_amplify_deg"], "log") == {"pm_amplify_deg": 81.23}
    with pytest.raises(blockruns.RunError):
        blockruns.printed(log, ["pm_amplify_deg", "ota_dc_gain_db"], "log")
    with pytest.raises(blockruns.RunError):
        blockruns.printed(log, ["beta"], "log")


NETLIST = """* cells
.subckt mdac VDD VSS SUMP SUMN
XCp1 b1 SUMP sky130_fd_pr__cap_mim_m3_1 W=14.85 L=14.85 MF=1 m=1
XCp2 b2 SUMP sky130_fd_pr__cap_mim_m3_1 W=14.85 L=14.85 MF=1 m=1
XCp3 b3 SUMP sky130_fd_pr__cap_mim_m3_1 W=14.85 L=14.85 MF=1 m=1
XCpf bf SUMP sky130_fd_pr__cap_mim_m3_1 W=15.0 L=15.0 MF=1 m=1
XCn1 c1 SUMN sky130_fd_pr__cap_mim_m3_1 W=14.85 L=14.85 MF=1 m=1
XCn2 c2 SUMN sky130_fd_pr__cap_mim_m3_1 W=14.85 L=14.85 MF=1 m=1
XCn3 c3 SUMN sky130_fd_pr__cap_mim_m3_1 W=14.85 L=14.85 MF=1 m=1
XCnf cf SUMN sky130_fd_pr__cap_mim_m3_1 W=15.0 L=15.0 MF=1 m=1
.ends
.subckt sa_core VDD VSS TOPP TOPN
""" + "".join(f"X{side}{index} {side}{group} TOP{side} sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85\n"
              for side in "PN" for index, group in enumerate([2, 2, 2, 2, 1, 1, 0, 3])) + """
X20 dn TOPN tail VDD sky130_fd_pr__pfet_01v8_lvt w=7 l=0.35 m=4 mult=4 ad=1 as=1 pd=1 ps=1
X21 dp TOPP tail VDD sky130_fd_pr__pfet_01v8_lvt w=7 l=0.35 m=4 mult=4 ad=1 as=1 pd=1 ps=1
.ends
"""


def test_units_and_pairs_are_read_from_the_netlist():
    mdac, sa = blockruns.unit_groups(NETLIST)
    assert [device.name for device in mdac[0]] == ["XCp1", "XCp2", "XCp3", "XCpf"]
    assert blockruns.area(mdac[1][3]) == pytest.approx(225.0)
    assert [len(side) for side in sa] == [8, 8]
    assert [device.nodes[0] for device in sa[1][:4]] == ["n2"] * 4
    # W L mult of 9.8 um2 a side: 10.89 mV um over the root of 9.8 / 2
    assert blockruns.comparator_pair_sigma(NETLIST, 10.89e-3) == pytest.approx(10.89e-3 * (2 / (7 * 0.35 * 4)) ** 0.5)


def test_netlist_without_a_feedback_unit_fails():
    with pytest.raises(blockruns.RunError):
        blockruns.unit_groups(NETLIST.replace("XCpf", "XCp4"))


# missing or garbled input

def test_truncated_timing_raw_file_fails(tmp_path):
    path = tmp_path / "timing.raw"
    write_raw(path, timing_waves())
    data = path.read_bytes()
    path.write_bytes(data[: len(data) - 1000])
    with pytest.raises(RawFileError):
        blockruns.timing_figures(path)


@pytest.mark.parametrize("damage", ["truncated", "garbled"])
def test_damaged_segment_raw_file_fails(tmp_path, damage):
    segments = [[0.10, 0.15, 0.30, 0.55]]
    write_raw(tmp_path / "segment0.raw", segment_stage(segments[0], 0.0).waves())
    damage_raw(tmp_path / "segment0.raw", damage)
    with pytest.raises(RawFileError):
        modelbench.agreement(ideal_parameters(), tmp_path, segments)


def test_bench_outside_signoff_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    assert modelbench.main(["model"]) == 1


# level-dependent delay

def curve_parameters(tau0, tau2, **changes):
    """Ideal parameters with a delay curve tau0 + tau2 x^2 on the sweep's 41 levels."""
    return ideal_parameters(sweep_levels=SWEEP_LEVELS, sweep_delays=tau0 + tau2 * SWEEP_LEVELS ** 2, **changes)


def sine_source(t):
    return 0.95 * np.sin(SINE_OMEGA * t)


@pytest.mark.parametrize("tau2", [1e-9, 0.25e-9])
def test_quadratic_delay_curve_gives_its_third_harmonic(tau2):
    # a delay tau0 + tau2 x^2 on A sin(wt) leaves A w tau2 A^2 / 4 at 3w
    expected = 20 * np.log10(tau2 * 0.95 ** 2 * SINE_OMEGA / 4)
    record = curve_parameters(2.4e-9, tau2).stage().front_end(sine_source, SINE_TIMES)
    figures = spectrum.sine_figures(record, 31)
    print("tau2", tau2, "HD3", figures["hd3_dbc"], "expected", expected, "SNDR", figures["sndr_db"])
    assert figures["hd3_dbc"] == pytest.approx(expected, abs=0.2)
    assert figures["sndr_db"] == pytest.approx(-expected, abs=0.3)


def test_fixed_delay_leaves_no_third_harmonic():
    record = ideal_parameters().stage().front_end(sine_source, SINE_TIMES)
    assert spectrum.sine_figures(record, 31)["hd3_dbc"] < -150


@pytest.mark.parametrize("tau2", [1e-9, -1e-9])
def test_each_branch_holds_its_own_level_from_further_back(tau2):
    # a rising line k t reads k (t - delay), so a longer delay reads lower
    slope = 1e6
    sampler = Sampler(aperture_delay=2e-9, branch_difference=0.2e-9, capacitance=1e-12, temperature=300.0,
                      sweep_levels=SWEEP_LEVELS, sweep_delays=2.1e-9 + tau2 * SWEEP_LEVELS ** 2)
    levels = np.array([-0.8, 0.0, 0.5])
    sa, mdac = sampler.sample(lambda t: slope * t, levels / slope)
    # the aperture delay stands at level zero, where the timing deck's ramp is sampled
    variation = tau2 * levels ** 2
    assert mdac == pytest.approx(levels - slope * (1.9e-9 + variation), abs=1e-12)
    assert sa == pytest.approx(levels - slope * (2.1e-9 + variation), abs=1e-12)


def test_flat_curve_gives_the_fixed_delay_record():
    fixed = ideal_parameters(branch_difference=-0.05e-9, comparator_noise=1e-3)
    flat = curve_parameters(2.0e-9, 0.0, branch_difference=-0.05e-9, comparator_noise=1e-3)
    codes, _, _ = model.sine_record(fixed)
    flat_codes, _, _ = model.sine_record(flat)
    assert np.array_equal(codes, flat_codes)
    record = fixed.stage().front_end(sine_source, SINE_TIMES)
    assert flat.stage().front_end(sine_source, SINE_TIMES) == pytest.approx(record, abs=1e-15)


def test_delay_curve_moves_the_enob_record():
    codes, cycles, _ = model.sine_record(ideal_parameters())
    curved, _, _ = model.sine_record(curve_parameters(2.4e-9, 1e-9))
    # HD3 near -51 dBc takes the SINAD from about 61.5 dB to about 51
    assert spectrum.sinad_db(codes, cycles) > 61
    assert spectrum.sinad_db(curved, cycles) == pytest.approx(51.0, abs=0.6)


def test_curve_needs_levels_and_delays():
    with pytest.raises(ValueError):
        ideal_parameters(sweep_levels=SWEEP_LEVELS).stage()
    with pytest.raises(ValueError):
        ideal_parameters(sweep_levels=SWEEP_LEVELS, sweep_delays=np.full(40, 2e-9)).stage()


# sweep block run

def test_sweep_file_gives_the_corner_curve():
    text = sweep_file(1.62, lambda level: 2.3e-9) + sweep_file(1.8, lambda level: 2.4e-9 + 0.3e-9 * level ** 2)
    curve = blockruns.delay_curve(text, 1.8)
    assert curve.supply == pytest.approx(1.8)
    assert curve.delay(0.5) == pytest.approx(2.475e-9, rel=1e-4)
    figures = blockruns.curve_figures(curve)
    assert figures["predicted_hd3_dbc"] == pytest.approx(20 * np.log10(0.3e-9 * 0.95 ** 2 * SINE_OMEGA / 4), abs=0.2)


@pytest.mark.parametrize("text", [
    "* sampled delay of the input network at the corner's supply\n",
    sweep_file(1.62, lambda level: 2.3e-9),
    sweep_file(1.8, lambda level: 2.3e-9).replace("delay_ns 2.3 ", "delay_ns nan "),
    sweep_file(1.8, lambda level: 2.3e-9).replace("gain 1.00427", "gain 1.00427Note: Starting dynamic gmin", 1),
    sweep_file(1.8, lambda level: 2.3e-9, levels=np.linspace(-0.5, 0.5, 21)),
], ids=["no lines", "other supply", "nan", "garbled", "short of the sine"])
def test_sweep_file_without_a_usable_curve_fails(text):
    with pytest.raises(blockruns.RunError):
        blockruns.delay_curve(text, 1.8)


@pytest.mark.parametrize("written", [None, "* sampled delay of the input network at the corner's supply\n"])
def test_block_run_without_sweep_lines_fails(tmp_path, monkeypatch, written):
    netlist = tmp_path / "netlist.spice"
    netlist.write_text(NETLIST)
    corner = blockruns.Corner(header=tmp_path / "header.spice", netlist=netlist, folder=tmp_path / "run",
                              name="tt", temperature=27.0, vdd=1.8)
    monkeypatch.setattr(blockruns, "write_deck", lambda corner, name, body, defined: corner.folder / f"{name}.sp")
    monkeypatch.setattr(blockruns, "capacitors_deck", lambda corner, units, defined: corner.folder / "capacitors.sp")
    ran = []

    # every deck runs, and the sweep writes no curve
    def run_decks(decks, jobs):
        ran.extend(deck.stem for deck in decks)
        if written is not None:
            (corner.folder / "sweep.txt").write_text(written)
        return ["Total analysis time (seconds) = 1.0\n" for _ in decks]

    monkeypatch.setattr(blockruns, "run_decks", run_decks)
    with pytest.raises(blockruns.RunError, match="sweep"):
        blockruns.parameters(corner)
    assert "sweep" in ran


# sine bench

def sine_conversions(parameters, source):
    """Conversions that read the model's own front end at the sine's instants."""
    stage = parameters.stage()
    sa_input, mdac_input = stage.sampler.sample(source, SINE_TIMES)
    d, residue, _ = stage.convert_samples(sa_input, mdac_input)
    return [Conversion(clock=t - 0.6e-9, sampled=t, vin=float(source(t)), vref=1.0, code=int(code), residue=float(value))
            for t, code, value in zip(SINE_TIMES, d, residue)]


@pytest.mark.parametrize("tau2", [1e-9, 0.25e-9])
def test_model_at_the_transistor_instants_meets_its_own_record(tau2):
    parameters = curve_parameters(2.4e-9, tau2)
    judged = sine_conversions(parameters, sine_source)
    transistor_sndr = spectrum.sine_figures(np.array([(item.code + item.residue) / 4 for item in judged]), 31)["sndr_db"]
    figures, lines = modelbench.sine_against_model(parameters, judged, sine_source, transistor_sndr, 60.0)
    print("\n".join(lines[:4]))
    assert figures["model_difference_db"] < 0.01
    assert figures["record_difference_rms_mv"] < 1e-9
    assert figures["prediction_difference_db"] == pytest.approx(abs(60.0 - transistor_sndr), abs=1e-9)
    assert all("=" not in line for line in lines)


def test_model_without_the_curve_differs_by_the_transistor_distortion():
    # transistors with tau2 = 1 ns/V2 against a flat model: about -51.2 dBc against the model's clean sine
    judged = sine_conversions(curve_parameters(2.4e-9, 1e-9), sine_source)
    transistor_sndr = spectrum.sine_figures(np.array([(item.code + item.residue) / 4 for item in judged]), 31)["sndr_db"]
    figures, _ = modelbench.sine_against_model(curve_parameters(2.4e-9, 0.0), judged, sine_source,
                                               transistor_sndr, 60.0)
    assert transistor_sndr == pytest.approx(51.2, abs=0.3)
    assert figures["model_difference_db"] > 40


@pytest.mark.parametrize("phase", [0.0, 2.0])
def test_source_sine_is_fitted_from_the_run(phase):
    waves = sine_source_waves(0.95, 1.9375e6, phase)
    source = modelbench.source_sine(waves, 0.7e-6)
    # sampling the waves at 1 ns shrinks the fitted amplitude by about 1e-5
    assert source(SINE_TIMES) == pytest.approx(0.95 * np.sin(SINE_OMEGA * SINE_TIMES + phase), abs=3e-5)


def test_run_without_a_source_sine_fails():
    waves = sine_source_waves(0.0, 1.9375e6, 0.0)
    with pytest.raises(WaveformError):
        modelbench.source_sine(waves, 0.7e-6)
    with pytest.raises(WaveformError):
        modelbench.source_sine(sine_source_waves(0.95, 1.9375e6, 0.0, duration=1e-6), 0.7e-6)
