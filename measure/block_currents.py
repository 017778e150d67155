import sys

from measure import bench
from measure.bench import NS
from measure.waveform import MeasureError

MODULE = "measure.block_currents"
COLUMNS = ["vdd", "idd", "iref", "ibias", "icoil_p", "icoil_n", "isink", "iload", "ibuffer"]

# The quad sinks carry the IF load current through the switches, so they are not added again.
BLOCKS = {
    "bias": ["ibias"],
    "reference": ["iref"],
    "pair": ["icoil_p", "icoil_n"],
    "load": ["iload"],
    "buffer": ["ibuffer"],
}
CLOSURE_TOLERANCE = 0.01


def options(parser):
    bench.window_option(parser, (30.0, 40.0))


def mode_figures(folder, mode, start, stop):
    wave = bench.load(folder, f"block_currents_{mode}.txt", COLUMNS)
    means = {name: wave.mean(name, start, stop) for name in COLUMNS}
    for name in COLUMNS[1:]:
        if means[name] < 0:
            raise MeasureError(f"{wave.path.name}: {name} averages {means[name] * 1e3:.4g} mA, "
                               f"a drawn current cannot be negative")

    values = {f"{block}_{mode}_ma": sum(means[name] for name in names) * 1e3 for block, names in BLOCKS.items()}
    values[f"sink_{mode}_ma"] = means["isink"] * 1e3
    values[f"blocks_{mode}_ma"] = sum(values[f"{block}_{mode}_ma"] for block in BLOCKS)
    values[f"supply_{mode}_ma"] = means["idd"] * 1e3

    wave.columns["pdd"] = wave["vdd"] * wave["idd"]
    values[f"power_{mode}_mw"] = wave.mean("pdd", start, stop) * 1e3

    unaccounted = values[f"supply_{mode}_ma"] - values[f"blocks_{mode}_ma"]
    if abs(unaccounted) > CLOSURE_TOLERANCE * values[f"supply_{mode}_ma"]:
        raise MeasureError(f"{wave.path.name}: the blocks leave {unaccounted:.4g} mA of the supply current unaccounted")
    return values


def figures(folder, window_ns=(30.0, 40.0)):
    start, stop = window_ns[0] * NS, window_ns[1] * NS
    values = {}
    for mode in ("lp", "hl"):
        values.update(mode_figures(folder, mode, start, stop))
    return values


def main(argv=None):
    return bench.run(MODULE, options, figures, argv)


if __name__ == "__main__":
    sys.exit(main())
