import argparse
import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from measure.bench import LO_HZ
from measure.waveform import EDGE_TOLERANCE, MeasureError, read

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
from device_nets import NetlistError, bench_ports, leaves, statements, subcircuits, wrapped  # noqa: E402

MODULE = "measure.generators"
PHASES = 64
STEP = 1.0 / (PHASES * LO_HZ)  # TS, one phase of the LO period
BOLTZMANN = 1.380649e-23
SOURCE_KELVIN = 290.0  # the noise figure's reference temperature
SIZING_HZ = 2.3e9
CHECK_HZ = 100e6
WHITE_TOLERANCE = 0.05  # largest change of the white part from 2.3 GHz to 100 MHz
GROUND = "0"
GROUPS = ("source", "coils", "pair_cascodes", "quad_sinks", "switches", "if_loads", "followers")

# ngspice 45 places each trrandom breakpoint one minimum break (1e-10 of the largest step) short of
# a whole step after the last one. A PWL corner of the amplitude on the same phase would land a hair
# from it and stall the time step, and corners half a phase off double the time points. So each
# generator reads its amplitude from a table of the LO phase in its own B-source, which sets no
# breakpoint, and only the random draws step.
PHASE_NODE = "lo_phase"

CORES = {
    "oshmix": ("cells/oshmix.sp", "benches/noise_fixture.sp"),
    "oshmix_iq": ("cells/oshmix_iq.sp", "benches/noise_fixture_iq.sp"),
}

# cell, instance name and group of every signal-path device
ROLES = [
    (r"gm_pair", r"xm(pair|cas)_|xrg_", "pair_cascodes"),
    (r"quad(_half)?", r"xmsink_", "quad_sinks"),
    (r"quad(_half)?", r"xmsw_|xrlo_", "switches"),
    (r"if_load(_double)?", r"xrload_", "if_loads"),
    (r"if_buffer(_iq)?", r"xm(follow|sink)_", "followers"),
]
BIAS_CELLS = {"bias"}
MOSFET = re.compile(r"sky130_fd_pr__[np]fet_", re.I)
RESISTOR = re.compile(r"sky130_fd_pr__res_", re.I)
CAPACITOR = re.compile(r"sky130_fd_pr__cap_", re.I)

# fixture resistor, group and temperature (None for the circuit's own)
FIXTURE_RESISTORS = [
    ("rrf_p", "source", SOURCE_KELVIN),
    ("rrf_n", "source", SOURCE_KELVIN),
    ("rcoil_p", "coils", None),
    ("rcoil_n", "coils", None),
]


class GeneratorError(MeasureError):
    pass


@dataclass
class Generator:
    name: str
    group: str
    kind: str  # mosfet, resistor or fixture
    model: str
    terminals: tuple  # drain, gate, source and body, or both ends and body, or both ends
    parameters: tuple
    members: tuple
    ohm: float = 0.0
    kelvin: float = None

    @property
    def count(self):
        return len(self.members)

    @property
    def plus(self):
        return self.terminals[0]

    @property
    def minus(self):
        return self.terminals[2] if self.kind == "mosfet" else self.terminals[1]


# DEVICES

def group_of(cell, device):
    for cell_pattern, device_pattern, group in ROLES:
        if re.fullmatch(cell_pattern, cell) and re.match(device_pattern, device.lower()):
            return group
    raise GeneratorError(f"{device} in {cell}: no generator group for this device")


def kit_devices(cells, cell, prefix, outside):
    """(path, cell, model, nets, parameters) of every kit MOSFET and resistor below cell, the bias
    block left out."""
    try:
        for name, owner, model, nets, words in leaves(cells, cell, prefix, outside, skip=BIAS_CELLS):
            if MOSFET.match(model) or RESISTOR.match(model):
                yield name, owner, model, nets, tuple(word for word in words[1:] if "=" in word)
            elif not CAPACITOR.match(model):
                raise GeneratorError(f"{name}: unknown model {model}")
    except NetlistError as error:
        raise GeneratorError(str(error)) from None


def generator_name(members):
    """The first member's path, less the finger index when there are several."""
    name = members[0].lower().replace(".", "_")
    if len(members) > 1:
        name = re.sub(r"_?\d+$", "", name)
    return name


def signal_path(top, core, fixture):
    """One generator for every set of parallel kit devices on the signal path of a core."""
    try:
        cells = subcircuits(Path(top))
        if core not in cells:
            raise GeneratorError(f"{top}: no .subckt {core}")
        nets = bench_ports(Path(fixture), core)
    except NetlistError as error:
        raise GeneratorError(str(error)) from None
    ports = cells[core][0]
    if len(nets) != len(ports):
        raise GeneratorError(f"{fixture}: {len(nets)} nodes on {core}, which has {len(ports)} ports")

    # The switch and resistor dummies have both channel ends on one net, so they put no noise
    # current into any node and are left out.
    sets = {}
    for path, cell, model, terminals, parameters in kit_devices(cells, core, "xdut", dict(zip(ports, nets))):
        kind = "mosfet" if MOSFET.match(model) else "resistor"
        if len(terminals) != (4 if kind == "mosfet" else 3):
            raise GeneratorError(f"{path}: {len(terminals)} nodes on {model}")
        if terminals[0] == terminals[2 if kind == "mosfet" else 1]:
            continue
        key = (model, terminals, tuple(sorted(word.lower() for word in parameters)))
        if key not in sets:
            sets[key] = (kind, group_of(cell, path.split(".")[-1]), parameters, [])
        sets[key][3].append(path)

    generators = [Generator(generator_name(members), group, kind, model, terminals, parameters, tuple(members))
                  for (model, terminals, _), (kind, group, parameters, members) in sets.items()]
    names = [generator.name for generator in generators]
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise GeneratorError(f"{top}: two generators named {', '.join(repeated)}")
    return generators


def fixture_statements(path):
    lines = []
    for line in statements(path):
        words = line.split()
        if words[0].lower().startswith(".inc"):
            lines += fixture_statements(path.parent / words[1].strip("'\""))
        else:
            lines.append(line)
    return lines


def fixture_resistors(fixture):
    try:
        lines = fixture_statements(Path(fixture))
    except NetlistError as error:
        raise GeneratorError(str(error)) from None
    elements = {line.split()[0].lower(): line.split() for line in lines}
    generators = []
    for name, group, kelvin in FIXTURE_RESISTORS:
        if name not in elements:
            raise GeneratorError(f"{fixture}: no resistor {name}")
        words = elements[name]
        try:
            ohm = float(words[3])
        except (IndexError, ValueError):
            raise GeneratorError(f"{fixture}: {name} needs a plain value in ohms, not {' '.join(words[3:])}") from None
        terminals = tuple(node.lower() for node in words[1:3])
        generators.append(Generator(name, group, "fixture", "r", terminals, (), (words[0],), ohm, kelvin))
    return generators


def core_generators(core):
    if core not in CORES:
        raise GeneratorError(f"unknown core {core}")
    top, fixture = (ROOT / path for path in CORES[core])
    return fixture_resistors(fixture) + signal_path(top, core, fixture)


# BIAS RECORD

@dataclass
class Biases:
    start: float  # time of phase 0, a whole number of LO periods
    voltages: dict  # generator name: terminal voltages, one row a phase


def biased(generators):
    return [generator for generator in generators if generator.kind != "fixture"]


def nets(generators):
    return sorted({net for generator in biased(generators) for net in generator.terminals if net != GROUND})


def save_line(generators):
    return wrapped("save", [f"v({net})" for net in nets(generators)])


def record_line(generators, record):
    return wrapped(f"wrdata {record}", [f"v({net})" for net in nets(generators)])


def column(header, net):
    for name in header:
        if name.lower() in (net, f"v({net})"):
            return name
    return None


def period_start(time, start):
    period = 1.0 / LO_HZ
    first, last = time[0], time[-1]
    if start is None:
        periods = math.floor(last / period + 1e-6) - 1
        start = periods * period
        if periods < 0 or start < first - EDGE_TOLERANCE:
            raise GeneratorError(f"the record holds {(last - first) * 1e9:.3f} ns, not one whole LO period "
                                 f"from a multiple of {period * 1e9:.4f} ns")
        return start
    if abs(start / period - round(start / period)) > 1e-6:
        raise GeneratorError(f"phase 0 at {start * 1e9:g} ns is not a whole number of LO periods")
    if start < first - EDGE_TOLERANCE or start + period > last + EDGE_TOLERANCE:
        raise GeneratorError(f"the LO period from {start * 1e9:g} ns is not inside the record "
                             f"({first * 1e9:g} to {last * 1e9:g} ns)")
    return start


def read_biases(path, generators, start=None):
    """Terminal voltages of every biased generator at the 64 phases of one LO period of a record,
    the last whole one unless start gives it."""
    path = Path(path)
    if not path.is_file():
        raise GeneratorError(f"{path}: bias record not found")
    with path.open() as handle:
        header = handle.readline().split()
    columns = {net: column(header, net) for net in nets(generators)}
    missing = [net for net, name in columns.items() if name is None]
    if missing:
        raise GeneratorError(f"{path.name}: no column for net {', '.join(missing)}")
    try:
        wave = read(path, ["time", *columns.values()])
    except MeasureError as error:
        raise GeneratorError(str(error)) from None

    # A record coarser than one sample a phase cannot place the phases, so it is refused.
    start = period_start(wave.time, start)
    stop = start + PHASES * STEP
    inside = wave.time[(wave.time > start) & (wave.time < stop)]
    widest = np.max(np.diff(np.concatenate([[start], inside, [stop]])))
    if widest > 1.01 * STEP:
        raise GeneratorError(f"{path.name}: steps up to {widest * 1e12:.2f} ps in the LO period, longer than "
                             f"a phase ({STEP * 1e12:.2f} ps)")

    phases = start + STEP * np.arange(PHASES)
    levels = {GROUND: np.zeros(PHASES)}
    for net, name in columns.items():
        levels[net] = np.interp(phases, wave.time, wave[name])
    voltages = {generator.name: np.column_stack([levels[net] for net in generator.terminals])
                for generator in biased(generators)}
    return Biases(start, voltages)


# SIZING

@dataclass
class Sizing:
    psd: dict  # generator name: white current PSD of one member at each phase, A^2/Hz, at the LO
    check: dict  # the same at 100 MHz
    current: dict  # generator name: current into the plus terminal at each phase
    origin: str


def bias_levels(generator, voltages):
    """Terminal voltages at each phase, or one row for a resistor or a bias that holds over the period."""
    if generator.kind == "resistor" or np.ptp(voltages, axis=0).max() < 1e-6:
        return voltages.mean(axis=0, keepdims=True)
    return voltages


def sizing_deck(generators, biases, header):
    """Each device alone between ideal sources, its plus terminal's source sensed into a chain of
    1 V/A outputs, and one op and .noise a phase with the sources altered in between."""
    lines = ["Noise generator sizing, every device alone at its recorded bias",
             f".include {Path(header).resolve()}", "", "Vnzin nzin 0 dc 0 ac 1", ""]
    output = GROUND
    levels = {}
    for index, generator in enumerate(generators):
        name = f"nz{index}"
        if generator.kind == "fixture":
            if generator.kelvin is not None:
                continue
            lines.append(f"V{name}t0 {name}t0 0 dc 0")
            lines.append(f"R{name} {name}t0 0 {generator.ohm:.12g}")
        else:
            levels[index] = bias_levels(generator, biases.voltages[generator.name])
            nodes = []
            for terminal, volts in enumerate(levels[index][0]):
                lines.append(f"V{name}t{terminal} {name}t{terminal} 0 dc {volts:.9g}")
                nodes.append(f"{name}t{terminal}")
            lines.append(f"X{name} {' '.join(nodes)} {generator.model} {' '.join(generator.parameters)}")
        lines.append(f"H{name} {name}sum {output} V{name}t0 1")
        output = f"{name}sum"

    # Each noise analysis adds a spectrum plot and an integrated one, so phase k reads noise 2k+1.
    phases = PHASES if any(len(rows) > 1 for rows in levels.values()) else 1
    lines += ["", ".control", "set num_threads=1", "set filetype=ascii", "set appendwrite"]
    for phase in range(phases):
        for index, rows in levels.items():
            if phase and len(rows) > 1:
                for terminal, volts in enumerate(rows[phase]):
                    if volts != rows[phase - 1][terminal]:
                        lines.append(f"alter vnz{index}t{terminal} dc = {volts:.9g}")
        lines += ["op", "write sizing_op.raw", f"noise v({output}) Vnzin lin 2 {CHECK_HZ:g} {SIZING_HZ:g} 1",
                  f"setplot noise{2 * phase + 1}", "write sizing_noise.raw"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines), phases


def read_raw(path):
    """Names and values (one row a point) of every plot of an ASCII raw file."""
    path = Path(path)
    if not path.is_file():
        raise GeneratorError(f"{path}: raw file not found")
    plots = []
    for block in re.split(r"^(?=Title:)", path.read_text(), flags=re.M):
        if not block.strip():
            continue
        lines = block.splitlines()
        try:
            count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
            first = lines.index("Variables:") + 1
            names = [lines[first + number].split()[1].lower() for number in range(count)]
            values = lines.index("Values:") + 1
            numbers = np.array([float(word) for line in lines[values:] for word in line.split()])
        except (StopIteration, ValueError, IndexError):
            raise GeneratorError(f"{path.name}: not an ASCII raw file") from None
        if numbers.size == 0 or numbers.size % (count + 1):
            raise GeneratorError(f"{path.name}: {numbers.size} values for {count} variables")
        plots.append((names, numbers.reshape(-1, count + 1)[:, 1:]))
    if not plots:
        raise GeneratorError(f"{path.name}: no plot")
    return plots


def contributions(names):
    """Columns of each sized device's noise vectors, by generator index."""
    found = {}
    for number, vector in enumerate(names):
        match = re.match(r"onoise(?:\.\w+|_\w+)?\.xnz(\d+)\.|onoise_rnz(\d+)(?:_|$)", vector)
        if match:
            found.setdefault(int(match.group(1) or match.group(2)), []).append(number)
    return found


def white_psd(names, values, columns):
    """Total less flicker of one device from its noise vectors (V/sqrt(Hz) through 1 V/A). A vector
    that others extend (rbody of rbody_thermal) is a total, and one ending in 1overf is flicker."""
    labels = [names[number] for number in columns]
    totals = [number for number, label in zip(columns, labels)
              if any(other.startswith(label + ".") or other.startswith(label + "_") for other in labels)]
    flicker = [number for number, label in zip(columns, labels) if label.endswith("1overf")]
    if not totals:
        raise GeneratorError(f"no total among the noise vectors {', '.join(labels)}")
    return np.sum(values[:, totals] ** 2, axis=1) - np.sum(values[:, flicker] ** 2, axis=1)


def run_ngspice(folder, deck, text):
    folder = Path(folder)
    for stale in folder.glob(f"{Path(deck).stem}_*.raw"):
        stale.unlink()
    (folder / deck).write_text(text)
    result = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / Path(deck).with_suffix(".log")).write_text(log)
    trouble = [line for line in log.splitlines() if re.match(r"\s*error", line, re.I) or "aborted" in line.lower()]
    if result.returncode != 0 or trouble:
        raise GeneratorError(f"{deck}: ngspice failed: {trouble[0] if trouble else f'exit {result.returncode}'}")


def size(generators, biases, header, folder, origin=""):
    """White current PSD of one member of every generator at each phase, from the kit's own .noise."""
    header = Path(header)
    if not header.is_file():
        raise GeneratorError(f"{header}: header not found")
    text, phases = sizing_deck(generators, biases, header)
    run_ngspice(folder, "sizing.sp", text)
    spectra = read_raw(Path(folder) / "sizing_noise.raw")
    points = read_raw(Path(folder) / "sizing_op.raw")
    if len(spectra) != phases or len(points) != phases:
        raise GeneratorError(f"sizing: {len(spectra)} noise and {len(points)} op plots for {phases} phases")
    names = spectra[0][0]
    if "frequency" not in names or not np.allclose(spectra[0][1][:, names.index("frequency")],
                                                   [CHECK_HZ, SIZING_HZ], rtol=1e-9):
        raise GeneratorError("sizing_noise.raw: not a noise plot at 100 MHz and 2.3 GHz")
    columns = contributions(names)

    psd, check, current = {}, {}, {}
    for index, generator in enumerate(generators):
        if generator.kind == "fixture" and generator.kelvin is not None:
            white = np.full((2, PHASES), 4.0 * BOLTZMANN * generator.kelvin / generator.ohm)
            amps = np.full(PHASES, np.nan)
        else:
            if index not in columns:
                raise GeneratorError(f"{generator.name}: no noise of it in the .noise output")
            steady = generator.kind == "fixture" or len(bias_levels(generator, biases.voltages[generator.name])) == 1
            read_from = [0] * PHASES if steady else range(PHASES)
            white = np.column_stack([white_psd(*spectra[phase], columns[index]) for phase in read_from])
            branch = f"i(vnz{index}t0)"
            amps = np.array([-points[phase][1][0, points[phase][0].index(branch)] for phase in read_from])

        # The kit can give a device negative thermal noise in some states, which no generator can carry.
        lowest = white.min()
        if not np.all(np.isfinite(white)) or lowest < -1e-9 * max(white.max(), 1e-40):
            raise GeneratorError(f"{generator.name}: white noise of {lowest:.3e} A^2/Hz from the kit's .noise")
        psd[generator.name] = np.maximum(white[1], 0.0)
        check[generator.name] = np.maximum(white[0], 0.0)
        current[generator.name] = amps

    sizing = Sizing(psd, check, current, origin)
    change, name = frequency_spread(sizing)
    if change > WHITE_TOLERANCE:
        raise GeneratorError(f"{name}: the white noise changes by {change:.1%} from 2.3 GHz to 100 MHz")
    return sizing


def frequency_spread(sizing, floor=1e-3):
    """Largest relative change of the white PSD from 2.3 GHz to 100 MHz and its generator, over the
    phases whose PSD is above floor times the generator's largest."""
    worst = (0.0, None)
    for name, psd in sizing.psd.items():
        significant = psd > floor * psd.max()
        if not significant.any():
            continue
        change = np.max(np.abs(sizing.check[name][significant] / psd[significant] - 1.0))
        if change > worst[0]:
            worst = (float(change), name)
    return worst


# NETLIST

def amplitudes(psd, count):
    """Table values of a generator. The unit Gaussian held for TS has a one-sided PSD of 2 TS at low frequency."""
    return np.sqrt(count * np.asarray(psd) / (2.0 * STEP))


def generator_lines(generator, values):
    name = generator.name
    random = f"Vrnd_{name} rnd_{name} 0 dc 0 trrandom(2 {STEP:.17g} 0 1 0)"
    current = f"Bgen_{name} {generator.plus} {generator.minus} i=v(rnd_{name})*"
    if np.ptp(values) == 0.0:
        return [random, f"{current}{values[0]:.6e}"]
    points = [f"{phase * STEP:.17g}, {value:.6e}," for phase, value in enumerate(values)]
    points.append(f"{PHASES * STEP:.17g}, {values[0]:.6e})")
    return [random, wrapped(f"{current}pwl(v({PHASE_NODE}),", points).rstrip("\n")]


def phase_lines():
    period = PHASES * STEP
    return ["* LO PHASE",
            f"Bphase {PHASE_NODE} 0 v=time-{period:.17g}*floor(time/{period:.17g})",
            f"Rphase {PHASE_NODE} 0 1meg"]


def netlist(generators, sizing, groups=None):
    groups = GROUPS if groups is None else tuple(groups)
    unknown = [group for group in groups if group not in GROUPS]
    if unknown:
        raise GeneratorError(f"unknown group {', '.join(unknown)} (groups: {', '.join(GROUPS)})")
    change, _ = frequency_spread(sizing)
    lines = [f"* Noise generators sized from {sizing.origin or 'the kit noise model'}, white within "
             f"{change:.2%} from 100 MHz to 2.3 GHz", "", *phase_lines()]
    for group in groups:
        members = [generator for generator in generators if generator.group == group]
        if not members:
            continue
        lines += ["", f"* {group.upper().replace('_', ' ')}"]
        for generator in members:
            if generator.name not in sizing.psd:
                raise GeneratorError(f"{generator.name}: not sized")
            lines += generator_lines(generator, amplitudes(sizing.psd[generator.name], generator.count))
    return "\n".join(lines) + "\n"


# COMMAND

def main(argv=None):
    parser = argparse.ArgumentParser(prog=f"python3 -m {MODULE}",
                                     description="noise generators of a core sized by the kit's .noise")
    parser.add_argument("core", choices=sorted(CORES))
    parser.add_argument("record", nargs="?", help="wrdata record of the terminal nets, LO on, no noise")
    parser.add_argument("--save", action="store_true", help="print the save line of the terminal nets and stop")
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"),
                        help="models, temperature and supply (default: $SIGNOFF_HEADER)")
    parser.add_argument("--dir", default=".", help="folder of the sizing run (default: %(default)s)")
    parser.add_argument("--start-ns", type=float, help="phase 0 (default: the record's last whole LO period)")
    parser.add_argument("--groups", default=",".join(GROUPS), help="comma-separated groups (default: all)")
    parser.add_argument("--out", help="generator netlist (default: standard output)")
    options = parser.parse_args(argv)
    groups = options.groups.split(",")
    try:
        unknown = [group for group in groups if group not in GROUPS]
        if unknown:
            raise GeneratorError(f"unknown group {', '.join(unknown)} (groups: {', '.join(GROUPS)})")
        generators = core_generators(options.core)
        if options.save:
            sys.stdout.write(save_line(generators))
            return 0
        if not options.record or not options.header:
            raise GeneratorError("a record and a header are needed to size the generators")
        start = None if options.start_ns is None else options.start_ns * 1e-9
        biases = read_biases(options.record, generators, start)
        origin = (f"the kit's .noise under {Path(options.header).name} at the biases of "
                  f"{Path(options.record).name} from {biases.start * 1e9:.3f} ns")
        sizing = size(generators, biases, options.header, options.dir, origin)
        text = netlist(generators, sizing, groups)
    except MeasureError as error:
        print(f"{MODULE}: error: {error}", file=sys.stderr)
        return 1
    if options.out:
        Path(options.out).write_text(text)
    else:
        sys.stdout.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
