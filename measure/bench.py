import argparse
import math
import os
import sys
from pathlib import Path

from measure.waveform import EDGE_TOLERANCE, MeasureError, read

RF_HZ = 2.4e9
IF_HZ = 100e6
LO_HZ = RF_HZ - IF_HZ
SOURCE_OHM = 100.0  # differential RF source
IF_LOAD_OHM = 1000.0  # differential IF load
LO_DBM = 0.0  # available power of the fixture's LO source
NS = 1e-9


def run_folder(directory):
    folder = directory or os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("no run folder: pass --dir or set SIGNOFF_DIR")
    folder = Path(folder)
    if not folder.is_dir():
        raise MeasureError(f"{folder}: run folder not found")
    return folder


def load(folder, name, columns):
    return read(Path(folder) / name, ["time", *columns])


# TONES

def rf_amplitude(wave, start, stop, rf_hz=RF_HZ):
    amplitude = abs(wave.project("vrf", rf_hz, start, stop))
    if amplitude == 0.0:
        raise MeasureError(f"{wave.path.name}: no RF tone in {start / NS:g} to {stop / NS:g} ns")
    return amplitude


def gain_db(wave, start, stop, rf_hz=RF_HZ, output="vif"):
    amplitude = abs(wave.project(output, IF_HZ, start, stop))
    if amplitude == 0.0:
        raise MeasureError(f"{wave.path.name}: no IF tone on {output} in {start / NS:g} to {stop / NS:g} ns")
    return 20.0 * math.log10(amplitude / rf_amplitude(wave, start, stop, rf_hz))


def input_power_dbm(wave, start, stop):
    amplitude = rf_amplitude(wave, start, stop)
    return 10.0 * math.log10(amplitude**2 / (2.0 * SOURCE_OHM) / 1e-3)


def power_dbm(amplitude, ohm):
    """Power of a tone of this peak amplitude across a resistance."""
    return 10.0 * math.log10(amplitude**2 / (2.0 * ohm) / 1e-3)


def tone_dbm(wave, column, frequency, start, stop, ohm):
    """Power of one tone of a differential voltage referred to a resistance."""
    amplitude = abs(wave.project(column, frequency, start, stop))
    if amplitude == 0.0:
        raise MeasureError(
            f"{wave.path.name}: no {frequency / 1e9:g} GHz tone on {column} in {start / NS:g} to {stop / NS:g} ns"
        )
    return power_dbm(amplitude, ohm)


# ISOLATION

def isolation(wave, start, stop, outputs=("vif",)):
    """LO at the RF pins and LO and RF at each IF output, in dB below the LO or the RF at the pins."""
    rf_dbm = input_power_dbm(wave, start, stop)
    figures = {"lo_rf": LO_DBM - tone_dbm(wave, "vrf", LO_HZ, start, stop, SOURCE_OHM)}
    for output in outputs:
        figures["lo_if", output] = LO_DBM - tone_dbm(wave, output, LO_HZ, start, stop, IF_LOAD_OHM)
        figures["rf_if", output] = rf_dbm - tone_dbm(wave, output, RF_HZ, start, stop, IF_LOAD_OHM)
    return figures


# WORST OF

def larger_magnitude(values):
    return max(abs(value) for value in values)


def lowest_of(waves, columns, start, stop):
    return min(wave.lowest(name, start, stop) for wave in waves for name in columns)


def highest_of(waves, columns, start, stop):
    return max(wave.highest(name, start, stop) for wave in waves for name in columns)


# COMMAND LINE

def window_option(parser, default):
    parser.add_argument(
        "--window-ns", nargs=2, type=float, default=list(default), metavar=("START", "STOP"),
        help="measurement window in ns (default: %(default)s)",
    )


def step_options(parser):
    parser.add_argument("--start-ns", type=float, default=15.0, help="start of the first step")
    parser.add_argument("--step-ns", type=float, default=15.0, help="length of each power step")
    parser.add_argument("--steps", type=int, default=None,
                        help="number of steps (default: every whole step in the record)")
    parser.add_argument("--window-ns", type=float, default=10.0,
                        help="projection window at the end of each step")


def command_environment(names=("DIR", "HEADER", "NETLIST")):
    """What signoff hands a command bench: the run folder, the header and netlist files, and
    any further SIGNOFF_ variables named."""
    environment = {name: os.environ.get(f"SIGNOFF_{name}") for name in names}
    missing = [f"SIGNOFF_{name}" for name, value in environment.items() if not value]
    if missing:
        raise MeasureError(f"{', '.join(missing)} not set, so this is not a signoff run")
    for name in ("HEADER", "NETLIST"):
        if name in environment and not Path(environment[name]).is_file():
            raise MeasureError(f"{environment[name]}: file not found")
    return environment


def report(module, figures):
    """Prints the figures that figures() returns, or its error. Returns the exit status."""
    try:
        values = figures()
        for name, value in values.items():
            if not math.isfinite(value):
                raise MeasureError(f"{name} is not a finite number")
    except MeasureError as error:
        print(f"{module}: error: {error}", file=sys.stderr)
        return 1

    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


def run(module, add_options, figures, argv=None):
    parser = argparse.ArgumentParser(prog=f"python3 -m {module}")
    parser.add_argument("--dir", help="run folder (default: $SIGNOFF_DIR)")
    add_options(parser)
    options = vars(parser.parse_args(argv))
    directory = options.pop("dir")
    return report(module, lambda: figures(run_folder(directory), **options))


def step_windows(wave, start_ns=15.0, step_ns=15.0, steps=None, window_ns=10.0):
    """Start and stop of the window at the end of each power step."""
    start, step, window = start_ns * NS, step_ns * NS, window_ns * NS
    if not 0 < window <= step:
        raise MeasureError(f"window of {window_ns:g} ns does not fit a step of {step_ns:g} ns")
    if steps is None:
        steps = int((wave.time[-1] - start + EDGE_TOLERANCE) // step)
    if steps < 3:
        raise MeasureError(f"{wave.path.name}: {steps} power steps, at least three are needed")

    ends = [start + (k + 1) * step for k in range(steps)]
    return [(end - window, end) for end in ends]


def power_steps(wave, start_ns=15.0, step_ns=15.0, steps=None, window_ns=10.0, output="vif"):
    """Pin input power (dBm) and conversion gain (dB) over the window at the end of each step."""
    windows = step_windows(wave, start_ns, step_ns, steps, window_ns)
    powers = [input_power_dbm(wave, start, stop) for start, stop in windows]
    gains = [gain_db(wave, start, stop, output=output) for start, stop in windows]
    return powers, gains


def one_db_point(powers, gains, label):
    """Small-signal gain from the first two steps, the interpolated 1 dB point and the step past it."""
    small_signal = (gains[0] + gains[1]) / 2.0
    target = small_signal - 1.0
    below = next((k for k in range(1, len(gains)) if gains[k] < target), None)
    if below is None:
        raise MeasureError(
            f"{label}gain never fell 1 dB below {small_signal:.2f} dB "
            f"(last step at {powers[-1]:.1f} dBm, {gains[-1]:.2f} dB)"
        )
    steps_past = len(gains) - below
    if steps_past < 2:
        raise MeasureError(
            f"{label}only {steps_past} step past the 1 dB point, the sweep must go at least two steps beyond it"
        )
    fraction = (target - gains[below - 1]) / (gains[below] - gains[below - 1])
    p1db = powers[below - 1] + fraction * (powers[below] - powers[below - 1])
    return small_signal, p1db, below


def warn(module, message):
    print(f"{module}: warning: {message}", file=sys.stderr)
