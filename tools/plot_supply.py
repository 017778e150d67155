#!/usr/bin/env python3
import re
import sys

from datasheet_plot import DATASHEET, SIGNOFF, dress, finish, netlist_source, open_figure, plot_runs
from figure_table import RecordError
from measure import conversion
from measure.waveform import MeasureError

RUNS = SIGNOFF / "datasheet_supply" / "spec"
OUTPUT = DATASHEET / "supply.png"
COMMAND = ("signoff sim signoff/oshmix.toml conversion --corner tt --at vdd=1.3,1.4,1.5,1.6,1.7,1.8,1.95 "
           "-j 2 --out build/signoff/datasheet_supply")
FOLDER = re.compile(r"^tt_vdd_(?P<vdd>\d+(\.\d+)?)$")
SUPPLIES = (1.3, 1.4, 1.5, 1.6, 1.7, 1.8, 1.95)
OPERATING = (1.5, 1.95)
MODES = ("lp", "hl")


# READING

def collect(runs):
    """Gain in dB by supply and mode, projected again from each run's records."""
    folders = sorted(runs.iterdir()) if runs.is_dir() else []
    if not folders:
        raise RecordError(f"{runs}: no supply runs found")
    gains = {}
    for folder in folders:
        match = FOLDER.match(folder.name)
        if not match:
            raise RecordError(f"{folder.name}: not a supply run folder")
        try:
            figures = conversion.figures(folder)
        except MeasureError as error:
            raise RecordError(f"{folder.name}: {error}")
        gains[float(match.group("vdd"))] = {mode: figures[f"gain_{mode}_db"] for mode in MODES}
    missing = [vdd for vdd in SUPPLIES if vdd not in gains]
    if missing:
        raise RecordError(f"{runs}: no run at {', '.join(f'{vdd:g}' for vdd in missing)} V")
    return {vdd: gains[vdd] for vdd in SUPPLIES}


def read(runs):
    return collect(runs / "conversion"), netlist_source(runs)


def report(gains, source):
    for vdd, row in gains.items():
        print(f"{vdd:4.2f} V: LP {row['lp']:.2f} dB, HL {row['hl']:.2f} dB")
    print(f"from the {source}")


# PLOT

def plot(gains, source, output):
    figure, axes = open_figure()
    axes.axvspan(*OPERATING, color="tab:green", alpha=0.1, label="operating range")
    for mode in MODES:
        axes.plot(SUPPLIES, [gains[vdd][mode] for vdd in SUPPLIES], marker="o", markersize=4, label=mode.upper())
    dress(axes, f"Gain against supply, RF -30 dBm at the pins, LO 0 dBm, tt, 27 C, {source}",
          "supply (V)", "conversion gain (dB)")
    finish(figure, COMMAND, output)


def main(argv=None):
    return plot_runs(argv, "plot_supply", "conversion gain against supply, both modes", RUNS, OUTPUT,
                     read, report, plot)


if __name__ == "__main__":
    sys.exit(main())
