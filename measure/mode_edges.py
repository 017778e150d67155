import itertools
import sys

from measure import bench, mode
from measure.bench import NS
from measure.waveform import MeasureError

MODULE = "measure.mode_edges"
RECORD = "mode_edge.txt"

# (mode_gm, mode_quad)
SETTINGS = {(0, 0): "lp", (0, 1): "lg", (1, 0): "hg", (1, 1): "hl"}
PINS = ("pin_gm", "pin_quad")

# A pin reads low under this fraction of the supply and high over one minus it.
PIN_MARGIN = 0.1


def pin_setting(wave, start, stop):
    levels = []
    for pin in PINS:
        level = wave.mean(pin, start, stop)
        if level < PIN_MARGIN:
            levels.append(0)
        elif level > 1.0 - PIN_MARGIN:
            levels.append(1)
        else:
            raise MeasureError(f"{wave.path.parent.name}/{wave.path.name}: {pin} at {level:.2f} of the supply "
                               f"over {start / NS:g} to {stop / NS:g} ns, neither low nor high")
    return SETTINGS[tuple(levels)]


def edges(folders, edge, window, reference):
    """Each record by its start and end settings, as its mode pins held them."""
    found = {}
    for folder in folders:
        wave = bench.load(folder, RECORD, ["vrf", "vif", *PINS])
        last = wave.time[-1]
        change = (pin_setting(wave, reference, edge), pin_setting(wave, last - window, last))
        if change[0] == change[1]:
            raise MeasureError(f"{folder}: the pins stay at {change[0]}, no mode change")
        if change in found:
            raise MeasureError(f"{folder} and {found[change].path.parent}: two records of {change[0]} to {change[1]}")
        found[change] = wave

    missing = [f"{start} to {end}" for start, end in itertools.permutations(SETTINGS.values(), 2)
               if (start, end) not in found]
    if missing:
        raise MeasureError(f"no record of {', '.join(missing)}")
    return found


def options(parser):
    parser.add_argument("--corner", default="slow", help="read the run folders named CORNER_* (default: %(default)s)")
    parser.add_argument("--edge-ns", type=float, default=50.0, help="time of the mode-pin change")
    parser.add_argument("--window-ns", type=float, default=10.0, help="length of each gain window")
    parser.add_argument("--reference-ns", type=float, default=40.0,
                        help="start of the window before the edge that gives the reverse edge's final gain")
    parser.add_argument("--limit-ns", type=float, default=200.0, help="longest settling time that passes")


def figures(folder, corner="slow", edge_ns=50.0, window_ns=10.0, reference_ns=40.0, limit_ns=200.0):
    edge, window, reference = edge_ns * NS, window_ns * NS, reference_ns * NS
    runs = sorted(run for run in folder.glob(f"{corner}_*") if run.is_dir())
    if not runs:
        raise MeasureError(f"{folder}: no run folder at {corner}")
    records = edges(runs, edge, window, reference)

    values = {}
    for (start, end), wave in records.items():
        # The final gain of an edge into a setting is the gain before the edge of the record
        # that leaves it again, so a slow tail can't pass as settled.
        final = bench.gain_db(records[end, start], reference, reference + window)
        label = f"{start} to {end} ({wave.path.parent.name})"
        gains = mode.window_gains(wave, edge, window)
        values[f"settle_{start}_to_{end}_ns"] = mode.settle_ns(wave, gains, final, edge, window, label)

    values = dict(sorted(values.items()))

    # Each time is a whole number of windows, give or take a rounding step.
    slow = [f"{name} = {value:g}" for name, value in values.items() if round(value, 6) > limit_ns]
    if slow:
        raise MeasureError(f"{', '.join(slow)}, over the {limit_ns:g} ns limit")
    values["settle_ns"] = max(values.values())
    return values


def main(argv=None):
    return bench.run(MODULE, options, figures, argv)


if __name__ == "__main__":
    sys.exit(main())
