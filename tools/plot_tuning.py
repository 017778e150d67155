#!/usr/bin/env python3
import argparse
import sys
from pathlib import Path

import numpy as np

from datasheet_plot import finish, netlist_source
from figure_table import RecordError

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from measure import tuning  # noqa: E402
from measure.waveform import MeasureError  # noqa: E402

RUNS = ROOT / "build" / "signoff" / "sweeps.sim.tuning" / "spec"
OUTPUT = ROOT / "doc" / "datasheet" / "tuning.png"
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


# PLOT

def plot(curves, source, output):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    colours = {"lp": "tab:blue", "hl": "tab:orange"}
    figure, axes = plt.subplots(figsize=(8, 5), dpi=100)
    for mode in MODES:
        curve = curves[mode]
        axes.plot(tuning.FREQUENCIES_MHZ, curve["gains"], marker="o", markersize=4, color=colours[mode],
                  label=mode.upper())
        axes.axvline(curve["peak_mhz"], color=colours[mode], linestyle=":", linewidth=1.0,
                     label=f"{mode.upper()} peak, {curve['peak_mhz']:.0f} MHz")
    axes.axvline(OPERATING_MHZ, color="black", linestyle="--", linewidth=0.8, label="operating point, 2.4 GHz")
    axes.set_xlabel("RF frequency (MHz)")
    axes.set_ylabel("conversion gain (dB)")
    axes.set_title(f"Gain against RF frequency, LO 100 MHz below, RF -30 dBm at the pins, "
                   f"{CORNER}, 1.8 V, 27 C, {source}", fontsize=10)
    axes.grid(True, linewidth=0.4)
    axes.legend(fontsize=9, loc="lower center")
    finish(figure, COMMAND, output)


def main(argv=None):
    parser = argparse.ArgumentParser(description="conversion gain against RF frequency, both modes")
    parser.add_argument("--runs", type=Path, default=RUNS, help="the run's spec folder")
    parser.add_argument("--output", type=Path, default=OUTPUT)
    options = parser.parse_args(argv)
    try:
        curves = collect(options.runs)
        source = netlist_source(options.runs)
    except RecordError as error:
        print(f"plot_tuning: error: {error}", file=sys.stderr)
        return 1
    print("mode  peak (MHz)  highest gain (dB)  gain at 2.4 GHz (dB)")
    for mode in MODES:
        curve = curves[mode]
        print(f"{mode.upper():4}  {curve['peak_mhz']:10.1f}  {curve['peak_db']:17.2f}  {curve['operating_db']:20.2f}")
    print(f"from the {source}")
    plot(curves, source, options.output)
    return 0


if __name__ == "__main__":
    sys.exit(main())
