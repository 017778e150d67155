import sys

from measure import bench, iq
from measure.bench import NS

MODES = ("lp", "hl")


def options(parser):
    bench.window_option(parser, (80.0, 90.0))


def figures(folder, window_ns=(80.0, 90.0)):
    start, stop = window_ns[0] * NS, window_ns[1] * NS
    gains = {}
    imbalance = {}
    phase = {}
    irr = {}
    isolation = {}
    for mode in MODES:
        wave = bench.load(folder, f"iq_conversion_{mode}.txt", ["vrf", *iq.OUTPUTS])
        for path, output in zip("iq", iq.OUTPUTS):
            gains[path, mode] = bench.gain_db(wave, start, stop, output=output)

        i, q = iq.settled_phasors(wave, start, stop)
        imbalance[mode] = iq.imbalance_db(i, q)
        phase[mode] = iq.phase_deg(i, q)
        irr[mode] = iq.at_floor(iq.irr_db(i, q))
        isolation[mode] = bench.isolation(wave, start, stop, iq.OUTPUTS)

    figures = {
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
        "irr_floor_db": iq.balance_floor_db(),
    }
    for mode in MODES:
        figures[f"lo_rf_{mode}_db"] = isolation[mode]["lo_rf"]
        for path, output in zip("iq", iq.OUTPUTS):
            figures[f"lo_if_{path}_{mode}_db"] = isolation[mode]["lo_if", output]
            figures[f"rf_if_{path}_{mode}_db"] = isolation[mode]["rf_if", output]
    figures["lo_rf_db"] = min(isolation[mode]["lo_rf"] for mode in MODES)
    for name in ("lo_if", "rf_if"):
        figures[f"{name}_db"] = min(isolation[mode][name, output] for mode in MODES for output in iq.OUTPUTS)
    return figures


def main(argv=None):
    return bench.run("measure.iq_conversion", options, figures, argv)


if __name__ == "__main__":
    sys.exit(main())
