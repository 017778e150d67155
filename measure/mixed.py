import sys

from measure import bench, power
from measure.bench import NS
from measure.waveform import MeasureError

MODULE = "measure.mixed"
SETTINGS = ("hg", "lg")


def options(parser):
    bench.step_options(parser)
    parser.set_defaults(start_ns=40.0)
    parser.add_argument("--power-window-ns", nargs=2, type=float, default=[30.0, 40.0], metavar=("START", "STOP"),
                        help="window before the RF is switched on that gives the supply power (default: %(default)s)")
    parser.add_argument("--gain-dbm", type=float, default=-30.0,
                        help="pin power of the step that gives the conversion gain (default: %(default)s)")
    parser.add_argument("--outputs", nargs="+", default=["vif"], metavar="COLUMN",
                        help="IF output columns, each judged on its own (default: %(default)s)")
    parser.add_argument("--prefix", default="mixed",
                        help="records are PREFIX_hg.txt and PREFIX_lg.txt (default: %(default)s)")


def step_at(powers, dbm, label):
    """Index of the step whose measured pin power is nearest dbm. It must lie within 1 dB of it."""
    nearest = min(range(len(powers)), key=lambda k: abs(powers[k] - dbm))
    if abs(powers[nearest] - dbm) > 1.0:
        raise MeasureError(f"{label}: no step near {dbm:g} dBm (nearest at {powers[nearest]:.1f} dBm)")
    return nearest


def figures(folder, start_ns=40.0, step_ns=15.0, steps=None, window_ns=10.0, power_window_ns=(30.0, 40.0),
            gain_dbm=-30.0, outputs=("vif",), prefix="mixed"):
    if not outputs:
        raise MeasureError("no output column to judge")
    values = {}
    for setting in SETTINGS:
        wave = bench.load(folder, f"{prefix}_{setting}.txt", ["vrf", *outputs, "vdd", "idd"])
        gain = {}
        p1db = {}
        for output in outputs:
            label = f"{wave.path.name} {output}"
            powers, gains = bench.power_steps(wave, start_ns, step_ns, steps, window_ns, output=output)
            gain[output] = gains[step_at(powers, gain_dbm, label)]
            _, p1db[output], _ = bench.one_db_point(powers, gains, f"{label}: ")

        values[f"gain_{setting}_db"] = min(gain.values())
        values[f"p1db_{setting}_dbm"] = min(p1db.values())
        values[f"power_{setting}_mw"] = power.supply_power(wave, power_window_ns[0] * NS, power_window_ns[1] * NS) * 1e3
        if len(outputs) > 1:
            for output in outputs:
                values[f"gain_{output}_{setting}_db"] = gain[output]
                values[f"p1db_{output}_{setting}_dbm"] = p1db[output]
    return values


def main(argv=None):
    return bench.run(MODULE, options, figures, argv)


if __name__ == "__main__":
    sys.exit(main())
