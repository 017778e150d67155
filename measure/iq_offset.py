import sys

from measure import bench, iq
from measure.bench import NS

SINK_COLUMNS = ["vsink_i_p", "vsink_i_n", "vsink_q_p", "vsink_q_n"]
MODES = ("lp", "hl")


def options(parser):
    parser.add_argument("--window-ns", type=float, default=10.0,
                        help="length of the window at the end of each record, a whole IF period; the window before it checks the settling")


def figures(folder, window_ns=10.0):
    offsets = {}
    margins = []
    irr = {}
    for mode in MODES:
        wave = bench.load(folder, f"iq_offset_{mode}.txt", [*iq.OUTPUTS, *SINK_COLUMNS])
        stop = wave.time[-1]
        start = stop - window_ns * NS
        for path, output in zip("iq", iq.OUTPUTS):
            offsets[path, mode] = wave.mean(output, start, stop)
        margins.append(bench.lowest_of([wave], SINK_COLUMNS, start, stop))
        irr[mode] = iq.at_floor(iq.irr_db(*iq.settled_phasors(wave, start, stop)))

    return {
        "offset_i_lp_mv": offsets["i", "lp"] * 1e3,
        "offset_q_lp_mv": offsets["q", "lp"] * 1e3,
        "offset_i_hl_mv": offsets["i", "hl"] * 1e3,
        "offset_q_hl_mv": offsets["q", "hl"] * 1e3,
        "offset_mv": bench.larger_magnitude(offsets.values()) * 1e3,
        "sink_margin_v": min(margins),
        "irr_lp_db": irr["lp"],
        "irr_hl_db": irr["hl"],
        "irr_db": min(irr.values()),
        "irr_floor_db": iq.balance_floor_db(),
    }


def main(argv=None):
    return bench.run("measure.iq_offset", options, figures, argv)


if __name__ == "__main__":
    sys.exit(main())
