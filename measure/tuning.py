import sys

import numpy as np

from measure import bench
from measure.bench import NS
from measure.waveform import MeasureError

MODULE = "measure.tuning"
FREQUENCIES_MHZ = list(range(2000, 2801, 50))


def options(parser):
    bench.window_option(parser, (30.0, 50.0))


def peak_mhz(frequencies, gains):
    """Peak of the parabola through the highest gain and its two neighbours."""
    top = int(np.argmax(gains))
    if top in (0, len(gains) - 1):
        raise MeasureError(f"the gain peaks at the edge of the sweep ({frequencies[top]} MHz)")
    left, middle, right = gains[top - 1], gains[top], gains[top + 1]
    step = frequencies[top + 1] - frequencies[top]
    curvature = left - 2.0 * middle + right
    return frequencies[top] + 0.5 * step * (left - right) / curvature


def figures(folder, window_ns=(30.0, 50.0)):
    start, stop = window_ns[0] * NS, window_ns[1] * NS
    values = {}
    for mode in ("lp", "hl"):
        gains = []
        for mhz in FREQUENCIES_MHZ:
            wave = bench.load(folder, f"tuning_{mode}_{mhz}.txt", ["vrf", "vif"])
            gain = bench.gain_db(wave, start, stop, rf_hz=mhz * 1e6)
            values[f"gain_{mode}_{mhz}_db"] = gain
            gains.append(gain)
        values[f"peak_{mode}_mhz"] = peak_mhz(FREQUENCIES_MHZ, gains)
        values[f"peak_gain_{mode}_db"] = max(gains)
    return values


def main(argv=None):
    return bench.run(MODULE, options, figures, argv)


if __name__ == "__main__":
    sys.exit(main())
