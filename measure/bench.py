import argparse
import math
import os
import sys
from pathlib import Path

from measure.waveform import EDGE_TOLERANCE, MeasureError, read

RF_HZ = 2.4e9
IF_HZ = 100e6
SOURCE_OHM = 100.0  # differential RF source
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


def gain_db(wave, start, stop, rf_hz=RF_HZ):
    output = abs(wave.project("vif", IF_HZ, start, stop))
    if output == 0.0:
        raise MeasureError(f"{wave.path.name}: no IF tone in {start / NS:g} to {stop / NS:g} ns")
    return 20.0 * math.log10(output / rf_amplitude(wave, start, stop, rf_hz))


def input_power_dbm(wave, start, stop):
    amplitude = rf_amplitude(wave, start, stop)
    return 10.0 * math.log10(amplitude**2 / (2.0 * SOURCE_OHM) / 1e-3)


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


def run(module, add_options, figures, argv=None):
    parser = argparse.ArgumentParser(prog=f"python3 -m {module}")
    parser.add_argument("--dir", help="run folder (default: $SIGNOFF_DIR)")
    add_options(parser)
    options = vars(parser.parse_args(argv))
    directory = options.pop("dir")

    try:
        values = figures(run_folder(directory), **options)
        for name, value in values.items():
            if not math.isfinite(value):
                raise MeasureError(f"{name} is not a finite number")
    except MeasureError as error:
        print(f"{module}: error: {error}", file=sys.stderr)
        return 1

    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


def power_steps(wave, start_ns=15.0, step_ns=15.0, steps=None, window_ns=10.0):
    """Pin input power (dBm) and conversion gain (dB) over the window at the end of each step."""
    start, step, window = start_ns * NS, step_ns * NS, window_ns * NS
    if not 0 < window <= step:
        raise MeasureError(f"window of {window_ns:g} ns does not fit a step of {step_ns:g} ns")
    if steps is None:
        steps = int((wave.time[-1] - start + EDGE_TOLERANCE) // step)
    if steps < 3:
        raise MeasureError(f"{wave.path.name}: {steps} power steps, at least three are needed")

    ends = [start + (k + 1) * step for k in range(steps)]
    powers = [input_power_dbm(wave, end - window, end) for end in ends]
    gains = [gain_db(wave, end - window, end) for end in ends]
    return powers, gains


def warn(module, message):
    print(f"{module}: warning: {message}", file=sys.stderr)
