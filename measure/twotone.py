import math
import sys

from measure import bench
from measure.bench import NS, SOURCE_OHM
from measure.waveform import MeasureError

MODULE = "measure.twotone"
WINDOW_NS = 100.0
IM3_SLOPE_RANGE = (2.5, 3.5)
LEVEL_SPAN_DB = 1.0
TONE_BALANCE_DB = 3.0

# A tone this far below the strongest one in its signal is interpolation and projection noise,
# not a product, so it counts as missing rather than giving an intercept tens of dB too high.
MISSING_DBC = 100.0


def whole_hz(frequency):
    hz = int(round(frequency))
    if hz <= 0 or abs(hz - frequency) > 1e-3:
        raise MeasureError(f"tone frequency {frequency:g} Hz is not a positive whole number of Hz")
    return hz


def spacing_hz(f1, f2, f_lo):
    """Largest frequency of which every RF, LO and IF tone is a multiple."""
    return math.gcd(math.gcd(whole_hz(f1), whole_hz(f2)), whole_hz(f_lo))


def check_periods(start, stop, f1, f2, f_lo):
    base = spacing_hz(f1, f2, f_lo)
    periods = (stop - start) * base
    if round(periods) < 1 or abs(periods - round(periods)) > 1e-6:
        raise MeasureError(
            f"window {start / NS:g} to {stop / NS:g} ns is not a whole number of periods of "
            f"{base / 1e6:g} MHz ({1e9 / base:g} ns)"
        )


def amplitudes(wave, name, tones, start, stop):
    values = {label: abs(wave.project(name, hz, start, stop)) for label, hz in tones.items()}
    floor = max(values.values()) * 10 ** (-MISSING_DBC / 20)
    for label, value in values.items():
        if value == 0.0 or value < floor:
            raise MeasureError(
                f"{wave.path.name}: no {label} at {tones[label] / 1e6:g} MHz "
                f"in {start / NS:g} to {stop / NS:g} ns"
            )
    return values


def db(value):
    return 20.0 * math.log10(value)


def pin_dbm(amplitude):
    return 10.0 * math.log10(amplitude**2 / (2.0 * SOURCE_OHM) / 1e-3)


def mean(values):
    return sum(values) / len(values)


# TWO-TONE INTERCEPT

def intercept(wave, start, stop, f1=2.4e9, f2=2.41e9, f_lo=2.3e9):
    wave.check_window(start, stop)
    check_periods(start, stop, f1, f2, f_lo)

    if_tones = {
        "IF fundamental 1": abs(f1 - f_lo),
        "IF fundamental 2": abs(f2 - f_lo),
        "IF IM3 2f1-f2": abs(2 * f1 - f2 - f_lo),
        "IF IM3 2f2-f1": abs(2 * f2 - f1 - f_lo),
    }
    if len(set(if_tones.values())) < 4 or min(if_tones.values()) == 0:
        raise MeasureError(
            f"tones at {f1 / 1e6:g} and {f2 / 1e6:g} MHz with the LO at {f_lo / 1e6:g} MHz "
            "put two IF products on one frequency"
        )

    rf = amplitudes(wave, "vrf", {"RF tone 1": f1, "RF tone 2": f2}, start, stop)
    balance = db(rf["RF tone 1"]) - db(rf["RF tone 2"])
    if abs(balance) > TONE_BALANCE_DB:
        raise MeasureError(
            f"{wave.path.name}: RF tones at {f1 / 1e6:g} and {f2 / 1e6:g} MHz differ by "
            f"{abs(balance):.1f} dB, more than {TONE_BALANCE_DB:g} dB"
        )
    output = amplitudes(wave, "vif", if_tones, start, stop)

    # MEANS IN DB
    rf_db = mean([db(rf["RF tone 1"]), db(rf["RF tone 2"])])
    fundamental_db = mean([db(output["IF fundamental 1"]), db(output["IF fundamental 2"])])
    im3_db = mean([db(output["IF IM3 2f1-f2"]), db(output["IF IM3 2f2-f1"])])
    tone_dbm = mean([pin_dbm(rf["RF tone 1"]), pin_dbm(rf["RF tone 2"])])

    return {
        "tone_dbm": tone_dbm,
        "im3_dbc": fundamental_db - im3_db,
        "iip3_dbm": tone_dbm + (fundamental_db - im3_db) / 2.0,
        "gain_db": fundamental_db - rf_db,
    }


# TWO LEVELS

def options(parser):
    parser.add_argument("--levels", nargs=2, required=True, metavar=("LOW", "HIGH"),
                        help="record names, read from twotone_LEVEL.txt")
    parser.add_argument("--window-ns", nargs=2, type=float, default=None, metavar=("START", "STOP"),
                        help=f"projection window in ns (default: the last {WINDOW_NS:g} ns of each record)")


def figures(folder, levels, window_ns=None):
    if levels[0] == levels[1]:
        raise MeasureError(f"both levels are '{levels[0]}', two different records are needed")

    results = {}
    for level in levels:
        wave = bench.load(folder, f"twotone_{level}.txt", ["vrf", "vif"])
        if window_ns is None:
            stop = wave.time[-1]
            start = stop - WINDOW_NS * NS
        else:
            start, stop = window_ns[0] * NS, window_ns[1] * NS
        results[level] = intercept(wave, start, stop)

    low, high = (results[level] for level in levels)
    span = high["tone_dbm"] - low["tone_dbm"]
    if abs(span) < LEVEL_SPAN_DB:
        raise MeasureError(
            f"levels {levels[0]} and {levels[1]} differ by {span:.2f} dB, "
            f"at least {LEVEL_SPAN_DB:g} dB is needed for a slope"
        )

    # The IF fundamental follows the tone power plus the gain, and the IM3 lies im3_dbc below it.
    gain_step = high["gain_db"] - low["gain_db"]
    fund_slope = 1.0 + gain_step / span
    im3_slope = 1.0 + (gain_step - (high["im3_dbc"] - low["im3_dbc"])) / span
    if not IM3_SLOPE_RANGE[0] <= im3_slope <= IM3_SLOPE_RANGE[1]:
        raise MeasureError(
            f"IF IM3 grows {im3_slope:.2f} dB per dB of tone power from {low['tone_dbm']:.2f} "
            f"to {high['tone_dbm']:.2f} dBm, outside {IM3_SLOPE_RANGE[0]:g} to {IM3_SLOPE_RANGE[1]:g}, "
            "so the intercept is not valid"
        )

    values = {}
    for level in levels:
        values[f"tone_{level}_dbm"] = results[level]["tone_dbm"]
        values[f"im3_{level}_dbc"] = results[level]["im3_dbc"]
        values[f"gain_{level}_db"] = results[level]["gain_db"]
    for level in levels:
        values[f"iip3_{level}_dbm"] = results[level]["iip3_dbm"]
    values["im3_slope"] = im3_slope
    values["fund_slope"] = fund_slope
    return values


def main(argv=None):
    return bench.run(MODULE, options, figures, argv)


if __name__ == "__main__":
    sys.exit(main())
