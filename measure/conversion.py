import sys

from measure import bench
from measure.bench import NS


def options(parser):
    bench.window_option(parser, (30.0, 40.0))


def figures(folder, window_ns=(30.0, 40.0)):
    start, stop = window_ns[0] * NS, window_ns[1] * NS
    gains = {}
    for mode in ("lp", "hl"):
        wave = bench.load(folder, f"conversion_{mode}.txt", ["vrf", "vif"])
        gains[mode] = bench.gain_db(wave, start, stop)

    return {
        "gain_lp_db": gains["lp"],
        "gain_hl_db": gains["hl"],
        "gain_min_db": min(gains.values()),
    }


def main(argv=None):
    return bench.run("measure.conversion", options, figures, argv)


if __name__ == "__main__":
    sys.exit(main())
