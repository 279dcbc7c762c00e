"""Stage model and its figures"""

import dataclasses
import math

import numpy as np

from . import linearity, spectrum
from .blocks import DELAY_MEAN_REACH, BackEnd, Mdac, SaAdc, Sampler, correct

OUTPUT_BITS = 10
SAMPLE_RATE = 4e6
SINE_FREQUENCY = 1.9e6
SINE_LEVEL_DB = -0.5
SINE_SAMPLES = 4096
DRAWS = 1000
DNL_LIMIT = 0.5
# the ramp of each draw overdrives both ends by 2 %, 32 points a code
RAMP_REACH = 1.02
RAMP_POINTS_PER_LSB = 32
# units of the SA DAC on each side: bits 2, 1 and 0, then the termination
SA_GROUPS = (4, 2, 1, 1)
# MIM matching of cap_mim_m3_1, sigma in % times the root of the area in um2
REFERENCE_STATISTIC = 2.8
SIMULATED_STATISTIC = 0.47
# fixed seeds
NOISE_SEED = 20261221
DRAW_SEED = 1000


@dataclasses.dataclass
class Parameters:
    """Figures of the block runs at one corner, in SI units."""
    vref: float
    temperature: float
    mdac_units: np.ndarray
    mdac_areas: np.ndarray
    sa_units: np.ndarray
    sa_areas: np.ndarray
    summing_parasitic: float
    sa_attenuation: float
    ota_dc_gain: float
    crossover: float
    phase_margin: float
    amplify_time: float
    aperture_delay: float
    branch_difference: float
    residue_offset: float
    comparator_offset_sigma: float
    ota_offset_sigma: float
    comparator_noise: float
    # sampled delay against the differential input level at the corner's supply, volts and seconds
    sweep_levels: np.ndarray = None
    sweep_delays: np.ndarray = None

    def figures(self):
        """Every parameter as a printed figure in the units of the benches."""
        sampler = self.stage().sampler
        curve = {}
        if sampler.curve is not None:
            levels = np.linspace(-DELAY_MEAN_REACH, DELAY_MEAN_REACH, 381)
            curve = {"sweep_mean_delay_ns": 1e9 * sampler.curve_mean,
                     "sweep_delay_spread_ns": 1e9 * float(np.ptp(sampler.variation(levels)))}
        return {
            "mdac_sampling_unit_ff": 1e15 * np.mean(self.mdac_units[:, :3]),
            "mdac_feedback_unit_ff": 1e15 * np.mean(self.mdac_units[:, 3]),
            "mdac_unit_area_um2": np.mean(self.mdac_areas),
            "sa_unit_ff": 1e15 * np.mean(self.sa_units),
            "sa_unit_area_um2": np.mean(self.sa_areas),
            "summing_parasitic_ff": 1e15 * self.summing_parasitic,
            "beta": self.stage().mdac.beta(),
            "sa_attenuation": self.sa_attenuation,
            "ota_dc_gain_db": 20 * math.log10(self.ota_dc_gain),
            "crossover_mhz": 1e-6 * self.crossover,
            "phase_margin_deg": self.phase_margin,
            "amplify_time_ns": 1e9 * self.amplify_time,
            "settling_error_ppm": 1e6 * self.stage().mdac.settling,
            "aperture_delay_ns": 1e9 * self.aperture_delay,
            "branch_delay_difference_ns": 1e9 * self.branch_difference,
            "residue_offset_mv": 1e3 * self.residue_offset,
            "comparator_offset_sigma_mv": 1e3 * self.comparator_offset_sigma,
            "ota_offset_sigma_mv": 1e3 * self.ota_offset_sigma,
            "comparator_noise_mv": 1e3 * self.comparator_noise,
            "sampling_noise_uv": 1e6 * sampler.noise,
            **curve,
        }

    def stage(self, mdac_units=None, sa_units=None, comparator_offset=0.0, ota_offset=0.0):
        """The stage with these units (those of the netlist by default) and offsets added to the measured ones."""
        mdac_units = self.mdac_units if mdac_units is None else mdac_units
        sa_units = self.sa_units if sa_units is None else sa_units
        return Stage(self, np.asarray(mdac_units), np.asarray(sa_units), comparator_offset, ota_offset)


class Stage:
    """Sampler, SA sub-ADC, MDAC and an ideal back end with digital correction."""

    def __init__(self, parameters, mdac_units, sa_units, comparator_offset, ota_offset):
        self.vref = parameters.vref
        self.sa = SaAdc(positive=group(sa_units[0]), negative=group(sa_units[1]),
                        parasitic=np.mean(np.sum(parameters.sa_units, axis=1)) * (1 / parameters.sa_attenuation - 1),
                        offset=comparator_offset, noise=parameters.comparator_noise)
        self.mdac = Mdac(sampling=mdac_units[:, :3], feedback=mdac_units[:, 3], parasitic=parameters.summing_parasitic,
                         dc_gain=parameters.ota_dc_gain, crossover=parameters.crossover,
                         phase_margin=parameters.phase_margin, amplify_time=parameters.amplify_time)

        # refer the measured residue offset to the OTA input of the nominal stage
        self.mdac.offset = parameters.residue_offset * nominal_beta(parameters) + ota_offset
        self.sampler = Sampler(aperture_delay=parameters.aperture_delay, branch_difference=parameters.branch_difference,
                               capacitance=mdac_units[0].sum() + parameters.summing_parasitic,
                               temperature=parameters.temperature, sweep_levels=parameters.sweep_levels,
                               sweep_delays=parameters.sweep_delays)
        self.back_end = BackEnd()

    def convert_samples(self, sa_input, mdac_input, rng=None):
        """Stage code, residue and 10-bit output for sampled inputs of each branch."""
        d = self.sa.convert(sa_input, self.vref, rng)
        residue = self.mdac.residue(mdac_input, d, self.vref)
        return d, residue, correct(d, self.back_end.convert(residue, self.vref))

    def convert(self, source, times, rng=None):
        """10-bit codes of source(t) sampled at the given edges."""
        sa_input, mdac_input = self.sampler.sample(source, times, rng)
        return self.convert_samples(sa_input, mdac_input, rng)[2]

    def front_end(self, source, times, rng=None):
        """(D Vref + residue) / 4 of source(t) sampled at the given edges, the input that a following stage sees."""
        sa_input, mdac_input = self.sampler.sample(source, times, rng)
        d, residue, _ = self.convert_samples(sa_input, mdac_input, rng)
        return (d * self.vref + residue) / 4


def group(units):
    """Capacitance of each SA DAC group from its units in order."""
    bounds = np.cumsum((0,) + SA_GROUPS)
    return np.array([units[bounds[k]:bounds[k + 1]].sum() for k in range(len(SA_GROUPS))])


def nominal_beta(parameters):
    """Feedback factor of the netlist's units, the mean of both sides."""
    units = np.asarray(parameters.mdac_units)
    return float(np.mean(units[:, 3] / (units.sum(axis=1) + parameters.summing_parasitic)))


def sine_record(parameters, seed=NOISE_SEED):
    """10-bit codes of a coherently sampled sine near full scale, its cycle count and frequency."""
    cycles = spectrum.coherent_cycles(SINE_SAMPLES, SAMPLE_RATE, SINE_FREQUENCY)
    frequency = cycles * SAMPLE_RATE / SINE_SAMPLES
    amplitude = parameters.vref * 10 ** (SINE_LEVEL_DB / 20)
    times = np.arange(SINE_SAMPLES) / SAMPLE_RATE
    codes = parameters.stage().convert(lambda t: amplitude * np.sin(2 * np.pi * frequency * t), times,
                                       np.random.default_rng(seed))
    return codes, cycles, frequency


def enob(parameters, seed=NOISE_SEED):
    """ENOB and SINAD of a coherently sampled sine near full scale, noise drawn from a fixed seed."""
    codes, cycles, frequency = sine_record(parameters, seed)
    sinad = spectrum.sinad_db(codes, cycles)
    return {"enob_bits": (sinad - 1.76) / 6.02, "sinad_db": sinad, "sine_mhz": 1e-6 * frequency}


def ramp(vref):
    """Inputs of the static ramp and its start and step in LSB above the bottom of the range."""
    lsb = 2 * vref / (1 << OUTPUT_BITS)
    step = lsb / RAMP_POINTS_PER_LSB
    inputs = np.arange(-RAMP_REACH * vref, RAMP_REACH * vref, step)
    return inputs, (inputs[0] + vref) / lsb, step / lsb


def static_linearity(stage, inputs, start, step):
    """DNL of one stage from its static ramp, both branches taking the same input."""
    codes = stage.convert_samples(inputs, inputs)[2]
    return linearity.from_ramp(codes, OUTPUT_BITS, start, step)


def draw(parameters, rng, statistic):
    """One stage with every MIM unit and both offsets drawn."""
    mdac_units, sa_units = np.asarray(parameters.mdac_units), np.asarray(parameters.sa_units)
    mdac_sigma = statistic / 100 / np.sqrt(parameters.mdac_areas)
    sa_sigma = statistic / 100 / np.sqrt(parameters.sa_areas)
    mdac_units = mdac_units * (1 + mdac_sigma * rng.standard_normal(mdac_units.shape))
    sa_units = sa_units * (1 + sa_sigma * rng.standard_normal(sa_units.shape))
    return parameters.stage(mdac_units, sa_units,
                            comparator_offset=parameters.comparator_offset_sigma * rng.standard_normal(),
                            ota_offset=parameters.ota_offset_sigma * rng.standard_normal())


def linearity_draws(parameters, statistic, draws=DRAWS, seed=DRAW_SEED):
    """Static linearity of each mismatch draw, from a fixed seed."""
    rng = np.random.default_rng(seed)
    inputs, start, step = ramp(parameters.vref)
    return [static_linearity(draw(parameters, rng, statistic), inputs, start, step) for _ in range(draws)]


def dnl_yield(parameters, statistic, draws=DRAWS, seed=DRAW_SEED):
    """Share of draws with every inner code present and |DNL| below the limit, and the median worst DNL."""
    results = linearity_draws(parameters, statistic, draws, seed)
    passed = sum(result.passes(DNL_LIMIT) for result in results)
    return 100.0 * passed / draws, float(np.median([result.worst_dnl for result in results]))


def figures(parameters):
    """Every figure of the model bench."""
    inputs, start, step = ramp(parameters.vref)
    nominal = static_linearity(parameters.stage(), inputs, start, step)
    reference_yield, reference_median = dnl_yield(parameters, REFERENCE_STATISTIC)
    simulated_yield, simulated_median = dnl_yield(parameters, SIMULATED_STATISTIC)
    return {
        **parameters.figures(),
        **enob(parameters),
        "nominal_dnl_lsb": nominal.worst_dnl,
        "nominal_missing_codes": len(nominal.missing),
        "nominal_offset_lsb": nominal.offset_lsb,
        "dnl_yield_pct": reference_yield,
        "dnl_median_worst_lsb": reference_median,
        "dnl_yield_simulated_statistic_pct": simulated_yield,
        "dnl_median_worst_simulated_statistic_lsb": simulated_median,
    }


def residue_differences(parameters, conversions):
    """Model residue less the transistors' at each conversion's input and code."""
    mdac = parameters.stage().mdac
    return [float(mdac.residue(item.vin, item.code, item.vref)) - item.residue for item in conversions]
