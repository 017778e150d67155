import sys

from measure import bench
from measure.waveform import MeasureError

MODULE = "measure.gain_power"
MODES = ("lp", "hl")


def options(parser):
    parser.add_argument("--start-ns", type=float, default=15.0, help="start of the first step")
    parser.add_argument("--step-ns", type=float, default=15.0, help="length of each power step")
    parser.add_argument("--steps", type=int, default=None,
                        help="number of steps (default: every whole step in the record)")
    parser.add_argument("--window-ns", type=float, default=10.0,
                        help="projection window at the end of each step")


def load(folder, mode):
    return bench.load(folder, f"gain_power_{mode}.txt", ["vrf", "vif"])


def sweep(wave, start_ns=15.0, step_ns=15.0, steps=None, window_ns=10.0):
    return bench.power_steps(wave, start_ns, step_ns, steps, window_ns)


def one_db_point(powers, gains, label):
    """Small-signal gain from the first two steps, the interpolated 1 dB point and the steps beyond it."""
    small_signal = (gains[0] + gains[1]) / 2.0
    target = small_signal - 1.0
    below = next((k for k in range(1, len(gains)) if gains[k] < target), None)
    if below is None:
        raise MeasureError(
            f"{label}: gain never fell 1 dB below {small_signal:.2f} dB "
            f"(last step at {powers[-1]:.1f} dBm, {gains[-1]:.2f} dB)"
        )
    steps_past = len(gains) - below
    if steps_past < 2:
        raise MeasureError(
            f"{label}: only {steps_past} step past the 1 dB point, the sweep must go at least two steps beyond it"
        )
    fraction = (target - gains[below - 1]) / (gains[below] - gains[below - 1])
    p1db = powers[below - 1] + fraction * (powers[below] - powers[below - 1])
    return small_signal, p1db, steps_past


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
