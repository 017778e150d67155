import sys

from measure import bench, iq
from measure.bench import NS

MODES = ("lp", "hl")


def options(parser):
    bench.window_option(parser, (30.0, 40.0))


def figures(folder, window_ns=(30.0, 40.0)):
    start, stop = window_ns[0] * NS, window_ns[1] * NS
    gains = {}
    imbalance = {}
    phase = {}
    irr = {}
    for mode in MODES:
        wave = bench.load(folder, f"iq_conversion_{mode}.txt", ["vrf", *iq.OUTPUTS])
        for path, output in zip("iq", iq.OUTPUTS):
            gains[path, mode] = bench.gain_db(wave, start, stop, output=output)

        i, q = iq.phasors(wave, start, stop)
        imbalance[mode] = iq.imbalance_db(i, q)
        phase[mode] = iq.phase_deg(i, q)
        irr[mode] = iq.irr_db(i, q)

    return {
        "gain_i_lp_db": gains["i", "lp"],
        "gain_q_lp_db": gains["q", "lp"],
        "gain_i_hl_db": gains["i", "hl"],
        "gain_q_hl_db": gains["q", "hl"],
        "gain_lp_db": min(gains["i", "lp"], gains["q", "lp"]),
        "gain_min_db": min(gains.values()),
        "imbalance_lp_db": imbalance["lp"],
        "imbalance_hl_db": imbalance["hl"],
        "imbalance_db": bench.larger_magnitude(imbalance.values()),
        "phase_lp_deg": phase["lp"],
        "phase_hl_deg": phase["hl"],
        "phase_error_deg": bench.larger_magnitude(value - 90.0 for value in phase.values()),
        "irr_lp_db": irr["lp"],
        "irr_hl_db": irr["hl"],
        "irr_db": min(irr.values()),
    }


def main(argv=None):
    return bench.run("measure.iq_conversion", options, figures, argv)


if __name__ == "__main__":
    sys.exit(main())
