#!/usr/bin/env python3
import argparse
import re
import sys
from pathlib import Path

import numpy as np

from figure_table import RecordError, read_post

ROOT = Path(__file__).resolve().parents[1]
RUNS = ROOT / "build" / "signoff" / "oshmix.sim.offset" / "spec" / "offset"
OUTPUT = ROOT / "doc" / "offset" / "offset300.png"
FOLDER = re.compile(r"^(?P<corner>\w+?)_temp_(?P<temp>-?\d+)_sample_(?P<sample>\d+)$")
MODES = ("lp", "hl")


# READING

def collect(runs):
    """Signed offsets in mV by (temperature, mode), one value a sample."""
    if not runs.is_dir():
        raise RecordError(f"{runs}: no offset runs found")
    offsets = {}
    for folder in sorted(runs.iterdir()):
        match = FOLDER.match(folder.name)
        if not match:
            raise RecordError(f"{folder.name}: not a mismatch run folder")
        post = folder / "post.log"
        if not post.is_file():
            raise RecordError(f"{post}: missing")
        figures = read_post(post)
        for mode in MODES:
            name = f"offset_{mode}_mv"
            if name not in figures:
                raise RecordError(f"{post}: no {name}")
            offsets.setdefault((int(match.group("temp")), mode), []).append(figures[name])
    if not offsets:
        raise RecordError(f"{runs}: no offset runs found")
    return {key: np.array(values) for key, values in offsets.items()}


def statistics(offsets):
    rows = []
    for (temp, mode), values in sorted(offsets.items()):
        rows.append({
            "temp": temp, "mode": mode, "samples": len(values),
            "worst_mv": float(np.max(np.abs(values))), "mean_mv": float(np.mean(values)),
            "sigma_mv": float(np.std(values, ddof=1)) if len(values) > 1 else 0.0,
        })
    return rows


# PLOT

def plot(offsets, output):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    every = np.concatenate(list(offsets.values()))
    limit = max(30.0, float(np.max(np.abs(every))))
    bins = np.linspace(-limit, limit, 61)
    figure, axes = plt.subplots(figsize=(6, 3.2), dpi=100)
    for (temp, mode), values in sorted(offsets.items()):
        axes.hist(values, bins=bins, histtype="step", label=f"{mode.upper()}, {temp} C")
    for edge in (-30, 30):
        axes.axvline(edge, color="black", linestyle="--", linewidth=0.8)
    axes.set_xlabel("differential IF offset (mV)")
    axes.set_ylabel("samples")
    axes.legend(fontsize=8)
    figure.tight_layout()
    output.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(output)


def main(argv=None):
    parser = argparse.ArgumentParser(description="histogram of the mismatch offset runs")
    parser.add_argument("--runs", type=Path, default=RUNS)
    parser.add_argument("--output", type=Path, default=OUTPUT)
    options = parser.parse_args(argv)
    try:
        offsets = collect(options.runs)
    except RecordError as error:
        print(f"offset_histogram: error: {error}", file=sys.stderr)
        return 1
    for row in statistics(offsets):
        print(f"{row['temp']:>4} C {row['mode']}: {row['samples']} samples, worst {row['worst_mv']:.2f} mV, "
              f"mean {row['mean_mv']:+.2f} mV, sigma {row['sigma_mv']:.2f} mV")
    plot(offsets, options.output)
    return 0


if __name__ == "__main__":
    sys.exit(main())
