"""Block runs that set the model's parameters"""

import concurrent.futures
import dataclasses
import math
import os
import re
import shlex
import subprocess
import sys
from pathlib import Path

import numpy as np

from .model import SA_GROUPS, Parameters
from .rawfile import read
from .sampling import SweepError, predict
from .sampling import parse as parse_sweep
from .spectrum import SpectrumError
from .waveform import WaveformError, crossings, sample

ROOT = Path(__file__).resolve().parents[1]
DECKS = ROOT / "benches" / "model"
KELVIN = 273.15
VREF = 1.0
# comparator noise at its budget of 10 mV 3 sigma, as ngspice devices are silent in transient
COMPARATOR_NOISE = 10e-3 / 3
# DAC settled this long after PHI1E falls, where the SA sample is read
SA_READ_DELAY = 20e-9
# a following stage samples d + 0.5 ns after CLK rises
READ_DELAY = 0.5e-9
MIM_MODEL = "sky130_fd_pr__cap_mim_m3_1"
# kit cells extracted from their layouts (make netlists), as the sign-off benches simulate them
CELL_LIBRARY = ROOT / "build" / "layout" / "kit_cells.spice"
CELL_PREFIX = "sky130_fd_sc_hd__"
PAIR_MODEL = "sky130_fd_pr__pfet_01v8_lvt"
# kit parameter of the threshold mismatch, V um over the root of W L mult
THRESHOLD_MISMATCH = "sw_mm_vth0_sky130_fd_pr__pfet_01v8_lvt"
FAILURE = re.compile(r"(?im)^\s*(error\b|.*simulation\(s\) aborted|.*timestep too small)")
FIGURE = re.compile(r"(?m)^\s*([A-Za-z_][\w.]*)\s*=\s*([-+0-9.eE]+)\s*$")


class RunError(Exception):
    """A block run that failed or gave no figure."""


@dataclasses.dataclass
class Corner:
    header: Path
    netlist: Path
    folder: Path
    name: str
    temperature: float
    vdd: float

    @classmethod
    def from_environment(cls):
        try:
            return cls(header=Path(os.environ["SIGNOFF_HEADER"]), netlist=Path(os.environ["SIGNOFF_NETLIST"]),
                       folder=Path(os.environ.get("SIGNOFF_DIR", ".")), name=os.environ.get("SIGNOFF_CORNER", "?"),
                       temperature=float(os.environ["SIGNOFF_TEMP"]), vdd=float(os.environ["SIGNOFF_VDD"]))
        except KeyError as missing:
            raise RunError(f"the environment has no {missing}, so the bench is not run by signoff") from None


# netlists

def logical_lines(text):
    """Lines with continuations joined and comments dropped."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line.rstrip())
    return lines


def include_path(line, folder):
    fields = line.split(None, 1)
    if len(fields) < 2 or fields[0].lower() != ".include":
        return None
    name = fields[1].strip().strip("'\"").replace("$ROOT", str(ROOT))
    path = Path(name)
    return path if path.is_absolute() else folder / path


def flatten(path, defined=frozenset()):
    """Text of a SPICE file with its includes inlined, less subcircuits named in defined."""
    path = Path(path)
    if not path.exists():
        raise RunError(f"{path} does not exist")
    lines, skipping = [], False
    for line in path.read_text().replace("$ROOT", str(ROOT)).splitlines():
        fields = line.split()
        if skipping:
            skipping = not (fields and fields[0].lower() == ".ends")
            continue
        if len(fields) >= 2 and fields[0].lower() == ".subckt" and fields[1].lower() in defined:
            skipping = True
            continue
        included = include_path(line, path.parent)
        if included is not None:
            lines.append(f"* {line.strip()}")
            lines.append(flatten(included, defined))
            continue
        lines.append(line)
    return "\n".join(lines)


@dataclasses.dataclass
class Device:
    subcircuit: str
    name: str
    nodes: list
    model: str
    parameters: dict
    line: str

    def number(self, key, default=None):
        value = self.parameters.get(key, default)
        if value is None:
            raise RunError(f"{self.name} in {self.subcircuit} has no {key}")
        return float(str(value).strip("'{}"))

    @property
    def multiplier(self):
        """The kit's own multiplier, which scales the mismatch draw; ngspice's m does not."""
        return self.number("mult", 1) * self.number("mf", 1)


def devices(text, model):
    """Every subcircuit instance of the model, with the subcircuit that holds it."""
    found, current = [], ""
    for line in logical_lines(text):
        try:
            fields = shlex.split(line)
        except ValueError:
            fields = line.split()
        keyword = fields[0].lower()
        if keyword == ".subckt":
            current = fields[1].lower()
        elif keyword == ".ends":
            current = ""
        elif keyword[0] == "x":
            positional = [field for field in fields[1:] if "=" not in field]
            if positional and positional[-1].lower() == model.lower():
                parameters = {}
                for field in fields[1:]:
                    key, equals, value = field.partition("=")
                    if equals:
                        parameters[key.lower()] = value
                found.append(Device(current, fields[0], [node.lower() for node in positional[:-1]],
                                    positional[-1], parameters, line))
    return found


def instanced(text):
    """Names of the subcircuits that X lines instance."""
    names = set()
    for line in logical_lines(text):
        if line.lstrip()[0] in "xX":
            try:
                fields = shlex.split(line)
            except ValueError:
                fields = line.split()
            positional = [field for field in fields[1:] if "=" not in field]
            if positional:
                names.add(positional[-1].lower())
    return names


def kit_cells(names):
    """Text of the kit's standard cells of these names, extracted from their layouts."""
    if not names:
        return ""
    if not CELL_LIBRARY.exists():
        raise RunError(f"the extracted kit cells {CELL_LIBRARY} do not exist (make netlists)")
    blocks, current = {}, None
    for line in CELL_LIBRARY.read_text().splitlines():
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt" and fields[1].lower() in names:
            current = fields[1].lower()
            blocks[current] = []
        if current:
            blocks[current].append(line)
            if fields and fields[0].lower() == ".ends":
                current = None
    missing = sorted(set(names) - set(blocks))
    if missing:
        raise RunError(f"{CELL_LIBRARY} has no {', '.join(missing)}")
    return "\n".join("\n".join(blocks[name]) for name in sorted(blocks))


def subcircuits(text):
    return {line.split()[1].lower() for line in logical_lines(text) if line.split()[0].lower() == ".subckt"}


def area(device):
    """Drawn area in um2 of one device, its multiplier included."""
    scale = 1e6 if device.number("w") < 1e-3 else 1.0
    return device.number("w") * scale * device.number("l") * scale * device.multiplier


# decks

def write_deck(corner, name, body, defined):
    """A deck in the run folder: title, the corner's header and netlist, then the body with its includes inlined."""
    path = corner.folder / f"{name}.sp"
    lines = body.splitlines()
    title, rest = lines[0], "\n".join(lines[1:])
    source = corner.folder / f"{name}.body"
    source.write_text(rest + "\n")
    flat = flatten(source, defined)
    source.unlink()

    # bring the kit cells that the body instances and the netlist lacks
    # The netlist holds only the kit cells of the listed blocks, and the
    # control logic's output buffers sit in an upper level.
    cells = {name for name in instanced(flat) - defined - subcircuits(flat) if name.startswith(CELL_PREFIX)}
    path.write_text(f"{title}\n.include {corner.header}\n.include {corner.netlist}\n{flat}\n{kit_cells(cells)}\n")
    return path


def run_decks(decks, jobs):
    """Run each deck in ngspice, side by side, and return its log text; any failure raises."""
    def run(deck):
        log, messages = deck.with_suffix(".log"), deck.with_suffix(".err")
        print(f"running {deck.name}", file=sys.stderr, flush=True)

        # Keep ngspice's messages apart from its output, because a message
        # written while output is buffered can land inside a printed line.
        with open(log, "w") as output, open(messages, "w") as errors:
            code = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, stdout=output,
                                  stderr=errors).returncode
        text = log.read_text(errors="replace")
        failure = FAILURE.search(text) or FAILURE.search(messages.read_text(errors="replace"))
        if code or failure:
            reason = failure[0].strip() if failure else f"exit {code}"
            raise RunError(f"{deck.name}: {reason} (see {log} and {messages})")
        print(f"finished {deck.name}", file=sys.stderr, flush=True)
        return text

    with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        return list(pool.map(run, decks))


def printed(text, names, source):
    """The named figures that a log prints as name = value."""
    values = {}
    for name, value in FIGURE.findall(text):
        values[name.lower()] = float(value)
    missing = [name for name in names if name not in values or not math.isfinite(values[name])]
    if missing:
        raise RunError(f"{source} prints no {', '.join(missing)}")
    return {name: values[name] for name in names}


# capacitors

def unit_groups(text):
    """MIM units of the MDAC (side, sampling 1 to 3 then feedback) and of the SA DAC (side, bit groups 4, 2, 1, termination)."""
    mims = devices(text, MIM_MODEL)

    # MDAC: four units on each summing node, the feedback unit named with an f
    mdac = []
    for node in ("sump", "sumn"):
        units = [device for device in mims if device.subcircuit == "mdac" and node in device.nodes]
        feedback = [device for device in units if device.name.lower().endswith("f")]
        sampling = sorted((device for device in units if device not in feedback), key=lambda device: device.name)
        if len(sampling) != 3 or len(feedback) != 1:
            raise RunError(f"the MDAC has {len(sampling)} sampling and {len(feedback)} feedback units on {node.upper()}")
        mdac.append(sampling + feedback)

    # SA DAC: eight units on each top plate, grouped by their bottom plates
    sa = []
    for node in ("topp", "topn"):
        units = [device for device in mims if node in device.nodes]
        bottoms = {}
        for device in units:
            bottom = [other for other in device.nodes if other != node][0]
            bottoms.setdefault(bottom, []).append(device)
        groups = sorted(bottoms.values(), key=len, reverse=True)
        if tuple(len(members) for members in groups) != SA_GROUPS:
            sizes = ", ".join(str(len(members)) for members in groups)
            raise RunError(f"the SA DAC has groups of {sizes} units on {node.upper()}, not 4, 2, 1, 1")
        sa.append([device for members in groups for device in members])
    return mdac, sa


def capacitors_deck(corner, units, defined):
    """A deck that reads every unit's capacitance at the corner."""
    instances, prints = [], []
    for index, device in enumerate(units):
        fields = device.line.split()
        nodes = [field for field in fields[1:] if "=" not in field][:-1]
        line = " ".join([f"xunit{index}", f"drive{index}", "0"] + fields[1 + len(nodes):])
        instances += [f"vunit{index} drive{index} 0 dc 0 ac 1", line]
        prints += [f"let unit{index}_f = imag(i(vunit{index}))/(2*pi*1e6)", f"print unit{index}_f"]
    template = (DECKS / "capacitors.sp").read_text()
    body = template.replace("@UNITS@", "\n".join(instances)).replace("@PRINTS@", "\n".join(prints))
    return write_deck(corner, "capacitors", body, defined)


def unit_values(log, count):
    values = printed(log, [f"unit{index}_f" for index in range(count)], "the capacitor run")
    return np.abs(np.array([values[f"unit{index}_f"] for index in range(count)]))


# offsets from the kit's device data

def threshold_mismatch(corner):
    """The kit's threshold mismatch coefficient of the lvt PMOS in V um, from the model files that the header reads."""
    seen, pending = set(), [corner.header]
    while pending:
        path = pending.pop()
        if path in seen or not path.exists():
            continue
        seen.add(path)
        text = path.read_text(errors="replace")
        match = re.search(rf"(?i){THRESHOLD_MISMATCH}\s*=\s*([-+0-9.eE]+)", text)
        if match:
            return float(match[1])
        for line in text.splitlines():
            fields = line.split()
            if fields and fields[0].lower() in (".include", ".lib", ".inc"):
                pending.append((path.parent / fields[1].strip("'\"")).resolve())
    raise RunError(f"the model files of {corner.header} hold no {THRESHOLD_MISMATCH}")


def pair_sigma(text, coefficient, subcircuit, gates):
    """Sigma of the threshold difference of the lvt PMOS pair whose gates are on the named nodes."""
    areas = []
    for gate in gates:
        fingers = [device for device in devices(text, PAIR_MODEL)
                   if device.subcircuit == subcircuit and len(device.nodes) == 4 and device.nodes[1] == gate]
        if not fingers:
            raise RunError(f"no {PAIR_MODEL} in {subcircuit} has its gate on {gate.upper()}")
        areas.append(sum(area(device) for device in fingers))
    return coefficient * math.sqrt(sum(1 / value for value in areas))


def comparator_pair_sigma(text, coefficient):
    """Comparator input pair, on the top plates of the drawn SA core or on the schematic comparator's inputs."""
    try:
        return pair_sigma(text, coefficient, "sa_core", ("topp", "topn"))
    except RunError:
        return pair_sigma(text, coefficient, "comparator", ("inp", "inn"))


# timing

def timing_figures(path):
    """Delays of both branches behind PHI1E, the SA attenuation, the residue offset and the amplify time."""
    waves = read(path, ["v(vdd)", "v(clk)", "v(sinp)", "v(sinn)", "v(phi1e)", "v(phi2)", "v(outp)", "v(outn)",
                        "v(xsa.topp)", "v(xsa.topn)"])
    time, half = waves["time"], float(waves["v(vdd)"][-1]) / 2
    source = waves["v(sinp)"] - waves["v(sinn)"]
    top = waves["v(xsa.topp)"] - waves["v(xsa.topn)"]
    residue = waves["v(outp)"] - waves["v(outn)"]
    falls = crossings(time, waves["v(clk)"], half, -1)
    rises = crossings(time, waves["v(clk)"], half, +1)
    sampling = crossings(time, waves["v(phi1e)"], half, -1)
    amplify = crossings(time, waves["v(phi2)"], half, +1)
    if len(falls) < 4:
        raise WaveformError(f"CLK falls {len(falls)} times, not 4")

    # read both branches in the last three cycles
    edges, sa_values, mdac_values, inputs, starts, reads = [], [], [], [], [], []
    for fall in falls[1:4]:
        edge = sampling[(sampling > fall) & (sampling < fall + 20e-9)]
        rise = rises[rises > fall]
        if not edge.size or not rise.size:
            raise WaveformError(f"no PHI1E fall or CLK rise after the CLK fall at {fall * 1e9:.1f} ns")
        read_at = rise[0] + (edge[0] - fall) + READ_DELAY
        start = amplify[(amplify > edge[0]) & (amplify < read_at)]
        if not start.size:
            raise WaveformError(f"PHI2 does not rise after the CLK fall at {fall * 1e9:.1f} ns")
        edges.append(edge[0] - fall)
        inputs.append(float(sample(time, source, edge[0])[0]))
        sa_values.append(float(sample(time, top, edge[0] + SA_READ_DELAY)[0]))
        mdac_values.append(float(sample(time, residue, read_at)[0]))
        starts.append(start[0])
        reads.append(read_at)

    # branch gains from the two still levels, delays from the ramp
    def delay(values, index_edge):
        gain = (values[0] - values[1]) / (inputs[0] - inputs[1])
        offset = (values[0] + values[1]) / 2 - gain * (inputs[0] + inputs[1]) / 2
        held = (values[2] - offset) / gain
        window = (time > falls[3] - 30e-9) & (time < falls[3] + 30e-9)
        order = np.argsort(source[window])
        moment = np.interp(held, source[window][order], time[window][order])
        return gain, offset, float(falls[3] + edges[index_edge] - moment)

    sa_gain, _, sa_delay = delay(sa_values, 2)
    mdac_gain, mdac_offset, mdac_delay = delay(mdac_values, 2)
    return {
        "sa_delay": sa_delay,
        "mdac_delay": mdac_delay,
        "sa_attenuation": -sa_gain,
        "mdac_gain": mdac_gain,
        "residue_offset": mdac_offset,
        "amplify_time": reads[2] - starts[2],
        "sampling_delay": edges[2],
    }


# delay curve

def delay_curve(text, vdd):
    """The delay curve at the corner's own supply from the text of the sweep run's sweep.txt."""
    try:
        curves = parse_sweep(text)
    except SweepError as error:
        raise RunError(f"the sweep run: {error}") from None
    for supply, curve in curves.items():
        if math.isclose(supply, vdd, abs_tol=1e-3):
            return curve
    found = ", ".join(f"{supply:g} V" for supply in sorted(curves))
    raise RunError(f"the sweep run holds curves at {found}, none at the corner's {vdd:g} V")


def curve_figures(curve):
    """The sine that the sweep predicts at the corner's supply."""
    try:
        predicted = predict(curve)
    except SpectrumError as error:
        raise RunError(f"the sweep's sine: {error}") from None
    return {"predicted_sndr_db": predicted["sndr_db"], "predicted_hd3_dbc": predicted["hd3_dbc"],
            "pin_capacitance_spread_pf": 1e12 * float(np.ptp(curve.pin_capacitance))}


# all block runs of one corner

def parameters(corner, jobs=3, extra=()):
    """Run the block decks (and any extra decks beside them) and return the model's parameters and the logs of the extra decks."""
    corner.folder.mkdir(parents=True, exist_ok=True)
    netlist = flatten(corner.netlist)
    defined = subcircuits(netlist)
    mdac_units, sa_units = unit_groups(netlist)
    units = [device for side in mdac_units + sa_units for device in side]

    # write the decks and run them side by side, the longest first
    decks = [write_deck(corner, name, body, defined) for name, body in extra]
    decks += [write_deck(corner, "timing", (DECKS / "timing.sp").read_text(), defined),
              write_deck(corner, "sweep", (DECKS / "sweep.sp").read_text(), defined),
              write_deck(corner, "loop", (DECKS / "loop.sp").read_text(), defined),
              capacitors_deck(corner, units, defined)]
    logs = run_decks(decks, jobs)
    extra_logs, (_, _, loop_log, capacitor_log) = logs[:len(extra)], logs[len(extra):]
    sweep_file = corner.folder / "sweep.txt"
    if not sweep_file.exists():
        raise RunError(f"the sweep run wrote no {sweep_file}")
    curve = delay_curve(sweep_file.read_text(errors="replace"), corner.vdd)

    # read the units, the loop and the timing
    values = unit_values(capacitor_log, len(units))
    mdac = values[:8].reshape(2, 4)
    sa = values[8:].reshape(2, sum(SA_GROUPS))
    mdac_areas = np.array([area(device) for side in mdac_units for device in side]).reshape(2, 4)
    sa_areas = np.array([area(device) for side in sa_units for device in side]).reshape(2, sum(SA_GROUPS))
    loop = printed(loop_log, ["pm_amplify_deg", "crossover_mhz", "beta", "ota_dc_gain_db", "loop_dc_gain_db",
                              "low_frequency_phase_deg"], "the loop run")
    if abs(loop["low_frequency_phase_deg"]) > 20:
        raise RunError(f"the amplify loop's low-frequency phase is {loop['low_frequency_phase_deg']:.1f} degrees")
    timing = timing_figures(corner.folder / "timing.raw")

    # parasitics from the feedback factor and the SA attenuation
    feedback = float(np.mean(mdac[:, 3]))
    summing_parasitic = feedback / loop["beta"] - float(np.mean(mdac.sum(axis=1)))
    coefficient = threshold_mismatch(corner)
    result = Parameters(
        vref=VREF,
        temperature=corner.temperature + KELVIN,
        mdac_units=mdac, mdac_areas=mdac_areas, sa_units=sa, sa_areas=sa_areas,
        summing_parasitic=summing_parasitic,
        sa_attenuation=timing["sa_attenuation"],
        ota_dc_gain=10 ** (loop["ota_dc_gain_db"] / 20),
        crossover=1e6 * loop["crossover_mhz"],
        phase_margin=loop["pm_amplify_deg"],
        amplify_time=timing["amplify_time"],
        aperture_delay=(timing["sa_delay"] + timing["mdac_delay"]) / 2,
        branch_difference=timing["sa_delay"] - timing["mdac_delay"],
        residue_offset=timing["residue_offset"],
        comparator_offset_sigma=comparator_pair_sigma(netlist, coefficient) / timing["sa_attenuation"],
        ota_offset_sigma=pair_sigma(netlist, coefficient, "ota", ("inp", "inn")),
        comparator_noise=COMPARATOR_NOISE,
        sweep_levels=curve.levels,
        sweep_delays=curve.delays,
    )
    block_figures = {"loop_dc_gain_db": loop["loop_dc_gain_db"], "mdac_gain": timing["mdac_gain"],
                     "sampling_delay_ns": 1e9 * timing["sampling_delay"],
                     "sa_delay_ns": 1e9 * timing["sa_delay"], "mdac_delay_ns": 1e9 * timing["mdac_delay"],
                     **curve_figures(curve)}
    return result, block_figures, extra_logs
