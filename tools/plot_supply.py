#!/usr/bin/env python3
import argparse
import re
import sys
from pathlib import Path

from datasheet_plot import finish, netlist_source
from figure_table import RecordError

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from measure import conversion  # noqa: E402
from measure.waveform import MeasureError  # noqa: E402

RUNS = ROOT / "build" / "signoff" / "datasheet_supply" / "spec"
OUTPUT = ROOT / "doc" / "datasheet" / "supply.png"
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


# PLOT

def plot(gains, source, output):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(8, 5), dpi=100)
    axes.axvspan(*OPERATING, color="tab:green", alpha=0.1, label="operating range")
    for mode in MODES:
        axes.plot(SUPPLIES, [gains[vdd][mode] for vdd in SUPPLIES], marker="o", markersize=4, label=mode.upper())
    axes.set_xlabel("supply (V)")
    axes.set_ylabel("conversion gain (dB)")
    axes.set_title(f"Gain against supply, RF -30 dBm at the pins, LO 0 dBm, tt, 27 C, {source}", fontsize=10)
    axes.grid(True, linewidth=0.4)
    axes.legend()
    finish(figure, COMMAND, output)


def main(argv=None):
    parser = argparse.ArgumentParser(description="conversion gain against supply, both modes")
    parser.add_argument("--runs", type=Path, default=RUNS, help="the run's spec folder")
    parser.add_argument("--output", type=Path, default=OUTPUT)
    options = parser.parse_args(argv)
    try:
        gains = collect(options.runs / "conversion")
        source = netlist_source(options.runs)
    except RecordError as error:
        print(f"plot_supply: error: {error}", file=sys.stderr)
        return 1
    for vdd, row in gains.items():
        print(f"{vdd:4.2f} V: LP {row['lp']:.2f} dB, HL {row['hl']:.2f} dB")
    print(f"from the {source}")
    plot(gains, source, options.output)
    return 0


if __name__ == "__main__":
    sys.exit(main())
