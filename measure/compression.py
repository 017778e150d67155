import sys

from measure import bench
from measure.bench import NS

VDS_COLUMNS = ["vds_pair_p", "vds_pair_n", "vds_cas_p", "vds_cas_n"]


def options(parser):
    bench.step_options(parser)


def figures(folder, start_ns=15.0, step_ns=15.0, steps=None, window_ns=10.0):
    wave = bench.load(folder, "compression.txt", ["vrf", "vif", *VDS_COLUMNS])

    # GAIN AND INPUT POWER PER STEP
    powers, gains = bench.power_steps(wave, start_ns, step_ns, steps, window_ns)

    # 1 DB POINT
    small_signal, p1db, below = bench.one_db_point(powers, gains, "")
    steps_past = len(gains) - below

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
