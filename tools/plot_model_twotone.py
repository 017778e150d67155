#!/usr/bin/env python3
import sys

import numpy as np

from datasheet_plot import DATASHEET, ROOT, SIGNOFF, dress, fail, finish, open_figure, parse_options
from measure import bench, twotone
from measure.bench import NS
from measure.waveform import MeasureError
from model import bench as model_bench

RUN = SIGNOFF / "oshmix.sim.model" / "spec" / "model" / "tt"
WORK = ROOT / "build" / "model_twotone"
DECK = ROOT / "benches" / "twotone_sweep.sp"
OUTPUT = DATASHEET / "model_twotone.png"
LEVELS = (-40, -35, -30, -25, -20, -15, -10, -5, 0)
REFERENCE = LEVELS.index(-30)
COMMAND = "python3 tools/plot_model_twotone.py, from the fit of signoff sim signoff/oshmix.toml model --corner tt"


def run_model(run, work):
    card = run / "oshmix_fit.lib"
    if not card.is_file():
        raise MeasureError(f"{card}: no fitted model, run the model bench first")
    work.mkdir(parents=True, exist_ok=True)
    osdi = model_bench.compile_model(work)
    supply = work / "supply.sp"
    supply.write_text(".param vdd=1.8\n.temp 27\n")
    includes = [supply, model_bench.model_netlist(work, card.read_text())]
    model_bench.simulate(DECK, includes, work, osdi)

    rows = []
    for level in LEVELS:
        record = bench.load(work, f"twotone_{level}.txt", ["vrf", "vif"])
        stop = record.time[-1]
        tones = twotone.intercept(record, stop - 100 * NS, stop)
        fundamental = tones["tone_dbm"] + tones["gain_db"]
        rows.append({**tones, "fundamental_dbm": fundamental, "im3_dbm": fundamental - tones["im3_dbc"]})
    return rows


def plot(rows, output):
    tone = np.array([row["tone_dbm"] for row in rows])
    fundamental = np.array([row["fundamental_dbm"] for row in rows])
    im3 = np.array([row["im3_dbm"] for row in rows])

    # EXTRAPOLATION
    # Slope-1 and slope-3 lines through the -30 dBm level. The lowest level's third-order
    # product is near the simulator's noise floor.
    iip3 = rows[REFERENCE]["iip3_dbm"]
    start = tone[0]
    line = np.linspace(start, iip3 + 5, 50)
    output_ip3 = fundamental[REFERENCE] + (iip3 - tone[REFERENCE])

    figure, axes = open_figure()
    axes.plot(tone, fundamental, "o-", label="IF fundamental")
    axes.plot(tone, im3, "s-", label="IF third-order product")
    axes.plot(line, fundamental[REFERENCE] + (line - tone[REFERENCE]), "--", color="grey", linewidth=1)
    axes.plot(line, im3[REFERENCE] + 3 * (line - tone[REFERENCE]), ":", color="grey", linewidth=1)
    axes.plot([iip3], [output_ip3], "kx", markersize=10)
    axes.annotate(f"IIP3 {iip3:.1f} dBm", (iip3, output_ip3), textcoords="offset points", xytext=(-90, 8))
    dress(axes, "Model two-tone, HL, tt, 1.8 V, 27 C, tones at 2400 and 2410 MHz, LO 2300 MHz",
          "power of each tone at the pins, referred to 100 ohm (dBm)", "IF output, referred to 100 ohm (dBm)",
          legend={"loc": "lower right"}, grid={"alpha": 0.3})
    finish(figure, COMMAND, output)


def main(argv=None):
    options = parse_options(argv, "model two-tone levels and the IIP3 plot", OUTPUT,
                            run=(RUN, "model bench run folder at tt"), work=(WORK, None))
    try:
        rows = run_model(options.run, options.work)
    except MeasureError as error:
        return fail("plot_model_twotone", error)
    print("| tone (dBm) | fundamental (dBm) | IM3 (dBm) | IIP3 (dBm) |")
    print("|---|---|---|---|")
    for row in rows:
        print(f"| {row['tone_dbm']:.1f} | {row['fundamental_dbm']:.1f} | {row['im3_dbm']:.1f} | {row['iip3_dbm']:.2f} |")
    plot(rows, options.output)
    return 0


if __name__ == "__main__":
    sys.exit(main())
