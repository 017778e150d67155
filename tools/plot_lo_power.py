#!/usr/bin/env python3
import argparse
import re
import sys
from pathlib import Path

import numpy as np

from datasheet_plot import finish, netlist_source
from figure_table import RecordError, read_post

ROOT = Path(__file__).resolve().parents[1]
RUNS = ROOT / "build" / "signoff" / "datasheet_lo.sim.gain_lo_low+gain_lo_high" / "spec"
OUTPUT = ROOT / "doc" / "datasheet" / "lo_power.png"
COMMAND = "signoff sim sweeps/datasheet_lo.toml gain_lo_low gain_lo_high --corner tt -j 2"
FIGURE = re.compile(r"^gain_(?P<mode>lp|hl)_(?P<level>m\d+|p\d+|0)_db$")
LEVELS = list(range(-10, 4))
MODES = ("lp", "hl")
DROP_DB = 1.0


# READING

def level_dbm(tag):
    if tag == "0":
        return 0
    return -int(tag[1:]) if tag[0] == "m" else int(tag[1:])


def collect(runs, corner="tt"):
    """Gain in dB by mode, one value a level of LEVELS."""
    benches = sorted(runs.glob("gain_lo_*")) if runs.is_dir() else []
    if not benches:
        raise RecordError(f"{runs}: no LO power runs found")
    gains = {mode: {} for mode in MODES}
    for folder in benches:
        post = folder / corner / "post.log"
        if not post.is_file() or not post.stat().st_size:
            raise RecordError(f"{post}: missing or empty")
        for name, value in read_post(post).items():
            match = FIGURE.match(name)
            if not match:
                raise RecordError(f"{post}: unexpected figure {name}")
            gains[match.group("mode")][level_dbm(match.group("level"))] = value
    for mode in MODES:
        missing = [dbm for dbm in LEVELS if dbm not in gains[mode]]
        if missing:
            raise RecordError(f"{runs}: no {mode.upper()} gain at {', '.join(f'{dbm:+d}' for dbm in missing)} dBm")
    return {mode: np.array([gains[mode][dbm] for dbm in LEVELS]) for mode in MODES}


# FIGURES

def drop_point(levels, gains, drop_db=DROP_DB):
    """Lowest LO power at which the gain reaches drop_db under its highest value, or None below the sweep."""
    target = float(np.max(gains)) - drop_db
    above = int(np.flatnonzero(gains >= target)[0])
    if above == 0:
        return None
    low, high = gains[above - 1], gains[above]
    return levels[above - 1] + (target - low) / (high - low) * (levels[above] - levels[above - 1])


def summary(gains):
    rows = []
    for mode in MODES:
        rows.append({
            "mode": mode, "gain_0dbm_db": float(gains[mode][LEVELS.index(0)]),
            "flat_db": float(np.max(gains[mode])), "drop_dbm": drop_point(LEVELS, gains[mode]),
        })
    return rows


# PLOT

def plot(gains, source, output):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(8, 5), dpi=100)
    for mode in MODES:
        axes.plot(LEVELS, gains[mode], marker="o", markersize=4, label=mode.upper())
    axes.axvline(0, color="black", linestyle="--", linewidth=0.8, label="nominal LO")
    axes.set_xlabel("LO available power, 100 ohm differential (dBm)")
    axes.set_ylabel("conversion gain (dB)")
    axes.set_title(f"Gain against LO power, RF -30 dBm at the pins, tt, 1.8 V, 27 C, {source}", fontsize=10)
    axes.grid(True, linewidth=0.4)
    axes.legend()
    finish(figure, COMMAND, output)


def main(argv=None):
    parser = argparse.ArgumentParser(description="conversion gain against LO power, both modes")
    parser.add_argument("--runs", type=Path, default=RUNS, help="the run's spec folder")
    parser.add_argument("--output", type=Path, default=OUTPUT)
    options = parser.parse_args(argv)
    try:
        gains = collect(options.runs)
        source = netlist_source(options.runs)
    except RecordError as error:
        print(f"plot_lo_power: error: {error}", file=sys.stderr)
        return 1
    for row in summary(gains):
        drop = "below the sweep" if row["drop_dbm"] is None else f"{row['drop_dbm']:.2f} dBm"
        print(f"{row['mode']}: {row['gain_0dbm_db']:.2f} dB at 0 dBm, flat {row['flat_db']:.2f} dB, "
              f"{DROP_DB:g} dB under flat at {drop}")
    print(f"from the {source}")
    plot(gains, source, options.output)
    return 0


if __name__ == "__main__":
    sys.exit(main())
