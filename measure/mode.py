import sys

from measure import bench
from measure.bench import NS
from measure.waveform import EDGE_TOLERANCE, MeasureError

MODULE = "measure.mode"
SETTLED_DB = 0.5


def options(parser):
    parser.add_argument("--edge-ns", type=float, default=50.0, help="time of the mode-pin change")
    parser.add_argument("--window-ns", type=float, default=10.0, help="length of each gain window")
    parser.add_argument("--reference-ns", type=float, default=40.0,
                        help="start of the window before the edge that gives the other edge's final gain")
    parser.add_argument("--outputs", nargs="+", default=["vif"], metavar="COLUMN",
                        help="IF output columns, each judged on its own (default: %(default)s)")
    parser.add_argument("--prefix", default="mode",
                        help="records are PREFIX_up.txt and PREFIX_down.txt (default: %(default)s)")


def window_gains(wave, edge, window, output="vif"):
    count = int((wave.time[-1] - edge + EDGE_TOLERANCE) // window)
    if count < 1:
        raise MeasureError(f"{wave.path.name}: no whole {window / NS:g} ns window after the edge")
    return [bench.gain_db(wave, edge + j * window, edge + (j + 1) * window, output=output)
            for j in range(count)]


def settle_ns(wave, gains, final, edge, window, label):
    outside = [j for j, gain in enumerate(gains) if abs(gain - final) > SETTLED_DB]
    if not outside:
        return 0.0
    if outside[-1] == len(gains) - 1:
        # A record that ends unsettled gives no settling time at all, so a short record can never pass.
        raise MeasureError(f"{label} edge never settled within {SETTLED_DB} dB of {final:.2f} dB "
                           f"by the end of {wave.path.name} ({gains[-1]:.2f} dB in the last window)")
    return (outside[-1] + 1) * window / NS


def figures(folder, edge_ns=50.0, window_ns=10.0, reference_ns=40.0, outputs=("vif",), prefix="mode"):
    edge, window, reference = edge_ns * NS, window_ns * NS, reference_ns * NS
    if not outputs:
        raise MeasureError("no output column to judge")
    up = bench.load(folder, f"{prefix}_up.txt", ["vrf", *outputs])
    down = bench.load(folder, f"{prefix}_down.txt", ["vrf", *outputs])

    settle_up = {}
    settle_down = {}
    for output in outputs:
        label = f"{output} " if len(outputs) > 1 else ""

        # FINAL VALUES FROM THE OTHER RECORD
        final_hl = bench.gain_db(down, reference, reference + window, output=output)
        final_lp = bench.gain_db(up, reference, reference + window, output=output)

        settle_up[output] = settle_ns(up, window_gains(up, edge, window, output), final_hl,
                                      edge, window, f"{label}up")
        settle_down[output] = settle_ns(down, window_gains(down, edge, window, output), final_lp,
                                        edge, window, f"{label}down")

    values = {
        "settle_up_ns": max(settle_up.values()),
        "settle_down_ns": max(settle_down.values()),
        "settle_ns": max(*settle_up.values(), *settle_down.values()),
    }
    if len(outputs) > 1:
        for output in outputs:
            values[f"settle_{output}_ns"] = max(settle_up[output], settle_down[output])
    return values


def main(argv=None):
    return bench.run(MODULE, options, figures, argv)


if __name__ == "__main__":
    sys.exit(main())
