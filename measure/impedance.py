import math
import sys
from pathlib import Path

from measure import bench
from measure.bench import IF_HZ, NS, RF_HZ, SOURCE_OHM
from measure.waveform import EDGE_TOLERANCE, MeasureError

MODES = ("lp", "hl")
NODES = ("vpin_p", "vpin_n", "vsrc_p", "vsrc_n")
SIDE_OHM = SOURCE_OHM / 2.0  # source resistor on each pin
FREQUENCY_TOLERANCE = 1e-6  # relative, for finding the RF row of an AC record


def options(parser):
    bench.window_option(parser, (30.0, 40.0))
    parser.add_argument("--next-window", action="store_true",
                        help="also project over the next window of the same length and print the change")
    parser.add_argument("--prefix", default="impedance",
                        help="records are PREFIX_ac_MODE.txt and PREFIX_tran_MODE.txt (default: %(default)s)")


# AC RECORD
# wrdata writes each complex vector of an AC run as two columns under one name, real then imaginary.

def read_phasors(path, names, frequency=RF_HZ):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: file not found")

    with path.open() as handle:
        header = handle.readline().split()
        if not header or header[0] != "frequency":
            raise MeasureError(f"{path.name}: first line must be a header of names starting with 'frequency'")
        columns = {}
        for name in names:
            if name not in header:
                raise MeasureError(f"{path.name}: missing column {name} (header: {' '.join(header)})")
            real = header.index(name)
            if real + 1 >= len(header) or header[real + 1] != name:
                raise MeasureError(f"{path.name}: column {name} is not complex (no imaginary part beside it)")
            columns[name] = real

        for number, line in enumerate(handle, start=2):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != len(header):
                raise MeasureError(f"{path.name}:{number}: {len(fields)} fields where the header has {len(header)}")
            try:
                row = [float(field) for field in fields]
            except ValueError:
                raise MeasureError(f"{path.name}:{number}: not a number in row '{line.strip()[:60]}'")
            if not all(math.isfinite(value) for value in row):
                raise MeasureError(f"{path.name}:{number}: NaN or infinite value")
            if abs(row[0] - frequency) <= FREQUENCY_TOLERANCE * frequency:
                return {name: complex(row[index], row[index + 1]) for name, index in columns.items()}

    raise MeasureError(f"{path.name}: no row at {frequency / 1e9:g} GHz")


# IMPEDANCE

def differential_impedance(phasors, label):
    """V_diff over I_diff at the pins, with each pin current taken through its source resistor
    plus the AC drive current, which flows into rf_p and out of rf_n."""
    drive = phasors.get("idrive", 0.0)
    current_p = drive + (phasors["vsrc_p"] - phasors["vpin_p"]) / SIDE_OHM
    current_n = -drive + (phasors["vsrc_n"] - phasors["vpin_n"]) / SIDE_OHM
    current = (current_p - current_n) / 2.0
    if current == 0:
        raise MeasureError(f"{label}: no differential current into the pins")
    return (phasors["vpin_p"] - phasors["vpin_n"]) / current


def parallel_rc(impedance, label, frequency=RF_HZ):
    """Parallel resistance (ohm) and capacitance (F) of a passive, capacitive impedance."""
    if impedance == 0:
        raise MeasureError(f"{label}: no differential voltage at the pins")
    admittance = 1.0 / impedance
    if admittance.real <= 0 or admittance.imag <= 0:
        raise MeasureError(
            f"{label}: Y = {admittance.real * 1e3:.4g} {admittance.imag * 1e3:+.4g}j mS is not a parallel R and C "
            "(a current read with the wrong sign reads negative)"
        )
    return 1.0 / admittance.real, admittance.imag / (2.0 * math.pi * frequency)


def transient_phasors(wave, start, stop):
    periods = (stop - start) * IF_HZ
    if abs(periods - round(periods)) > EDGE_TOLERANCE * IF_HZ or round(periods) < 1:
        raise MeasureError(
            f"window {start / NS:g} to {stop / NS:g} ns is not a whole number of common periods of RF and LO "
            f"({1 / IF_HZ / NS:g} ns)"
        )
    return {name: complex(wave.project(name, RF_HZ, start, stop)) for name in NODES}


def relative_change(value, reference):
    return abs(value - reference) / reference


# FIGURES

def figures(folder, window_ns=(30.0, 40.0), next_window=False, prefix="impedance"):
    start, stop = window_ns[0] * NS, window_ns[1] * NS
    ac = {}
    tran = {}
    later = {}
    for mode in MODES:
        name = f"{prefix}_ac_{mode}.txt"
        phasors = read_phasors(Path(folder) / name, [*NODES, "idrive"])
        ac[mode] = parallel_rc(differential_impedance(phasors, name), name)

        name = f"{prefix}_tran_{mode}.txt"
        wave = bench.load(folder, name, NODES)
        tran[mode] = parallel_rc(differential_impedance(transient_phasors(wave, start, stop), name), name)
        if next_window:
            length = stop - start
            phasors = transient_phasors(wave, stop, stop + length)
            label = f"{name}, next window"
            later[mode] = parallel_rc(differential_impedance(phasors, label), label)

    values = {}
    for mode in MODES:
        values[f"r_ac_{mode}_ohm"] = ac[mode][0]
        values[f"c_ac_{mode}_ff"] = ac[mode][1] * 1e15
        values[f"r_tran_{mode}_ohm"] = tran[mode][0]
        values[f"c_tran_{mode}_ff"] = tran[mode][1] * 1e15
    values["method_difference_pct"] = 100.0 * max(
        relative_change(tran[mode][part], ac[mode][part]) for mode in MODES for part in (0, 1)
    )

    if next_window:
        for mode in MODES:
            values[f"r_next_{mode}_ohm"] = later[mode][0]
            values[f"c_next_{mode}_ff"] = later[mode][1] * 1e15
        values["window_change_pct"] = 100.0 * max(
            relative_change(later[mode][part], tran[mode][part]) for mode in MODES for part in (0, 1)
        )
    return values


def main(argv=None):
    return bench.run("measure.impedance", options, figures, argv)


if __name__ == "__main__":
    sys.exit(main())
