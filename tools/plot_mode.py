#!/usr/bin/env python3
import sys

import numpy as np

from datasheet_plot import DATASHEET, SIGNOFF, finish, netlist_source, open_figure, plot_runs
from figure_table import RecordError
from measure import bench, mode
from measure.bench import NS
from measure.waveform import EDGE_TOLERANCE, MeasureError

RUNS = SIGNOFF / "oshmix.sim.mode" / "spec"
OUTPUT = DATASHEET / "mode.png"
COMMAND = "signoff sim signoff/oshmix.toml mode --corner tt"
CORNER = "tt"

# The post options of the mode bench in signoff/oshmix.toml
EDGE_NS = 50.0
WINDOW_NS = 10.0
REFERENCE_NS = 40.0

# Each edge takes its final gain from the other record's window before its own edge.
EDGES = {
    "up": {"record": "mode_up.txt", "reference": "mode_down.txt", "label": "LP to HL", "legend": "lower right"},
    "down": {"record": "mode_down.txt", "reference": "mode_up.txt", "label": "HL to LP", "legend": "upper right"},
}


# READING

def windows_before(wave, edge, window):
    """Gains of the whole windows between the start of the record and the edge."""
    count = int((edge - wave.time[0] + EDGE_TOLERANCE) // window)
    return [bench.gain_db(wave, edge - (j + 1) * window, edge - j * window) for j in reversed(range(count))]


def collect(runs, corner=CORNER, edge_ns=EDGE_NS, window_ns=WINDOW_NS, reference_ns=REFERENCE_NS):
    """Window gains against time from the edge, final gain and settling time of each edge."""
    folder = runs / "mode" / corner
    if not folder.is_dir():
        raise RecordError(f"{folder}: no mode run found")
    edge, window, reference = edge_ns * NS, window_ns * NS, reference_ns * NS
    try:
        waves = {name: bench.load(folder, name, ["vrf", "vif"]) for name in ("mode_up.txt", "mode_down.txt")}
        edges = {}
        for name, edge_record in EDGES.items():
            wave = waves[edge_record["record"]]
            final = bench.gain_db(waves[edge_record["reference"]], reference, reference + window)
            before = windows_before(wave, edge, window)
            after = mode.window_gains(wave, edge, window)
            settle = mode.settle_ns(wave, after, final, edge, window, name)
            edges[name] = {
                "starts_ns": window_ns * np.arange(-len(before), len(after)),
                "gains": np.array(before + after),
                "final_db": final,
                "settle_ns": settle,
            }
    except MeasureError as error:
        raise RecordError(f"{folder}: {error}")
    return edges


def read(runs):
    return collect(runs), netlist_source(runs)


def report(edges, source):
    print("edge      final gain (dB)  settled after (ns)")
    for name, edge in edges.items():
        print(f"{EDGES[name]['label']:8}  {edge['final_db']:15.2f}  {edge['settle_ns']:18g}")
    print(f"worse edge {max(edge['settle_ns'] for edge in edges.values()):g} ns, from the {source}")


# PLOT

def plot(edges, source, output, window_ns=WINDOW_NS):
    figure, panels = open_figure(2, 1, sharex=True, sharey=True)
    for axes, (name, edge) in zip(panels, edges.items()):
        starts = edge["starts_ns"]
        final = edge["final_db"]
        steps = np.append(starts, starts[-1] + window_ns)
        axes.stairs(edge["gains"], steps, baseline=None, color="tab:blue", linewidth=1.5,
                    label=f"{EDGES[name]['label']}, gain in each {window_ns:g} ns window")
        axes.axhspan(final - mode.SETTLED_DB, final + mode.SETTLED_DB, color="tab:green", alpha=0.15,
                     label=f"final {final:.2f} dB, {mode.SETTLED_DB:g} dB either side")
        axes.axvline(0, color="black", linestyle="--", linewidth=0.8, label="mode-pin change")
        axes.axvline(edge["settle_ns"], color="tab:red", linestyle=":", linewidth=1.2,
                     label=f"settled after {edge['settle_ns']:g} ns")
        axes.set_ylabel("gain (dB)")
        axes.grid(True, linewidth=0.4)
        axes.legend(fontsize=8, loc=EDGES[name]["legend"])
    panels[-1].set_xlabel("time after the mode-pin change (ns)")
    worse = max(edge["settle_ns"] for edge in edges.values())
    panels[0].set_title(f"Gain after a mode-pin change, RF -30 dBm at the pins, {CORNER}, 1.8 V, 27 C, "
                        f"{source}, settles in {worse:g} ns", fontsize=10)
    finish(figure, COMMAND, output)


def main(argv=None):
    return plot_runs(argv, "plot_mode", "windowed conversion gain after each mode-pin change", RUNS, OUTPUT,
                     read, report, plot)


if __name__ == "__main__":
    sys.exit(main())
