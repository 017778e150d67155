import sys

from measure import bench
from measure.bench import NS
from measure.waveform import MeasureError

MODULE = "measure.gain_lo"


def options(parser):
    bench.window_option(parser, (30.0, 40.0))
    parser.add_argument("--from-dbm", type=int, required=True, help="lowest LO level of the deck")
    parser.add_argument("--to-dbm", type=int, required=True, help="highest LO level of the deck")


def tag(dbm):
    """Figure-name form of a level: -10 is m10, 3 is p3."""
    if dbm < 0:
        return f"m{-dbm}"
    if dbm > 0:
        return f"p{dbm}"
    return "0"


def figures(folder, from_dbm, to_dbm, window_ns=(30.0, 40.0)):
    if to_dbm < from_dbm:
        raise MeasureError(f"no LO levels from {from_dbm} to {to_dbm} dBm")
    start, stop = window_ns[0] * NS, window_ns[1] * NS
    values = {}
    for mode in ("lp", "hl"):
        for dbm in range(from_dbm, to_dbm + 1):
            wave = bench.load(folder, f"gain_lo_{mode}_{dbm}.txt", ["vrf", "vif"])
            values[f"gain_{mode}_{tag(dbm)}_db"] = bench.gain_db(wave, start, stop)
    return values


def main(argv=None):
    return bench.run(MODULE, options, figures, argv)


if __name__ == "__main__":
    sys.exit(main())
