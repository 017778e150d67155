import sys

from measure import bench, iq
from measure.bench import IF_HZ, NS, RF_HZ

LO_HZ = RF_HZ - IF_HZ
IMAGE_HZ = LO_HZ - IF_HZ
MODES = ("lp", "hl")


def options(parser):
    bench.window_option(parser, (60.0, 70.0))


def sideband_gain(wave, start, stop, rf_hz):
    """Wanted-sideband output per volt of RF input at rf_hz."""
    return abs(iq.wanted(*iq.settled_phasors(wave, start, stop))) / bench.rf_amplitude(wave, start, stop, rf_hz)


def figures(folder, window_ns=(60.0, 70.0)):
    start, stop = window_ns[0] * NS, window_ns[1] * NS
    rejection = {}
    image_gains = {}
    for mode in MODES:
        wanted = bench.load(folder, f"iq_image_wanted_{mode}.txt", ["vrf", *iq.OUTPUTS])
        image = bench.load(folder, f"iq_image_image_{mode}.txt", ["vrf", *iq.OUTPUTS])
        rejection[mode] = iq.at_floor(iq.ratio_db(sideband_gain(wanted, start, stop, RF_HZ),
                                                  sideband_gain(image, start, stop, IMAGE_HZ), f"{mode} image rejection"))
        image_gains[mode] = bench.gain_db(image, start, stop, IMAGE_HZ, output="vif_i")

    return {
        "image_rejection_lp_db": rejection["lp"],
        "image_rejection_hl_db": rejection["hl"],
        "image_rejection_db": min(rejection.values()),
        "image_rejection_floor_db": iq.balance_floor_db(),
        "gain_image_i_lp_db": image_gains["lp"],
        "gain_image_i_hl_db": image_gains["hl"],
    }


def main(argv=None):
    return bench.run("measure.iq_image", options, figures, argv)


if __name__ == "__main__":
    sys.exit(main())
