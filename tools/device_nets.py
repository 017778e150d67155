#!/usr/bin/env python3
import argparse
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
MOSFET = re.compile(r"sky130_fd_pr__[np]fet_", re.I)
GROUND = "0"
LINE_WIDTH = 100

# core: its top cell file, the fixture that instantiates it, and the generated save line and table
CORES = {
    "oshmix": ("cells/oshmix.sp", "benches/fixture.sp", "benches/abs_max_nets.sp", "benches/abs_max_devices.txt"),
    "oshmix_iq": ("cells/oshmix_iq.sp", "benches/fixture_iq.sp", "benches/iq_abs_max_nets.sp",
                  "benches/iq_abs_max_devices.txt"),
}


class NetlistError(Exception):
    pass


def statements(path):
    """Lines of a SPICE file with continuations joined and comments dropped."""
    if not path.is_file():
        raise NetlistError(f"{path}: file not found")
    joined = []
    for line in path.read_text().splitlines():
        line = line.split(";")[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not joined:
                raise NetlistError(f"{path}: continuation with nothing before it")
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line)
    return joined


def subcircuits(path, found=None):
    """Every .subckt in the file and the files it includes, by lower-case name: (ports, body)."""
    found = {} if found is None else found
    current = None
    for line in statements(path):
        words = line.split()
        keyword = words[0].lower()
        if keyword.startswith(".inc"):
            subcircuits(path.parent / words[1].strip("'\""), found)
        elif keyword == ".subckt":
            current = words[1].lower()
            found[current] = ([word.lower() for word in words[2:] if "=" not in word], [])
        elif keyword == ".ends":
            current = None
        elif current is not None:
            found[current][1].append(words)
    return found


def instance_nodes(words):
    """Nodes and model (or subcircuit) of an instance line, its parameters left off."""
    positional = [word for word in words[1:] if "=" not in word and word.lower() != "params:"]
    return [word.lower() for word in positional[:-1]], positional[-1].lower()


def bench_ports(fixture, cell):
    """The fixture's nets on each port of the core, by the core's port name."""
    for line in statements(fixture):
        words = line.split()
        if words[0].lower().startswith("x"):
            nodes, model = instance_nodes(words)
            if model == cell:
                return nodes
    raise NetlistError(f"{fixture}: no instance of {cell}")


def leaves(cells, cell, prefix, outside, path="", skip=()):
    """(device, cell, model, nets, words) of every kit device below cell, each net named as the deck
    probes it. Subcircuits named in skip are left out with everything below them."""
    _, body = cells[cell]

    def net(name):
        if name == GROUND:
            return GROUND
        return outside[name] if name in outside else f"{prefix}.{name}"

    for words in body:
        if not words[0].lower().startswith("x"):
            continue
        nodes, model = instance_nodes(words)
        name = f"{path}{words[0]}"
        if model in cells:
            if model in skip:
                continue
            child_ports = cells[model][0]
            if len(nodes) != len(child_ports):
                raise NetlistError(f"{name}: {len(nodes)} nodes on {model}, which has {len(child_ports)} ports")
            inner = {port: net(node) for port, node in zip(child_ports, nodes)}
            yield from leaves(cells, model, f"{prefix}.{words[0].lower()}", inner, f"{name}.", skip)
        else:
            yield name, cell, model, tuple(net(node) for node in nodes), words


def mosfets(cells, cell, prefix, outside):
    """(device, drain, gate, source) of every MOSFET below cell, each net named as the deck probes it."""
    for name, _, model, nets, _ in leaves(cells, cell, prefix, outside):
        if MOSFET.match(model):
            if len(nets) != 4:
                raise NetlistError(f"{name}: a MOSFET needs four nodes, not {len(nets)}")
            yield name, nets[0], nets[1], nets[2]


def core_devices(core):
    top, fixture, _, _ = CORES[core]
    cells = subcircuits(ROOT / top)
    if core not in cells:
        raise NetlistError(f"{top}: no .subckt {core}")
    nets = bench_ports(ROOT / fixture, core)
    ports = cells[core][0]
    if len(nets) != len(ports):
        raise NetlistError(f"{fixture}: {len(nets)} nodes on {core}, which has {len(ports)} ports")
    devices = list(mosfets(cells, core, "xdut", dict(zip(ports, nets))))
    if not devices:
        raise NetlistError(f"{top}: no MOSFET in {core}")
    return devices


def origin(core):
    top, fixture, _, _ = CORES[core]
    return f"Typed out by tools/device_nets.py from {top} and {fixture}. Edit the cells or the script, not this file."


def wrapped(first, words):
    """A SPICE line of the first word and the others, continued on + lines within LINE_WIDTH."""
    lines = []
    line = first
    for word in words:
        if len(line) + len(word) + 1 > LINE_WIDTH:
            lines.append(line)
            line = "+"
        line += " " + word
    lines.append(line)
    return "\n".join(lines) + "\n"


def save_line(core):
    nets = sorted({net for device in core_devices(core) for net in device[1:] if net != GROUND})
    header = f"* {origin(core)}\n* Every drain, gate and source net of the core's MOSFETs.\n"
    return header + wrapped("save", [f"v({net})" for net in nets])


def table(core):
    lines = [f"# {origin(core)}", f"# device, then its drain, gate and source net as the deck saves it ({GROUND} is ground)"]
    lines += [" ".join(device) for device in core_devices(core)]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="the drain, gate and source nets of every MOSFET of a core")
    parser.add_argument("core", choices=sorted(CORES))
    parser.add_argument("what", choices=("save", "table"),
                        help="the deck's save line or the measurement's device table")
    options = parser.parse_args(argv)
    try:
        text = save_line(options.core) if options.what == "save" else table(options.core)
    except NetlistError as error:
        print(f"device_nets: error: {error}", file=sys.stderr)
        return 1
    sys.stdout.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
