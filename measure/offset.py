import sys

from measure import bench
from measure.bench import NS

SINK_COLUMNS = ["vsink_p", "vsink_n"]


def options(parser):
    parser.add_argument("--window-ns", type=float, default=10.0,
                        help="length of the window at the end of each record")


def figures(folder, window_ns=10.0):
    offsets = {}
    margins = []
    for mode in ("lp", "hl"):
        wave = bench.load(folder, f"offset_{mode}.txt", ["vif", *SINK_COLUMNS])
        stop = wave.time[-1]
        start = stop - window_ns * NS
        offsets[mode] = wave.mean("vif", start, stop)
        margins.append(bench.lowest_of([wave], SINK_COLUMNS, start, stop))

    return {
        "offset_mv": bench.larger_magnitude(offsets.values()) * 1e3,
        "offset_lp_mv": offsets["lp"] * 1e3,
        "offset_hl_mv": offsets["hl"] * 1e3,
        "sink_margin_v": min(margins),
    }


def main(argv=None):
    return bench.run("measure.offset", options, figures, argv)


if __name__ == "__main__":
    sys.exit(main())
