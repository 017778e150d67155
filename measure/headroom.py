import sys

from measure import bench
from measure.bench import NS

QUAD_SINKS = ["vsink_p", "vsink_n"]
BUFFER_SINKS = ["vbuf_sink_p", "vbuf_sink_n"]
SINK_COLUMNS = QUAD_SINKS + BUFFER_SINKS


def options(parser):
    bench.window_option(parser, (30.0, 40.0))


def figures(folder, window_ns=(30.0, 40.0)):
    start, stop = window_ns[0] * NS, window_ns[1] * NS
    waves = {
        mode: bench.load(folder, f"headroom_{mode}.txt", [*SINK_COLUMNS, "vif_cm", "vb_lo"])
        for mode in ("lp", "hl")
    }

    return {
        "sink_margin_v": bench.lowest_of(waves.values(), SINK_COLUMNS, start, stop),
        "quad_sink_margin_v": bench.lowest_of(waves.values(), QUAD_SINKS, start, stop),
        "buffer_sink_margin_v": bench.lowest_of(waves.values(), BUFFER_SINKS, start, stop),
        "if_cm_lp_v": waves["lp"].mean("vif_cm", start, stop),
        "if_cm_hl_v": waves["hl"].mean("vif_cm", start, stop),
        "vb_lo_lp_v": waves["lp"].mean("vb_lo", start, stop),
        "vb_lo_hl_v": waves["hl"].mean("vb_lo", start, stop),
    }


def main(argv=None):
    return bench.run("measure.headroom", options, figures, argv)


if __name__ == "__main__":
    sys.exit(main())
