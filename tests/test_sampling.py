"""Sampled-delay prediction tests"""

import math

import numpy as np
import pytest

from sweep_log import LEVELS, Network, sweep_lines, sweep_log
from gangsample import sampling
from gangsample.sampling import SweepError

AMPLITUDE = sampling.SINE_AMPLITUDE
OMEGA = 2 * math.pi * sampling.SINE_CYCLES * sampling.SAMPLE_RATE / sampling.SINE_CONVERSIONS
SUPPLIES = (1.62, 1.8, 1.98)


def predicted(networks, corner=1.8):
    result = sampling.figures(sampling.parse(sweep_log(networks)), corner)
    print({name: round(value, 4) for name, value in result.items()})
    return result


def same(network):
    return {supply: network for supply in SUPPLIES}


# known answers

@pytest.mark.parametrize("c2", [2e-12, 8e-12])
def test_quadratic_pin_capacitance_gives_the_closed_form_hd3(c2):
    network = Network(c0=5e-12, c1=0.4e-12, c2=c2)
    expected = 20 * math.log10(network.tau2 * AMPLITUDE ** 2 * OMEGA / 4)
    result = predicted(same(network))
    assert result["predicted_hd3_1800mv_dbc"] == pytest.approx(expected, abs=0.05)
    assert result["predicted_sndr_1800mv_db"] == pytest.approx(-expected, abs=0.2)
    assert result["predicted_hd2_1800mv_dbc"] < expected - 40


def test_delay_spread_and_mean_of_the_quadratic_curve():
    network = Network(c0=5e-12, c2=8e-12)
    result = predicted(same(network))
    inside = LEVELS[np.abs(LEVELS) <= AMPLITUDE + 1e-9]
    assert result["delay_spread_1800mv_ns"] == pytest.approx(1e9 * network.tau2 * AMPLITUDE ** 2, rel=1e-4)
    assert result["mean_delay_ns"] == pytest.approx(1e9 * np.mean(network.delay(inside)), rel=1e-6)
    assert result["mean_delay_ns"] == pytest.approx(1.0 + 1e9 * network.tau2 * np.mean(inside ** 2), rel=1e-6)
    assert result["pin_capacitance_spread_1800mv_pf"] == pytest.approx(8.0 * 0.25, rel=1e-4)


def test_delay_odd_in_the_level_gives_the_closed_form_hd2():
    network = Network(c0=5e-12, odd_delay=20e-12)
    expected = 20 * math.log10(network.odd_delay * AMPLITUDE * OMEGA / 2)
    result = predicted(same(network))
    assert result["predicted_hd2_1800mv_dbc"] == pytest.approx(expected, abs=0.05)
    assert result["predicted_hd3_1800mv_dbc"] < expected - 30


def test_constant_delay_costs_nothing():
    result = predicted(same(Network(c0=12e-12)))
    assert result["predicted_sndr_1800mv_db"] > 120
    assert result["mean_delay_ns"] == pytest.approx(2.4, rel=1e-6)


# the worst supply

@pytest.mark.parametrize("worse", [1.62, 1.98])
def test_worse_supply_end_sets_the_sndr_in_either_order(worse):
    networks = {supply: Network(c2=2e-12) for supply in SUPPLIES}
    networks[worse] = Network(c2=8e-12)
    result = predicted(networks)
    name = f"predicted_sndr_{round(1000 * worse)}mv_db"
    others = [result[f"predicted_sndr_{round(1000 * supply)}mv_db"] for supply in SUPPLIES if supply != worse]
    assert result["predicted_sndr_db"] == result[name]
    assert all(result[name] < other - 10 for other in others)


def test_corner_supply_at_an_end_needs_no_third_sweep():
    result = predicted({1.62: Network(c2=2e-12), 1.98: Network(c2=4e-12)}, corner=1.62)
    assert "predicted_sndr_1800mv_db" not in result
    assert result["predicted_sndr_db"] == result["predicted_sndr_1980mv_db"]


# logs that can't give a prediction

@pytest.mark.parametrize("missing", [1.62, 1.98, 1.8])
def test_log_without_a_supply_fails(missing):
    networks = {supply: Network(c2=2e-12) for supply in SUPPLIES if supply != missing}
    with pytest.raises(SweepError, match=f"no sweep at {missing:g} V"):
        predicted(networks)


@pytest.mark.parametrize("line", [
    "sweep supply 1.62 level 1.000000e+00 delay_ns 1.000000e+00 gain 9.97e-01 inp_pf 5.0",
    "sweep supply 1.62 level 1.000000e+00 delay_ns 1.0.0 gain 9.97e-01 inp_pf 5.0 inn_pf 5.0",
])
def test_unreadable_sweep_line_fails(line):
    text = sweep_log(same(Network(c2=2e-12))) + "\n" + line + "\n"
    with pytest.raises(SweepError, match="unreadable sweep line"):
        sampling.parse(text)


def test_log_without_sweep_lines_fails():
    with pytest.raises(SweepError, match="no sweep line"):
        sampling.parse("* sampled delay of the input network\n")


def test_notes_mixed_into_the_file_fail():
    text = sweep_log(same(Network(c2=2e-12))).replace("sweep supply 1.8 level 0", "sweNote: Starting gmin stepping\nsweep supply 1.8 level 0", 1)
    with pytest.raises(SweepError, match="unreadable sweep line"):
        sampling.parse(text)


@pytest.mark.parametrize("reach", [0.9, 0.95])
def test_levels_short_of_one_volt_fail(reach):
    levels = np.round(np.linspace(-reach, reach, 37), 6)
    text = "\n".join(line for supply in SUPPLIES for line in sweep_lines(supply, Network(c2=2e-12), levels))
    with pytest.raises(SweepError, match="short of"):
        sampling.parse(text)


def test_non_finite_delay_fails():
    lines = sweep_lines(1.62, Network(c2=2e-12))
    fields = lines[20].split()
    fields[fields.index("delay_ns") + 1] = "nan"
    lines[20] = " ".join(fields)
    with pytest.raises(SweepError, match="non-finite"):
        sampling.parse("\n".join(lines))


# the post script

def test_post_script_prints_the_figures(tmp_path, capsys):
    (tmp_path / "sweep.txt").write_text(sweep_log(same(Network(c2=4e-12))))
    assert sampling.main(["--folder", str(tmp_path), "--supply", "1.8"]) == 0
    printed = capsys.readouterr().out
    print(printed)
    assert "predicted_sndr_db = " in printed
    assert "Error" not in printed


@pytest.mark.parametrize("log", [None, "", "sweep supply 1.62 level 0 delay_ns x\n"])
def test_post_script_without_a_usable_log_fails(tmp_path, capsys, log):
    if log is not None:
        (tmp_path / "sweep.txt").write_text(log)
    assert sampling.main(["--folder", str(tmp_path), "--supply", "1.8"]) == 1
    assert capsys.readouterr().out.startswith("Error: sweep:")
