import sys

from measure import bench, noise
from measure.bench import RF_HZ

MODES = ("lp", "hl")
TONES = {"rf": RF_HZ, "image": noise.IMAGE_HZ}


def options(parser):
    bench.window_option(parser, (30.0, 40.0))


def figures(folder, window_ns=(30.0, 40.0)):
    """EMF-to-IF power gains of the noise figure's denominator, in dB."""
    values = {}
    for mode in MODES:
        for band, tone_hz in TONES.items():
            gain = noise.tone_gain(folder / f"noise_gain_{mode}_{band}.txt", tone_hz, window_ns=window_ns)
            values[f"gain_{band}_{mode}_db"] = noise.db(gain)
    return values


def main(argv=None):
    return bench.run("measure.noise_gain", options, figures, argv)


if __name__ == "__main__":
    sys.exit(main())
