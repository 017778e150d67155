import math
import sys

from measure import bench
from measure.bench import IF_HZ, NS
from measure.waveform import MeasureError

MODES = ("lp", "hl")
TONES = {"rf": 2.4e9, "image": 2.2e9}


def options(parser):
    bench.window_option(parser, (30.0, 40.0))


def emf_gain_db(wave, tone_hz, start, stop):
    """IF amplitude at 100 MHz over the source EMF's amplitude at the tone, in dB."""
    emf = abs(wave.project("vemf", tone_hz, start, stop))
    output = abs(wave.project("vif", IF_HZ, start, stop))
    if emf == 0.0:
        raise MeasureError(f"{wave.path.name}: no {tone_hz / 1e9:g} GHz tone in the source EMF")
    if output == 0.0:
        raise MeasureError(f"{wave.path.name}: no IF tone")
    return 20.0 * math.log10(output / emf)


def figures(folder, window_ns=(30.0, 40.0)):
    start, stop = window_ns[0] * NS, window_ns[1] * NS
    values = {}
    for mode in MODES:
        for band, tone_hz in TONES.items():
            wave = bench.load(folder, f"noise_gain_{mode}_{band}.txt", ["vemf", "vif"])
            values[f"gain_{band}_{mode}_db"] = emf_gain_db(wave, tone_hz, start, stop)
    return values


def main(argv=None):
    return bench.run("measure.noise_gain", options, figures, argv)


if __name__ == "__main__":
    sys.exit(main())
