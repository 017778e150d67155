#!/usr/bin/env python3
import sys
from pathlib import Path

from datasheet_plot import DATASHEET, SIGNOFF, dress, finish, netlist_source, open_figure, plot_runs
from measure import bench, gain_power

RUNS = SIGNOFF / "datasheet.sim.gain_power"
OUTPUT = DATASHEET / "gain_power.png"
CORNERS = ("tt", "slow", "fast")
COLOURS = {"tt": "tab:blue", "slow": "tab:green", "fast": "tab:red"}
LINES = {"lp": "--", "hl": "-"}
COMMAND = ("signoff sim sweeps/datasheet.toml gain_power --corner C "
           "--out build/signoff/datasheet.sim.gain_power/C, for C in tt slow fast")


# READING

def run_folder(runs, corner):
    """Each corner runs with its own --out, because signoff sim empties its output folder first."""
    return bench.run_folder(Path(runs) / corner / "spec" / "gain_power" / corner)


def collect(runs, corners=CORNERS):
    curves = {}
    for corner in corners:
        folder = run_folder(runs, corner)
        for mode in gain_power.MODES:
            wave = gain_power.load(folder, mode)
            powers, gains = gain_power.sweep(wave)
            small_signal, p1db, _ = gain_power.one_db_point(powers, gains, f"{corner} {wave.path.name}")
            curves[corner, mode] = {"powers": powers, "gains": gains, "small_db": small_signal, "p1db_dbm": p1db}
    return curves


def read(runs):
    return collect(runs), netlist_source(runs, "*/spec/gain_power/*/cells.spice")


def report(curves, source):
    for (corner, mode), curve in curves.items():
        print(f"{corner:>4} {mode}: small-signal gain {curve['small_db']:.2f} dB, "
              f"input P1dB {curve['p1db_dbm']:.2f} dBm")
    print(f"from the {source}")


# PLOT

def plot(curves, source, output):
    figure, axes = open_figure()
    for (corner, mode), curve in curves.items():
        colour = COLOURS.get(corner)
        axes.plot(curve["powers"], curve["gains"], LINES[mode], color=colour, marker=".",
                  label=f"{mode.upper()}, {corner}")
        axes.plot(curve["p1db_dbm"], curve["small_db"] - 1.0, "o", color=colour,
                  markerfacecolor="none", markersize=9)
    axes.plot([], [], "o", color="black", markerfacecolor="none", label="input P1dB")
    dress(axes, f"Conversion gain against RF input power, LO 0 dBm, 2.4 GHz, {source}",
          "input power at the pins (dBm)", "conversion gain (dB)",
          legend={"fontsize": 8, "ncol": 2}, grid={"alpha": 0.3})
    finish(figure, COMMAND, output)


def main(argv=None):
    return plot_runs(argv, "plot_gain_power", "gain against input power, both modes, three corners", RUNS, OUTPUT,
                     read, report, plot, runs_help="folder holding one run folder a corner")


if __name__ == "__main__":
    sys.exit(main())
