#!/usr/bin/env python3
import argparse
import sys
from pathlib import Path

import numpy as np

from figure_table import RecordError, read_post
from offset_histogram import FOLDER

ROOT = Path(__file__).resolve().parents[1]
RUNS = ROOT / "build" / "signoff" / "oshmix_iq" / "spec" / "iq_offset"
OUTPUT = ROOT / "doc" / "datasheet" / "iq_mismatch.png"
OFFSETS = [f"offset_{path}_{mode}_mv" for path in "iq" for mode in ("lp", "hl")]
REJECTION = ["irr_lp_db", "irr_hl_db"]
OFFSET_LIMIT_MV = 30.0
REJECTION_LIMIT_DB = 35.0


# READING

def collect(runs):
    """Figures of every mismatch sample by name, in folder order, and the temperature of each."""
    if not runs.is_dir():
        raise RecordError(f"{runs}: no I/Q mismatch runs found")
    figures = {name: [] for name in OFFSETS + REJECTION}
    temps = []
    for folder in sorted(runs.iterdir()):
        match = FOLDER.match(folder.name)
        if not match:
            raise RecordError(f"{folder.name}: not a mismatch run folder")
        post = folder / "post.log"
        if not post.is_file():
            raise RecordError(f"{post}: missing")
        values = read_post(post)
        for name in figures:
            if name not in values:
                raise RecordError(f"{post}: no {name}")
            figures[name].append(values[name])
        temps.append(int(match.group("temp")))
    if not temps:
        raise RecordError(f"{runs}: no I/Q mismatch runs found")
    return {name: np.array(values) for name, values in figures.items()}, np.array(temps)


def summary(figures):
    offsets = np.concatenate([figures[name] for name in OFFSETS])
    rejection = np.concatenate([figures[name] for name in REJECTION])
    return {
        "samples": len(figures[OFFSETS[0]]),
        "offset_worst_mv": float(np.max(np.abs(offsets))),
        "offset_sigma_mv": float(np.std(offsets, ddof=1)) if len(offsets) > 1 else 0.0,
        "irr_worst_db": float(np.min(rejection)),
        "irr_median_db": float(np.median(rejection)),
    }


# PLOT

def bin_edges(figures):
    """Offset and rejection bins, widened past the limits so that no sample falls outside."""
    offsets = np.concatenate([figures[name] for name in OFFSETS])
    reach = max(OFFSET_LIMIT_MV, float(np.max(np.abs(offsets))))
    rejection = np.concatenate([figures[name] for name in REJECTION])
    finite = rejection[np.isfinite(rejection)]
    if not len(finite):
        raise RecordError("no finite image rejection to plot")
    top = max(90.0, float(np.max(finite)) + 5.0)
    bottom = min(20.0, float(np.min(finite)) - 5.0)
    return np.linspace(-reach, reach, 61), np.linspace(bottom, top, 36)


def plot(figures, temps, output):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    offset_bins, rejection_bins = bin_edges(figures)
    figure, (left, right) = plt.subplots(1, 2, figsize=(8, 3.2), dpi=100)
    for name in OFFSETS:
        path, mode = name.split("_")[1:3]
        left.hist(figures[name], bins=offset_bins, histtype="step", label=f"{path.upper()}, {mode.upper()}")
    for edge in (-OFFSET_LIMIT_MV, OFFSET_LIMIT_MV):
        left.axvline(edge, color="black", linestyle="--", linewidth=0.8)
    left.set_xlabel("differential IF offset (mV)")
    left.set_ylabel("samples")
    left.legend(fontsize=8)

    for temp in sorted(set(temps)):
        for name in REJECTION:
            mode = name.split("_")[1]
            right.hist(figures[name][temps == temp], bins=rejection_bins, histtype="step",
                       label=f"{mode.upper()}, {temp} C")
    right.axvline(REJECTION_LIMIT_DB, color="black", linestyle="--", linewidth=0.8)
    right.set_xlabel("image rejection from I/Q balance (dB)")
    right.legend(fontsize=8)
    figure.tight_layout()
    output.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(output)


def main(argv=None):
    parser = argparse.ArgumentParser(description="histograms of the I/Q mismatch runs")
    parser.add_argument("--runs", type=Path, default=RUNS)
    parser.add_argument("--output", type=Path, default=OUTPUT)
    options = parser.parse_args(argv)
    try:
        figures, temps = collect(options.runs)
    except RecordError as error:
        print(f"iq_histogram: error: {error}", file=sys.stderr)
        return 1
    result = summary(figures)
    print(f"{result['samples']} runs: offset worst {result['offset_worst_mv']:.2f} mV, sigma "
          f"{result['offset_sigma_mv']:.2f} mV; image rejection worst {result['irr_worst_db']:.1f} dB, "
          f"median {result['irr_median_db']:.1f} dB")
    try:
        plot(figures, temps, options.output)
    except RecordError as error:
        print(f"iq_histogram: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
