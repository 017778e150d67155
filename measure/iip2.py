import math
import sys

from measure import bench, twotone
from measure.bench import IF_LOAD_OHM as IF_OHM, LO_DBM, LO_HZ, NS, RF_HZ, SOURCE_OHM
from measure.waveform import MeasureError

MODULE = "measure.iip2"
RF2_HZ = 2.41e9
IM2_HZ = RF2_HZ - RF_HZ
WINDOW_NS = (80.0, 180.0)
CHECK_START_NS = 70.0
GAIN_WINDOW_NS = (30.0, 40.0)

# The product of a settled core is the same phasor in every window of whole periods. A decaying
# residue can give two windows the same magnitude at different phases, so the phasors are
# compared, and their difference may be at most this share of the product.
SETTLED_CHANGE = 0.05

# The simulator's own jitter moves the 10 MHz phasor by about -157 dBm (into 1 kohm) from one
# window to the next in the extracted runs, and a difference under this level is not taken as
# settling. The nominal schematic leaves -165 to -169 dBm in the bin.
JITTER_DBM = -150.0

# A product under this level is too close to the jitter, so only a lower bound on the intercept
# is printed, under its own name, and a row on iip2_dbm fails.
RESOLVED_DBM = -140.0

# With the RF off, no pin may carry an RF tone above this.
RF_OFF_DBM = -100.0


def check_periods(start, stop, *frequencies):
    base = 0
    for frequency in frequencies:
        base = math.gcd(base, twotone.whole_hz(frequency))
    periods = (stop - start) * base
    if round(periods) < 1 or abs(periods - round(periods)) > 1e-6:
        raise MeasureError(
            f"window {start / NS:g} to {stop / NS:g} ns is not a whole number of periods of "
            f"{base / 1e6:g} MHz ({1e9 / base:g} ns)"
        )


def phasor(wave, name, frequency, start, stop, label):
    value = wave.project(name, frequency, start, stop)
    if value == 0.0:
        raise MeasureError(f"{wave.path.name}: no {label} at {frequency / 1e6:g} MHz on {name} "
                           f"in {start / NS:g} to {stop / NS:g} ns")
    return value


def amplitude(wave, name, frequency, start, stop, label):
    return abs(phasor(wave, name, frequency, start, stop, label))


def db(value):
    return 20.0 * math.log10(value)


def amplitude_at(dbm, ohm=IF_OHM):
    return math.sqrt(2.0 * ohm * 1e-3 * 10 ** (dbm / 10.0))


def isolations(wave, start, stop, output="vif"):
    return {
        "lo_rf_db": LO_DBM - bench.tone_dbm(wave, "vrf", LO_HZ, start, stop, SOURCE_OHM),
        "lo_if_db": LO_DBM - bench.tone_dbm(wave, output, LO_HZ, start, stop, IF_OHM),
    }


# SINGLE TONE

def single_gain(wave, start, stop, output="vif"):
    check_periods(start, stop, RF_HZ, LO_HZ)
    return bench.gain_db(wave, start, stop, output=output)


# TWO TONES

def intercept(wave, start, stop, check_start, output="vif"):
    """Input second-order intercept, the lower of the two tones' figures, from a window and
    the same product from a second window of the same length starting at check_start."""
    length = stop - start
    for first in (start, check_start):
        wave.check_window(first, first + length)
        check_periods(first, first + length, RF_HZ, RF2_HZ, LO_HZ)

    rf = list(twotone.amplitudes(wave, "vrf", {"RF tone 1": RF_HZ, "RF tone 2": RF2_HZ}, start, stop).values())
    balance = db(rf[0] / rf[1])
    if abs(balance) > twotone.TONE_BALANCE_DB:
        raise MeasureError(
            f"{wave.path.name}: RF tones at {RF_HZ / 1e6:g} and {RF2_HZ / 1e6:g} MHz differ by "
            f"{abs(balance):.1f} dB, more than {twotone.TONE_BALANCE_DB:g} dB"
        )
    if_tones = {"IF tone 1": RF_HZ - LO_HZ, "IF tone 2": RF2_HZ - LO_HZ}
    fundamentals = list(twotone.amplitudes(wave, output, if_tones, start, stop).values())
    product = phasor(wave, output, IM2_HZ, start, stop, "second-order product")
    im2 = abs(product)

    tones_dbm = [bench.power_dbm(value, SOURCE_OHM) for value in rf]

    def lower_intercept(product):
        return min(tone + db(fundamental / product) for tone, fundamental in zip(tones_dbm, fundamentals))

    values = {
        "tone_dbm": sum(tones_dbm) / 2.0,
        "gain_two_tone_db": db(fundamentals[0] / rf[0]),
        "im2_dbm": bench.power_dbm(im2, IF_OHM),
    }
    if values["im2_dbm"] < RESOLVED_DBM:
        values["iip2_at_least_dbm"] = lower_intercept(amplitude_at(RESOLVED_DBM))
    else:
        check = wave.project(output, IM2_HZ, check_start, check_start + length)
        change = abs(check - product) / im2
        if change > max(SETTLED_CHANGE, amplitude_at(JITTER_DBM) / im2):
            difference_dbm = bench.power_dbm(abs(check - product), IF_OHM)
            raise MeasureError(
                f"{wave.path.name}: the 10 MHz product changes by {100 * change:.1f}% of itself "
                f"({difference_dbm:.1f} dBm) from the window at {start / NS:g} ns to the one at "
                f"{check_start / NS:g} ns, more than {100 * SETTLED_CHANGE:g}% and more than "
                f"{JITTER_DBM:g} dBm, so the core has not settled"
            )
        values["im2_change_pct"] = 100.0 * change
        values["iip2_dbm"] = lower_intercept(im2)

    values.update(isolations(wave, start, stop, output))
    return values


def lo_alone(wave, start, stop, output="vif"):
    """The 10 MHz bin of the IF output and the LO leakage of a run without RF."""
    check_periods(start, stop, RF_HZ, RF2_HZ, LO_HZ)
    for hz in (RF_HZ, RF2_HZ):
        level = abs(wave.project("vrf", hz, start, stop))
        if level > 0.0 and bench.power_dbm(level, SOURCE_OHM) > RF_OFF_DBM:
            raise MeasureError(
                f"{wave.path.name}: {bench.power_dbm(level, SOURCE_OHM):.1f} dBm at {hz / 1e6:g} MHz on the pins, "
                "so the RF is not off"
            )
    residue = amplitude(wave, output, IM2_HZ, start, stop, "residue")
    return {"im2_rf_off_dbm": bench.power_dbm(residue, IF_OHM), **isolations(wave, start, stop, output)}


# COMMAND LINE

def options(parser):
    parser.add_argument("--window-ns", nargs=2, type=float, default=list(WINDOW_NS), metavar=("START", "STOP"),
                        help="two-tone window, whole periods of 10 MHz (default: %(default)s)")
    parser.add_argument("--check-ns", type=float, default=CHECK_START_NS,
                        help="start of the second window of the same length (default: %(default)s)")
    parser.add_argument("--gain-window-ns", nargs=2, type=float, default=list(GAIN_WINDOW_NS),
                        metavar=("START", "STOP"), help="single-tone window (default: %(default)s)")
    parser.add_argument("--records", default="iip2", help="reads RECORDS_single.txt and RECORDS_two.txt")
    parser.add_argument("--output", default="vif", help="IF column (default: %(default)s)")
    parser.add_argument("--rf-off", action="store_true",
                        help="a run without RF: print the 10 MHz bin and the LO isolations only")


def figures(folder, window_ns=WINDOW_NS, check_ns=CHECK_START_NS, gain_window_ns=GAIN_WINDOW_NS,
            records="iip2", output="vif", rf_off=False):
    start, stop = window_ns[0] * NS, window_ns[1] * NS
    two = bench.load(folder, f"{records}_two.txt", ["vrf", output])
    if rf_off:
        return lo_alone(two, start, stop, output)

    single = bench.load(folder, f"{records}_single.txt", ["vrf", output])
    values = {"gain_db": single_gain(single, gain_window_ns[0] * NS, gain_window_ns[1] * NS, output)}
    values.update(intercept(two, start, stop, check_ns * NS, output))
    return values


def main(argv=None):
    return bench.run(MODULE, options, figures, argv)


if __name__ == "__main__":
    sys.exit(main())
