import sys

from measure import bench
from measure.bench import NS


def options(parser):
    bench.window_option(parser, (30.0, 40.0))
    parser.add_argument("--pair-lp-ma", type=float, default=2.0, help="LP pair current its mirror ratio sets")
    parser.add_argument("--pair-hl-ma", type=float, default=3.5, help="HL pair current its mirror ratio sets")


def supply_power(wave, start, stop):
    """Mean supply power over the window, tank coils included, from the vdd and idd columns."""
    wave.columns["pdd"] = wave["vdd"] * wave["idd"]
    return wave.mean("pdd", start, stop)


def figures(folder, window_ns=(30.0, 40.0), pair_lp_ma=2.0, pair_hl_ma=3.5):
    start, stop = window_ns[0] * NS, window_ns[1] * NS
    mirror = {"lp": pair_lp_ma * 1e-3, "hl": pair_hl_ma * 1e-3}
    power = {}
    ratio = {}
    for mode in ("lp", "hl"):
        wave = bench.load(folder, f"power_{mode}.txt", ["vdd", "idd", "icoil_p", "icoil_n"])
        power[mode] = supply_power(wave, start, stop)
        ratio[mode] = max(wave.mean(side, start, stop) for side in ("icoil_p", "icoil_n")) / mirror[mode]

    return {
        "power_lp_mw": power["lp"] * 1e3,
        "power_hl_mw": power["hl"] * 1e3,
        "pair_ratio_lp": ratio["lp"],
        "pair_ratio_hl": ratio["hl"],
        "pair_ratio": max(ratio.values()),
    }


def main(argv=None):
    return bench.run("measure.power", options, figures, argv)


if __name__ == "__main__":
    sys.exit(main())
