import math
import sys

from measure import bench
from measure.bench import IF_HZ, NS, RF_HZ
from measure.waveform import MeasureError

LO_HZ = RF_HZ - IF_HZ
IMAGE_HZ = LO_HZ - IF_HZ
PER_PATH = ["vsrc", "vlo", "vgate", "vgate_cm", "vifc", "vifc_cm", "vif", "vif_cm"]


def amplitude(wave, name, frequency, start, stop):
    value = abs(wave.project(name, frequency, start, stop))
    if value == 0.0:
        raise MeasureError(f"{wave.path.name}: no {frequency / 1e6:g} MHz tone on {name} "
                           f"in {start / NS:g} to {stop / NS:g} ns")
    return value


def db(ratio):
    return 20.0 * math.log10(ratio)


def options(parser):
    bench.window_option(parser, (30.0, 40.0))
    parser.add_argument("--record", default="gain_stages.txt", help="record in the run folder (default: %(default)s)")
    parser.add_argument("--paths", nargs="+", default=[""], metavar="PATH",
                        help="column suffixes of the paths, i q for the I/Q core (default: one path, no suffix)")


def figures(folder, window_ns=(30.0, 40.0), record="gain_stages.txt", paths=("",)):
    start, stop = window_ns[0] * NS, window_ns[1] * NS
    columns = {path: {name: f"{name}_{path}" if path else name for name in PER_PATH} for path in paths}
    wave = bench.load(folder, record, ["vrf", "vtank", *(column for path in paths for column in columns[path].values())])

    rf = amplitude(wave, "vrf", RF_HZ, start, stop)
    tank = amplitude(wave, "vtank", RF_HZ, start, stop)
    values = {"tank_gain_db": db(tank / rf),
              "tank_image_db": db(abs(wave.project("vtank", IMAGE_HZ, start, stop)) / tank)}
    for path in paths:
        name = columns[path]
        suffix = f"_{path}" if path else ""
        source = amplitude(wave, name["vsrc"], RF_HZ, start, stop)
        ifc = amplitude(wave, name["vifc"], IF_HZ, start, stop)
        output = amplitude(wave, name["vif"], IF_HZ, start, stop)
        values |= {
            f"coupling_gain{suffix}_db": db(source / tank),
            f"source_image{suffix}_db": db(abs(wave.project(name["vsrc"], IMAGE_HZ, start, stop)) / source),
            f"quad_gain{suffix}_db": db(ifc / tank),
            f"buffer_gain{suffix}_db": db(output / ifc),
            f"gain{suffix}_db": db(output / rf),
            f"lo_pin{suffix}_v": amplitude(wave, name["vlo"], LO_HZ, start, stop),
            f"gate_swing{suffix}_v": amplitude(wave, name["vgate"], LO_HZ, start, stop),
            f"gate_cm{suffix}_v": wave.mean(name["vgate_cm"], start, stop),
            f"gate_cm_lo{suffix}_v": abs(wave.project(name["vgate_cm"], LO_HZ, start, stop)),
            f"gate_cm_2lo{suffix}_v": abs(wave.project(name["vgate_cm"], 2 * LO_HZ, start, stop)),
            f"ifc_cm{suffix}_v": wave.mean(name["vifc_cm"], start, stop),
            f"if_cm{suffix}_v": wave.mean(name["vif_cm"], start, stop),
        }
    return values


def main(argv=None):
    return bench.run("measure.gain_stages", options, figures, argv)


if __name__ == "__main__":
    sys.exit(main())
