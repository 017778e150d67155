#!/usr/bin/env python3
import argparse
import re
import sys
from pathlib import Path

import numpy as np

from datasheet_plot import DATASHEET, SIGNOFF, dress, fail, finish, netlist_source, open_figure
from figure_table import RecordError, read_post

RUNS = SIGNOFF / "iip2" / "hl" / "spec" / "iip2"
OUTPUT = DATASHEET / "iip2.png"
COMMAND = "signoff sim signoff/oshmix_iip2.toml iip2 --corner tt -j 2"
SAMPLE = re.compile(r"^(?P<corner>\w+?)_(.+_)?sample_(?P<sample>\d+)$")
FIGURES = ("iip2_dbm", "lo_rf_db", "lo_if_db", "gain_db", "tone_dbm")
IIP2_LIMIT_DBM = 40.0


# READING

def collect(runs):
    """Figures of every mismatch sample by name, in sample order. The nominal run, if there is
    one, is left out."""
    if not runs.is_dir():
        raise RecordError(f"{runs}: no intercept runs found")
    samples = []
    for folder in runs.iterdir():
        if not folder.is_dir():
            continue
        match = SAMPLE.match(folder.name)
        if match:
            samples.append((int(match.group("sample")), folder))
    if not samples:
        raise RecordError(f"{runs}: no mismatch samples found")

    figures = {name: [] for name in FIGURES}
    for _, folder in sorted(samples):
        post = folder / "post.log"
        if not post.is_file():
            raise RecordError(f"{post}: missing")
        values = read_post(post)
        for name in FIGURES:
            if name not in values:
                raise RecordError(f"{post}: no {name}")
            figures[name].append(values[name])
    return {name: np.array(values) for name, values in figures.items()}


def summary(figures):
    return {
        "samples": len(figures["iip2_dbm"]),
        "iip2_worst_dbm": float(np.min(figures["iip2_dbm"])),
        "iip2_median_dbm": float(np.median(figures["iip2_dbm"])),
        "lo_rf_worst_db": float(np.min(figures["lo_rf_db"])),
        "lo_rf_median_db": float(np.median(figures["lo_rf_db"])),
        "lo_if_worst_db": float(np.min(figures["lo_if_db"])),
        "lo_if_median_db": float(np.median(figures["lo_if_db"])),
        "gain_low_db": float(np.min(figures["gain_db"])),
        "gain_high_db": float(np.max(figures["gain_db"])),
    }


def report(result, source):
    print(f"{result['samples']} samples, {source}: IIP2 worst {result['iip2_worst_dbm']:.1f} dBm, median "
          f"{result['iip2_median_dbm']:.1f} dBm; LO-RF worst {result['lo_rf_worst_db']:.1f} dB, median "
          f"{result['lo_rf_median_db']:.1f} dB; LO-IF worst {result['lo_if_worst_db']:.1f} dB, median "
          f"{result['lo_if_median_db']:.1f} dB; gain {result['gain_low_db']:.2f} to {result['gain_high_db']:.2f} dB")


# PLOT

def plot(figures, source, output, command=COMMAND):
    values = figures["iip2_dbm"]
    low = min(IIP2_LIMIT_DBM, float(np.floor(np.min(values) / 5.0) * 5.0))
    high = float(np.ceil(np.max(values) / 5.0) * 5.0) + 5.0
    figure, axes = open_figure()
    figure.set_size_inches(6, 3.2)
    axes.hist(values, bins=np.arange(low, high + 1.0, 2.5), color="tab:blue", label=f"{len(values)} samples")
    axes.axvline(IIP2_LIMIT_DBM, color="black", linestyle="--", linewidth=0.8, label="limit")
    axes.axvline(float(np.median(values)), color="tab:orange", linewidth=1.0, label="median")
    tone = float(np.mean(figures["tone_dbm"]))
    if source == "schematic":
        source = "schematic with tank wire loads"
    dress(axes, f"IIP2 over mismatch, HL, tt, {source}\ntwo tones of {tone:.1f} dBm each at the pins",
          "IIP2 at the pins (dBm)", "samples", legend={"fontsize": 8})
    finish(figure, command, output)


def main(argv=None):
    parser = argparse.ArgumentParser(description="IIP2 and LO isolation over the mismatch samples")
    parser.add_argument("--runs", type=Path, default=RUNS, help="the bench's folder of sample runs")
    parser.add_argument("--output", type=Path, default=OUTPUT)
    parser.add_argument("--command", default=COMMAND, help="the run's command, for the plot's footer")
    parser.add_argument("--no-plot", action="store_true", help="print the figures only")
    options = parser.parse_args(argv)
    try:
        figures = collect(options.runs)
        source = netlist_source(options.runs, "*/cells.spice")
    except RecordError as error:
        return fail("iip2_histogram", error)
    report(summary(figures), source)
    if not options.no_plot:
        plot(figures, source, options.output, options.command)
    return 0


if __name__ == "__main__":
    sys.exit(main())
