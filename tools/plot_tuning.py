#!/usr/bin/env python3
import sys

import numpy as np

from datasheet_plot import DATASHEET, SIGNOFF, dress, finish, netlist_source, open_figure, plot_runs
from figure_table import RecordError
from measure import tuning
from measure.waveform import MeasureError

RUNS = SIGNOFF / "sweeps.sim.tuning" / "spec"
OUTPUT = DATASHEET / "tuning.png"
COMMAND = "signoff sim sweeps/sweeps.toml tuning --corner tt"
CORNER = "tt"
MODES = ("lp", "hl")
OPERATING_MHZ = 2400


# READING

def collect(runs, corner=CORNER):
    """Gains by mode over tuning.FREQUENCIES_MHZ and the peak of each, projected again from the records."""
    folder = runs / "tuning" / corner
    if not folder.is_dir():
        raise RecordError(f"{folder}: no tuning run found")
    try:
        figures = tuning.figures(folder)
    except MeasureError as error:
        raise RecordError(f"{folder}: {error}")
    curves = {}
    for mode in MODES:
        curves[mode] = {
            "gains": np.array([figures[f"gain_{mode}_{mhz}_db"] for mhz in tuning.FREQUENCIES_MHZ]),
            "peak_mhz": figures[f"peak_{mode}_mhz"],
            "peak_db": figures[f"peak_gain_{mode}_db"],
            "operating_db": figures[f"gain_{mode}_{OPERATING_MHZ}_db"],
        }
    return curves


def read(runs):
    return collect(runs), netlist_source(runs)


def report(curves, source):
    print("mode  peak (MHz)  highest gain (dB)  gain at 2.4 GHz (dB)")
    for mode in MODES:
        curve = curves[mode]
        print(f"{mode.upper():4}  {curve['peak_mhz']:10.1f}  {curve['peak_db']:17.2f}  {curve['operating_db']:20.2f}")
    print(f"from the {source}")


# PLOT

def plot(curves, source, output):
    colours = {"lp": "tab:blue", "hl": "tab:orange"}
    figure, axes = open_figure()
    for mode in MODES:
        curve = curves[mode]
        axes.plot(tuning.FREQUENCIES_MHZ, curve["gains"], marker="o", markersize=4, color=colours[mode],
                  label=mode.upper())
        axes.axvline(curve["peak_mhz"], color=colours[mode], linestyle=":", linewidth=1.0,
                     label=f"{mode.upper()} peak, {curve['peak_mhz']:.0f} MHz")
    axes.axvline(OPERATING_MHZ, color="black", linestyle="--", linewidth=0.8, label="operating point, 2.4 GHz")
    title = f"Gain against RF frequency, LO 100 MHz below, RF -30 dBm at the pins, {CORNER}, 1.8 V, 27 C, {source}"
    dress(axes, title, "RF frequency (MHz)", "conversion gain (dB)", legend={"fontsize": 9, "loc": "lower center"})
    finish(figure, COMMAND, output)


def main(argv=None):
    return plot_runs(argv, "plot_tuning", "conversion gain against RF frequency, both modes", RUNS, OUTPUT,
                     read, report, plot)


if __name__ == "__main__":
    sys.exit(main())
