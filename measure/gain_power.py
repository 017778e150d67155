import sys

from measure import bench

MODULE = "measure.gain_power"
MODES = ("lp", "hl")


def options(parser):
    bench.step_options(parser)


def load(folder, mode):
    return bench.load(folder, f"gain_power_{mode}.txt", ["vrf", "vif"])


def sweep(wave, start_ns=15.0, step_ns=15.0, steps=None, window_ns=10.0):
    return bench.power_steps(wave, start_ns, step_ns, steps, window_ns)


def one_db_point(powers, gains, label):
    small_signal, p1db, below = bench.one_db_point(powers, gains, f"{label}: ")
    return small_signal, p1db, len(gains) - below


def figures(folder, start_ns=15.0, step_ns=15.0, steps=None, window_ns=10.0):
    values = {}
    for mode in MODES:
        wave = load(folder, mode)
        powers, gains = sweep(wave, start_ns, step_ns, steps, window_ns)
        small_signal, p1db, steps_past = one_db_point(powers, gains, wave.path.name)
        values[f"gain_small_{mode}_db"] = small_signal
        values[f"p1db_{mode}_dbm"] = p1db
        values[f"steps_past_{mode}"] = steps_past
    return values


def main(argv=None):
    return bench.run(MODULE, options, figures, argv)


if __name__ == "__main__":
    sys.exit(main())
