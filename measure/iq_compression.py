import sys

from measure import bench, iq
from measure.bench import NS
from measure.waveform import MeasureError

VDS_COLUMNS = ["vds_pair_p", "vds_pair_n", "vds_cas_p", "vds_cas_n"]
QUAD_SINKS = ["vsink_i_p", "vsink_i_n", "vsink_q_p", "vsink_q_n"]
BUFFER_SINKS = ["vbuf_i_p", "vbuf_i_n", "vbuf_q_p", "vbuf_q_n"]
SINK_COLUMNS = QUAD_SINKS + BUFFER_SINKS

# The pin power is measured, so a step set to the margin level may read a few tenths of a dB above it
MARGIN_ROUNDING_DB = 0.5


def options(parser):
    bench.step_options(parser)
    parser.add_argument("--margin-dbm", type=float, default=-20.0,
                        help="highest input power whose steps give the sink margins (default: %(default)s)")


def figures(folder, start_ns=15.0, step_ns=15.0, steps=None, window_ns=10.0, margin_dbm=-20.0):
    wave = bench.load(folder, "iq_compression.txt", ["vrf", *iq.OUTPUTS, *VDS_COLUMNS, *SINK_COLUMNS])

    # 1 DB POINT PER PATH
    small_signal = {}
    p1db = {}
    below = {}
    for path, output in zip("iq", iq.OUTPUTS):
        powers, gains = bench.power_steps(wave, start_ns, step_ns, steps, window_ns, output=output)
        small_signal[path], p1db[path], below[path] = bench.one_db_point(powers, gains, f"{output}: ")
    steps_past = len(powers) - max(below.values())

    # DRAIN PEAK UP TO THE STEP PAST THE LATER 1 DB POINT
    vds_peak = bench.highest_of([wave], VDS_COLUMNS, 0.0, (start_ns + (max(below.values()) + 1) * step_ns) * NS)

    # SINK MARGINS AT MODERATE DRIVE
    windows = bench.step_windows(wave, start_ns, step_ns, steps, window_ns)
    judged = [window for window, power in zip(windows, powers) if power <= margin_dbm + MARGIN_ROUNDING_DB]
    if not judged:
        raise MeasureError(f"{wave.path.name}: no step at or below {margin_dbm:g} dBm "
                           f"for the sink margins (first step at {powers[0]:.1f} dBm)")

    def margin(columns):
        return min(bench.lowest_of([wave], columns, start, stop) for start, stop in judged)

    return {
        "p1db_i_dbm": p1db["i"],
        "p1db_q_dbm": p1db["q"],
        "p1db_hl_dbm": min(p1db.values()),
        "gain_small_i_db": small_signal["i"],
        "gain_small_q_db": small_signal["q"],
        "vds_peak_v": vds_peak,
        "sink_margin_v": margin(SINK_COLUMNS),
        "quad_sink_margin_v": margin(QUAD_SINKS),
        "buffer_sink_margin_v": margin(BUFFER_SINKS),
        "steps_past": steps_past,
    }


def main(argv=None):
    return bench.run("measure.iq_compression", options, figures, argv)


if __name__ == "__main__":
    sys.exit(main())
