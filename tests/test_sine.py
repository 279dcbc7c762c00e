"""Sine bench tests"""

import math
import re

import numpy as np
import pytest

from stage_waves import VREF, Stage, damage_raw, ideal_code, write_raw
from gangsample import sine
from gangsample.rawfile import RawFileError, read
from gangsample.waveform import WaveformError

AMPLITUDE = sine.SINE_AMPLITUDE * VREF
CONVERSIONS = sine.LEAD_IN + sine.SEGMENT_CONVERSIONS
DELAY = 2.4e-9


def source(frequency=sine.FREQUENCY, amplitude=AMPLITUDE, phase=0.3):
    return lambda time: amplitude * np.sin(2 * np.pi * frequency * np.asarray(time) + phase)


def cubic(k3, k2=0.0):
    """A residue whose record is v + k2 v^2 + k3 v^3."""
    return lambda vin, d: 4 * (vin + k2 * vin ** 2 + k3 * vin ** 3) - d * VREF


def waves(faulty=None, **knobs):
    """The four segments' waves, each with its source moved to its place; faulty knobs go to segment 1 alone."""
    settings = {"source": source(), "conversions": CONVERSIONS, "mdac_delay": DELAY}
    settings.update(knobs)
    segments = []
    for segment in range(sine.SEGMENTS):
        own = dict(settings)
        if faulty and segment == 1:
            own.update(faulty)
        whole = own["source"]
        own["source"] = lambda time, whole=whole, offset=sine.shift(segment): whole(np.asarray(time) + offset)
        segments.append(Stage(**own).waves())
    return segments


def measured(wave_set):
    figures, lines, judged = sine.measure(wave_set)
    print({name: round(value, 5) for name, value in figures.items()})
    return figures, lines, judged


# known answers

@pytest.mark.parametrize("delay", [DELAY, 0.8e-9, -1.0e-9])
def test_exact_stage_reads_its_delay_and_unity_gain(delay):
    figures = measured(waves(mdac_delay=delay))[0]
    assert figures["fitted_delay_ns"] == pytest.approx(1e9 * delay, abs=0.005)
    assert figures["fitted_gain"] == pytest.approx(1.0, abs=1e-5)
    assert figures["fit_error_rms_mv"] < 1e-6
    assert figures["sndr_db"] > 150
    assert figures["conversions"] == 64


@pytest.mark.parametrize("k3", [0.01, -0.01, 0.02])
def test_cubic_residue_reads_its_hd3_gain_and_fit_error(k3):
    figures = measured(waves(residue=cubic(k3)))[0]

    # v + k v^3 holds a third harmonic of k A^3 / 4 and a fundamental of A (1 + 3 k A^2 / 4)
    third = abs(k3) * AMPLITUDE ** 3 / 4
    fundamental = AMPLITUDE * (1 + 3 * k3 * AMPLITUDE ** 2 / 4)
    assert figures["hd3_dbc"] == pytest.approx(20 * math.log10(third / fundamental), abs=0.02)
    assert figures["sndr_db"] == pytest.approx(20 * math.log10(fundamental / third), abs=0.02)
    assert figures["sfdr_db"] == pytest.approx(figures["sndr_db"], abs=0.02)
    assert figures["hd2_dbc"] < -200
    assert figures["fitted_gain"] == pytest.approx(fundamental / AMPLITUDE, abs=1e-5)
    assert figures["fitted_delay_ns"] == pytest.approx(1e9 * DELAY, abs=0.005)
    assert figures["fit_error_rms_mv"] == pytest.approx(1e3 * third / math.sqrt(2), rel=1e-3)
    assert 0.95 * 1e3 * third < figures["fit_error_peak_mv"] <= 1e3 * third * (1 + 1e-6)


def test_square_residue_reads_its_hd2():
    # v + k v^2 holds a second harmonic of k A^2 / 2
    figures = measured(waves(residue=cubic(0.0, k2=0.02)))[0]
    assert figures["hd2_dbc"] == pytest.approx(20 * math.log10(0.02 * AMPLITUDE / 2), abs=0.02)
    assert figures["hd3_dbc"] < -200


def test_record_takes_the_code_back():
    # thresholds 0.1 V high change D and the residue, but not D Vref + residue
    shifted = measured(waves(residue=cubic(0.01), code=lambda vin: ideal_code(vin - 0.1)))
    exact = measured(waves(residue=cubic(0.01)))
    assert [item.code for item in shifted[2]] != [item.code for item in exact[2]]
    assert sine.record(shifted[2]) == pytest.approx(sine.record(exact[2]), abs=1e-12)
    assert shifted[0]["sndr_db"] == pytest.approx(exact[0]["sndr_db"], abs=1e-6)


def test_delay_is_taken_from_the_sampling_edge():
    early = measured(waves(delay=0.5e-9))[0]
    late = measured(waves(delay=0.9e-9))[0]
    assert early["fitted_delay_ns"] == pytest.approx(late["fitted_delay_ns"], abs=0.005)


def test_table_holds_a_line_a_conversion_and_no_enob():
    figures, lines, judged = measured(waves(residue=cubic(0.01)))
    assert len(lines) == 1 + 64 and len(judged) == 64
    assert not any("=" in line for line in lines)
    assert not any("enob" in name for name in figures)
    record, fitted, error = (float(value) for value in lines[1].split()[-3:])
    assert record == pytest.approx(1e3 * sine.record(judged[:1])[0], abs=1e-3)
    assert error == pytest.approx(record - fitted, abs=1.1e-3)


# runs that can't be judged

@pytest.mark.parametrize("knobs", [{"phases_stop_after": 10}, {"clock_stops_after": 14}])
def test_missing_conversion_fails(knobs):
    with pytest.raises(WaveformError, match="missing"):
        sine.measure(waves(faulty=knobs))


@pytest.mark.parametrize("count", [CONVERSIONS - 1, CONVERSIONS + 1])
def test_segment_count_other_than_sixteen_fails(count):
    with pytest.raises(WaveformError, match="segment 1 holds .* not 16"):
        sine.measure(waves(faulty={"conversions": count}))


def test_segment_missing_from_the_record_fails():
    with pytest.raises(WaveformError, match="3 segments, not 4"):
        sine.measure(waves()[:3])


@pytest.mark.parametrize("phase", [np.pi / 2, 0.01])
def test_segment_off_its_place_fails(phase):
    # segment 1 with its source a little early can't join the others in one sine
    with pytest.raises(WaveformError, match="segment 1's source is .* off the first segment's"):
        sine.measure(waves(faulty={"source": source(phase=0.3 + phase)}))


@pytest.mark.parametrize("frequency", [1.95e6, 2.0e6, 31.001 / 64 * 4e6])
def test_source_that_is_not_coherent_fails(frequency):
    with pytest.raises(WaveformError, match="cycles in 64 conversions, not 31"):
        sine.measure(waves(source=source(frequency)))


@pytest.mark.parametrize("stretch", [1.01, 1 + 1e-5])
def test_clock_period_other_than_250_ns_fails(stretch):
    # stretch time, with the source fast enough that it still reads 1.9375 MHz
    wave_set = waves(source=source(sine.FREQUENCY * stretch))
    for segment in wave_set:
        segment["time"] = segment["time"] * stretch
    with pytest.raises(WaveformError, match=f"CLK falls every {250 * stretch:.4f} ns, not 250 ns"):
        sine.measure(wave_set)


def test_run_cut_at_the_deck_stop_holds_every_conversion():
    stop = float(re.search(r"(?m)^\.tran 1n (\S+) 0 2n$", sine.deck())[1])
    segments = waves()
    figures = measured([{name: wave[segment["time"] <= stop] for name, wave in segment.items()}
                        for segment in segments])[0]
    assert figures["conversions"] == 64
    shorter = [{name: wave[segment["time"] <= stop - 10e-9] for name, wave in segment.items()} for segment in segments]
    with pytest.raises(WaveformError):
        sine.measure(shorter)


# raw files

def write(tmp_path, segments):
    paths = []
    for number, wave_set in enumerate(segments):
        path = tmp_path / f"sine{number}.raw"
        write_raw(path, {name: wave_set[name] for name in ["time"] + sine.TRACES})
        paths.append(path)
    return paths


def test_raw_files_read_the_same_figures(tmp_path):
    segments = waves(residue=cubic(0.01))
    from_files = measured([read(path, sine.TRACES) for path in write(tmp_path, segments)])[0]
    assert from_files == pytest.approx(measured(segments)[0], rel=1e-9)


@pytest.mark.parametrize("damage", ["truncated", "garbled"])
def test_damaged_raw_file_fails(tmp_path, damage):
    paths = write(tmp_path, waves())
    damage_raw(paths[2], damage, keep=lambda size: size // 2)
    with pytest.raises((RawFileError, WaveformError)):
        sine.measure([read(path, sine.TRACES) for path in paths])


def test_raw_file_without_the_source_fails(tmp_path):
    wave_set = waves()[0]
    del wave_set["v(sinn)"]
    path = tmp_path / "sine0.raw"
    write_raw(path, {name: wave_set[name] for name in ["time"] + sine.TRACES if name in wave_set})
    with pytest.raises(RawFileError, match="no trace v\\(sinn\\)"):
        read(path, sine.TRACES)


# the deck

def test_deck_is_filled_from_the_sine_constants():
    text = sine.deck()
    assert "@" not in text
    assert text.splitlines()[0].startswith("* ")
    assert ".include $ROOT/benches/fixture.inc" in text
    assert re.search(r"(?m)^\.param frequency=1937500 amplitude=0\.95 phase=0$", text)
    assert re.search(r"(?m)^vvdd vdd 0 \{vdd\}$", text)
    assert "set num_threads=1" in text and re.search(r"(?m)^\.option klu$", text)
    stop = float(re.search(r"(?m)^\.tran 1n (\S+) 0 2n$", text)[1])

    # the last read instant is CLK rising plus about a nanosecond
    last_fall = sine.FIRST_SAMPLE + (CONVERSIONS - 1) * sine.PERIOD
    assert last_fall + sine.PERIOD / 2 + 2e-9 < stop < last_fall + sine.PERIOD * 0.6


def test_deck_saves_and_writes_exactly_the_measured_traces():
    text = sine.deck(3)
    saved = re.search(r"(?m)^\.save (.*)$", text)[1].split()
    written = re.search(r"(?m)^write sine3\.raw (.*)$", text)[1].split()
    assert sorted(saved) == sorted(sine.TRACES)
    assert sorted(written) == sorted(sine.TRACES)


@pytest.mark.parametrize("segment", [1, 2, 3])
def test_segment_decks_start_their_source_at_their_place(segment):
    # 16 periods of 250 ns hold 7.75 cycles of 1.9375 MHz, 2790 degrees
    phase = float(re.search(r"(?m)^\.param .* phase=(\S+)$", sine.deck(segment))[1])
    assert phase == pytest.approx(2790 * segment, abs=1e-6)


def test_segment_outside_the_record_fails():
    with pytest.raises(ValueError):
        sine.deck(4)


def test_fine_deck_takes_the_tight_tolerance():
    text = sine.deck(0, fine=True)
    assert re.search(r"(?m)^\.option klu reltol=1e-4$", text)
    assert re.search(r"(?m)^\.tran 0\.5n \S+ 0 0\.5n$", text)
