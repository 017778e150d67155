import sys

from measure import bench, iq
from measure.bench import IF_LOAD_OHM, LO_DBM, LO_HZ, NS, SOURCE_OHM
from measure.waveform import MeasureError

MODES = ("lp", "hl")
PORTS = {"rf": ("vrf", SOURCE_OHM), "if_i": ("vif_i", IF_LOAD_OHM), "if_q": ("vif_q", IF_LOAD_OHM)}


def options(parser):
    bench.window_option(parser, (60.0, 70.0))


def shares(lagging, leading):
    """Leaks of the I and Q LOs at one port, from the port's LO phasor with the Q LO lagging the
    I LO (L_Q = -j L_I) and with it turned over (L_Q = +j L_I), as X = a L_I + b L_Q."""
    from_i = (lagging + leading) / 2
    from_q = (leading - lagging) / 2j
    return from_i, from_q


def isolation_db(phasor, ohm, label):
    amplitude = abs(phasor)
    if amplitude == 0.0:
        raise MeasureError(f"{label}: no LO leak at all")
    return LO_DBM - bench.power_dbm(amplitude, ohm)


def figures(folder, window_ns=(60.0, 70.0)):
    start, stop = window_ns[0] * NS, window_ns[1] * NS
    values = {}
    for mode in MODES:
        waves = {order: bench.load(folder, f"iq_isolation_{mode}_{order}.txt", ["vrf", *iq.OUTPUTS])
                 for order in ("lagging", "leading")}
        for port, (column, ohm) in PORTS.items():
            lagging, leading = (complex(waves[order].project(column, LO_HZ, start, stop)) for order in waves)
            from_i, from_q = shares(lagging, leading)
            label = f"{mode} {port}"
            values[f"lo_i_{port}_{mode}_db"] = isolation_db(from_i, ohm, label)
            values[f"lo_q_{port}_{mode}_db"] = isolation_db(from_q, ohm, label)

    values["lo_rf_db"] = min(values[f"lo_{lo}_rf_{mode}_db"] for lo in "iq" for mode in MODES)
    values["lo_own_if_db"] = min(values[f"lo_{path}_if_{path}_{mode}_db"] for path in "iq" for mode in MODES)
    values["lo_other_if_db"] = min(values[f"lo_{lo}_if_{path}_{mode}_db"]
                                   for lo, path in (("i", "q"), ("q", "i")) for mode in MODES)
    return values


def main(argv=None):
    return bench.run("measure.iq_isolation", options, figures, argv)


if __name__ == "__main__":
    sys.exit(main())
