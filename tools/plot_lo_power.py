#!/usr/bin/env python3
import re
import sys

import numpy as np

from datasheet_plot import DATASHEET, SIGNOFF, dress, finish, netlist_source, open_figure, plot_runs
from figure_table import RecordError, read_post

RUNS = SIGNOFF / "datasheet_lo.sim.gain_lo_low+gain_lo_high" / "spec"
OUTPUT = DATASHEET / "lo_power.png"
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


def read(runs):
    return collect(runs), netlist_source(runs)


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


def report(gains, source):
    for row in summary(gains):
        drop = "below the sweep" if row["drop_dbm"] is None else f"{row['drop_dbm']:.2f} dBm"
        print(f"{row['mode']}: {row['gain_0dbm_db']:.2f} dB at 0 dBm, flat {row['flat_db']:.2f} dB, "
              f"{DROP_DB:g} dB under flat at {drop}")
    print(f"from the {source}")


# PLOT

def plot(gains, source, output):
    figure, axes = open_figure()
    for mode in MODES:
        axes.plot(LEVELS, gains[mode], marker="o", markersize=4, label=mode.upper())
    axes.axvline(0, color="black", linestyle="--", linewidth=0.8, label="nominal LO")
    dress(axes, f"Gain against LO power, RF -30 dBm at the pins, tt, 1.8 V, 27 C, {source}",
          "LO available power, 100 ohm differential (dBm)", "conversion gain (dB)")
    finish(figure, COMMAND, output)


def main(argv=None):
    return plot_runs(argv, "plot_lo_power", "conversion gain against LO power, both modes", RUNS, OUTPUT,
                     read, report, plot)


if __name__ == "__main__":
    sys.exit(main())
