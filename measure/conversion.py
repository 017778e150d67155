import sys

from measure import bench
from measure.bench import NS

MODES = ("lp", "hl")


def options(parser):
    bench.window_option(parser, (30.0, 40.0))


def figures(folder, window_ns=(30.0, 40.0)):
    start, stop = window_ns[0] * NS, window_ns[1] * NS
    gains = {}
    isolation = {}
    for mode in MODES:
        wave = bench.load(folder, f"conversion_{mode}.txt", ["vrf", "vif"])
        gains[mode] = bench.gain_db(wave, start, stop)
        isolation[mode] = bench.isolation(wave, start, stop)

    figures = {
        "gain_lp_db": gains["lp"],
        "gain_hl_db": gains["hl"],
        "gain_min_db": min(gains.values()),
    }
    for mode in MODES:
        figures[f"lo_rf_{mode}_db"] = isolation[mode]["lo_rf"]
        figures[f"lo_if_{mode}_db"] = isolation[mode]["lo_if", "vif"]
        figures[f"rf_if_{mode}_db"] = isolation[mode]["rf_if", "vif"]
    for path in ("lo_rf", "lo_if", "rf_if"):
        figures[f"{path}_db"] = min(figures[f"{path}_{mode}_db"] for mode in MODES)
    return figures


def main(argv=None):
    return bench.run("measure.conversion", options, figures, argv)


if __name__ == "__main__":
    sys.exit(main())
