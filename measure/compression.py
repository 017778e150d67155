import sys

from measure import bench
from measure.bench import NS
from measure.waveform import MeasureError

VDS_COLUMNS = ["vds_pair_p", "vds_pair_n", "vds_cas_p", "vds_cas_n"]


def options(parser):
    parser.add_argument("--start-ns", type=float, default=15.0, help="start of the first step")
    parser.add_argument("--step-ns", type=float, default=15.0, help="length of each power step")
    parser.add_argument("--steps", type=int, default=None,
                        help="number of steps (default: every whole step in the record)")
    parser.add_argument("--window-ns", type=float, default=10.0,
                        help="projection window at the end of each step")


def figures(folder, start_ns=15.0, step_ns=15.0, steps=None, window_ns=10.0):
    wave = bench.load(folder, "compression.txt", ["vrf", "vif", *VDS_COLUMNS])

    # GAIN AND INPUT POWER PER STEP
    powers, gains = bench.power_steps(wave, start_ns, step_ns, steps, window_ns)
    steps = len(gains)

    # 1 DB POINT
    small_signal = (gains[0] + gains[1]) / 2.0
    target = small_signal - 1.0
    below = next((k for k in range(1, steps) if gains[k] < target), None)
    if below is None:
        raise MeasureError(
            f"gain never fell 1 dB below {small_signal:.2f} dB "
            f"(last step at {powers[-1]:.1f} dBm, {gains[-1]:.2f} dB)"
        )
    steps_past = steps - below
    if steps_past < 2:
        raise MeasureError(
            f"only {steps_past} step past the 1 dB point, the sweep must go at least two steps beyond it"
        )
    fraction = (target - gains[below - 1]) / (gains[below] - gains[below - 1])
    p1db = powers[below - 1] + fraction * (powers[below] - powers[below - 1])

    vds_peak = bench.highest_of([wave], VDS_COLUMNS, 0.0, (start_ns + (below + 1) * step_ns) * NS)

    return {
        "p1db_hl_dbm": p1db,
        "gain_small_db": small_signal,
        "vds_peak_v": vds_peak,
        "steps_past": steps_past,
    }


def main(argv=None):
    return bench.run("measure.compression", options, figures, argv)


if __name__ == "__main__":
    sys.exit(main())
