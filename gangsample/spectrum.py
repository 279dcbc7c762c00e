"""Dynamic figures of a coherently sampled sine"""

import math

import numpy as np


class SpectrumError(Exception):
    """A record that can't give a coherent spectrum."""


def coherent_cycles(length, sample_rate, frequency):
    """The odd whole number of input cycles nearest frequency in a record of length samples."""
    cycles = int(round(frequency / sample_rate * length))
    if cycles % 2 == 0:
        cycles += 1 if frequency / sample_rate * length >= cycles else -1
    check_coherent(length, cycles)
    return cycles


def check_coherent(length, cycles):
    if length < 16:
        raise SpectrumError(f"a record of {length} samples is too short")
    if not 0 < cycles < length / 2:
        raise SpectrumError(f"{cycles} cycles in {length} samples lie outside the first Nyquist zone")
    if math.gcd(length, cycles) != 1:
        raise SpectrumError(f"{cycles} cycles and {length} samples share a factor, so codes repeat")


def sinad_db(samples, cycles):
    """Signal to noise and distortion of a record holding exactly cycles periods, DC left out."""
    samples = np.asarray(samples, dtype=float)
    if not np.all(np.isfinite(samples)):
        raise SpectrumError("the record holds non-finite samples")
    check_coherent(len(samples), cycles)
    power = np.abs(np.fft.rfft(samples - samples.mean())) ** 2
    signal = power[cycles]
    # sum the other bins directly, since the total less the signal can round to zero or below
    rest = np.delete(power[1:], cycles - 1).sum()
    if signal <= 0:
        raise SpectrumError("the record holds no sine at its bin")
    if rest <= 0:
        raise SpectrumError("the record holds no noise, so its SINAD is unbounded")
    return 10 * math.log10(signal / rest)


def enob_bits(samples, cycles):
    """Effective number of bits from the SINAD, as 6.02 N + 1.76 dB for an ideal quantizer."""
    return (sinad_db(samples, cycles) - 1.76) / 6.02


def harmonic_bin(harmonic, cycles, length):
    """The bin that a harmonic of a coherent sine folds into."""
    folded = (harmonic * cycles) % length
    return min(folded, length - folded)


def sine_figures(samples, cycles):
    """SNDR, HD2, HD3 and SFDR of a coherent sine record, DC left out."""
    samples = np.asarray(samples, dtype=float)
    sndr = sinad_db(samples, cycles)
    power = np.abs(np.fft.rfft(samples - samples.mean())) ** 2
    signal = power[cycles]
    spurs = np.delete(power[1:], cycles - 1)

    # A harmonic that folds onto DC or the signal itself can't be told apart.
    harmonics = {}
    for harmonic in (2, 3):
        index = harmonic_bin(harmonic, cycles, len(samples))
        if index in (0, cycles):
            raise SpectrumError(f"harmonic {harmonic} of {cycles} cycles in {len(samples)} samples folds onto bin {index}")
        harmonics[harmonic] = 10 * math.log10(max(power[index], 1e-300) / signal)
    return {"sndr_db": sndr, "hd2_dbc": harmonics[2], "hd3_dbc": harmonics[3],
            "sfdr_db": 10 * math.log10(signal / spurs.max())}
