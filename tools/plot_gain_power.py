#!/usr/bin/env python3
import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from datasheet_plot import finish, netlist_source  # noqa: E402
from figure_table import RecordError  # noqa: E402
from measure import bench, gain_power  # noqa: E402
from measure.waveform import MeasureError  # noqa: E402

RUNS = ROOT / "build" / "signoff" / "datasheet.sim.gain_power"
OUTPUT = ROOT / "doc" / "datasheet" / "gain_power.png"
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


# PLOT

def plot(curves, source, output):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(8, 5), dpi=100)
    for (corner, mode), curve in curves.items():
        colour = COLOURS.get(corner)
        axes.plot(curve["powers"], curve["gains"], LINES[mode], color=colour, marker=".",
                  label=f"{mode.upper()}, {corner}")
        axes.plot(curve["p1db_dbm"], curve["small_db"] - 1.0, "o", color=colour,
                  markerfacecolor="none", markersize=9)
    axes.plot([], [], "o", color="black", markerfacecolor="none", label="input P1dB")
    axes.set_title(f"Conversion gain against RF input power, LO 0 dBm, 2.4 GHz, {source}", fontsize=10)
    axes.set_xlabel("input power at the pins (dBm)")
    axes.set_ylabel("conversion gain (dB)")
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8, ncol=2)
    finish(figure, COMMAND, output)


def main(argv=None):
    parser = argparse.ArgumentParser(description="gain against input power, both modes, three corners")
    parser.add_argument("--runs", type=Path, default=RUNS, help="folder holding one run folder a corner")
    parser.add_argument("--output", type=Path, default=OUTPUT)
    options = parser.parse_args(argv)
    try:
        curves = collect(options.runs)
        source = netlist_source(options.runs, "*/spec/gain_power/*/cells.spice")
    except (MeasureError, RecordError) as error:
        print(f"plot_gain_power: error: {error}", file=sys.stderr)
        return 1
    for (corner, mode), curve in curves.items():
        print(f"{corner:>4} {mode}: small-signal gain {curve['small_db']:.2f} dB, "
              f"input P1dB {curve['p1db_dbm']:.2f} dBm")
    print(f"from the {source}")
    plot(curves, source, options.output)
    return 0


if __name__ == "__main__":
    sys.exit(main())
