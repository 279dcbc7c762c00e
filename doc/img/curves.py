"""Datasheet curves from a sign-off run"""

import argparse
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from gangsample import conversions as found
from gangsample import model, spectrum
from gangsample.measure import BENCHES
from gangsample.rawfile import read

SIZE = (5.0, 3.2)
DPI = 110


def bench_waves(folder, bench):
    """Read the traces that the bench's measurement reads."""
    traces = BENCHES[bench][1]
    return read(folder / f"{bench}.raw", traces)


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    print(f"wrote {path}")


def residue_transfer(run, corner, out):
    """Residue against input over the ramp segments of one corner, with the ideal transfer."""
    folders = sorted((run / "ramp").glob(f"{corner}_segment_*"))
    if not folders:
        raise SystemExit(f"no ramp runs at {corner} in {run}")
    points = []
    for folder in folders:
        print(f"reading {folder}")
        for conversion in found.find(bench_waves(folder, "ramp")):
            if conversion.complete:
                points.append((conversion.vin / conversion.vref, conversion.residue / conversion.vref, conversion.code))
    vin, residue, code = map(np.array, zip(*sorted(points)))

    # draw the ideal sawtooth of each code over its interval
    figure, axes = plt.subplots(figsize=SIZE)
    for d in range(-3, 4):
        low = max(-1.0, (2 * d - 1) / 8) if d > -3 else -1.0
        high = min(1.0, (2 * d + 1) / 8) if d < 3 else 1.0
        x = np.linspace(low, high, 2)
        axes.plot(x, 4 * x - d, color="0.75", linewidth=3)
    axes.plot(vin, residue, "o", markersize=2.5, color="tab:blue", label=f"transistors, {corner}")
    axes.set_xlabel("Vin / Vref")
    axes.set_ylabel("residue / Vref")
    axes.set_xlim(-1, 1)
    axes.set_ylim(-1.1, 1.1)
    axes.grid(True, linewidth=0.3)
    axes.legend(loc="upper left", fontsize=8)
    save(figure, out / "residue_transfer.png")


def step_settling(run, corner, out):
    """Differential output over the first full-scale conversions of the step bench."""
    folder = run / "step" / corner
    print(f"reading {folder}")
    waves = read(folder / "step.raw", ["v(outp)", "v(outn)", "v(xdut.phi2)"])
    time = waves["time"]
    output = waves["v(outp)"] - waves["v(outn)"]
    window = (time > 0.65e-6) & (time < 1.45e-6)
    figure, axes = plt.subplots(figsize=SIZE)
    axes.plot(1e9 * time[window], output[window], color="tab:blue", label="OUTP - OUTN")
    axes.plot(1e9 * time[window], waves["v(xdut.phi2)"][window] / 1.8 * 0.2 - 1.3, color="0.5", linewidth=0.8,
              label="PHI2 (scaled)")
    axes.set_xlabel("time, ns")
    axes.set_ylabel("V")
    axes.grid(True, linewidth=0.3)
    axes.legend(loc="center right", fontsize=8)
    axes.set_title(f"step bench, {corner}", fontsize=9)
    save(figure, out / "step_settling.png")


def offset_histogram(run, out):
    """Offsets of the comparator samples at both slow corners."""
    values = {}
    for folder in sorted((run / "offset").glob("*_sample_*")):
        corner = folder.name.split("_sample_")[0]
        match = re.search(r"^offset_mv = (\S+)", (folder / "run.log").read_text(), re.M)
        if not match:
            raise SystemExit(f"no offset_mv in {folder}/run.log")
        values.setdefault(corner, []).append(float(match.group(1)))
    if not values:
        raise SystemExit(f"no offset runs in {run}")
    figure, axes = plt.subplots(figsize=SIZE)
    every = np.concatenate(list(values.values()))
    bins = np.arange(2.5 * np.floor(every.min() / 2.5), 2.5 * np.ceil(every.max() / 2.5) + 2.6, 2.5)
    for corner, offsets in sorted(values.items()):
        sigma = np.std(offsets, ddof=1)
        axes.hist(offsets, bins=bins, alpha=0.6, label=f"{corner}, {len(offsets)} samples, sigma {sigma:.2f} mV")
    axes.set_xlabel("offset, mV")
    axes.set_ylabel("samples")
    axes.legend(fontsize=8)
    save(figure, out / "offset_histogram.png")


def model_parameters(run, corner):
    """The parameters that the model bench kept at one corner."""
    path = run / "model" / corner / "parameters.npz"
    print(f"reading {path}")
    stored = np.load(path)
    values = {name: (stored[name] if stored[name].ndim else float(stored[name])) for name in stored.files}
    return model.Parameters(**values)


def enob_spectrum(run, corner, out):
    """Output spectrum of the model's 1.9 MHz sine at one corner."""
    parameters = model_parameters(run, corner)
    cycles = spectrum.coherent_cycles(model.SINE_SAMPLES, model.SAMPLE_RATE, model.SINE_FREQUENCY)
    frequency = cycles * model.SAMPLE_RATE / model.SINE_SAMPLES
    amplitude = parameters.vref * 10 ** (model.SINE_LEVEL_DB / 20)
    times = np.arange(model.SINE_SAMPLES) / model.SAMPLE_RATE
    codes = parameters.stage().convert(lambda t: amplitude * np.sin(2 * np.pi * frequency * t), times,
                                       np.random.default_rng(model.NOISE_SEED))
    enob = spectrum.enob_bits(codes, cycles)

    # scale to the sine's own bin
    power = np.abs(np.fft.rfft((codes - codes.mean()) * 2 / len(codes))) ** 2
    decibels = 10 * np.log10(np.maximum(power / power[cycles], 1e-15))
    bins = np.arange(len(power)) * model.SAMPLE_RATE / model.SINE_SAMPLES
    figure, axes = plt.subplots(figsize=SIZE)
    axes.plot(1e-6 * bins[1:], decibels[1:], color="tab:blue", linewidth=0.6)
    axes.set_xlabel("frequency, MHz")
    axes.set_ylabel("dB below the sine")
    axes.set_ylim(-130, 5)
    axes.set_title(f"model, {corner}, {1e-6 * frequency:.3f} MHz, ENOB {enob:.2f} bits", fontsize=9)
    axes.grid(True, linewidth=0.3)
    save(figure, out / "enob_spectrum.png")


def dnl_histogram(run, corner, out):
    """Worst DNL of each mismatch draw under both MIM statistics."""
    parameters = model_parameters(run, corner)
    inputs, start, step = model.ramp(parameters.vref)
    figure, axes = plt.subplots(figsize=SIZE)
    for statistic in (model.REFERENCE_STATISTIC, model.SIMULATED_STATISTIC):
        rng = np.random.default_rng(model.DRAW_SEED)
        worst = []
        for _ in range(model.DRAWS):
            stage = model.draw(parameters, rng, statistic)
            worst.append(model.static_linearity(stage, inputs, start, step).worst_dnl)
        worst = np.array(worst)
        share = 100 * np.mean(worst < model.DNL_LIMIT)
        axes.hist(worst, bins=np.arange(0, 1.05, 1 / 32), alpha=0.6,
                  label=f"MIM {statistic} %/sqrt(um2): {share:.1f} % below 0.5 LSB")
        print(f"{statistic} %: {share:.1f} % of draws below {model.DNL_LIMIT} LSB")
    axes.axvline(model.DNL_LIMIT, color="0.3", linewidth=0.8)
    axes.set_xlabel("worst |DNL| of a draw, LSB")
    axes.set_ylabel("draws")
    axes.set_title(f"model, {corner}, {model.DRAWS} draws", fontsize=9)
    axes.legend(fontsize=7)
    save(figure, out / "dnl_histogram.png")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", type=Path, help="spec folder of a sign-off run, such as build/signoff/gangsample/spec")
    parser.add_argument("--out", type=Path, default=Path(__file__).resolve().parent)
    arguments = parser.parse_args(argv)
    residue_transfer(arguments.run, "tt", arguments.out)
    step_settling(arguments.run, "tt", arguments.out)
    offset_histogram(arguments.run, arguments.out)
    enob_spectrum(arguments.run, "ss_cold", arguments.out)
    dnl_histogram(arguments.run, "tt", arguments.out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
