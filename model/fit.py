import math

import numpy as np
from scipy.optimize import least_squares

from measure.waveform import MeasureError

# FIXTURE
IF_HZ = 100e6
LOAD_OHM = 1e3
LOAD_F = 1e-12
SOURCE_OHM = 100.0  # RF and LO sources, differential
IREF_A = 50e-6

# SHARED PARAMETERS
# The load resistance and the transconductance only appear as a product at one IF, so the load
# is set from the IF load cell and the pole and follower from hand estimates, and a1 is fitted.
SHARED = {
    "rload": 1.3e3,  # ohm
    "fpole": 250e6,  # Hz
    "rout": 30.0,  # ohm
}

MIN_POINTS = 4


class FitError(MeasureError):
    pass


# EQUATIONS

def commutation(x):
    """Fundamental of tanh(x sin(theta)), which goes from x at small x to 4/pi."""
    theta = (np.arange(2048) + 0.5) * np.pi / 2048
    x = np.atleast_1d(np.asarray(x, dtype=float))
    values = np.tanh(np.outer(x, np.sin(theta))) * np.sin(theta)
    return 2.0 * values.mean(axis=1)


def output_scale(shared=SHARED):
    """IF volts at the pins per amp of commutated current, through the load pole and followers."""
    omega = 2 * np.pi * IF_HZ
    pole = shared["rload"] / (1 + 1j * IF_HZ / shared["fpole"])
    load = LOAD_OHM / (1 + 1j * omega * LOAD_OHM * LOAD_F)
    return abs(pole * load / (load + 2 * shared["rout"]))


def gain(amplitude, lo_amplitude, a1, a3, knee, shared=SHARED):
    """Conversion gain, linear, for a differential RF pin amplitude and LO pin amplitude."""
    amplitude = np.asarray(amplitude, dtype=float)
    transconductance = a1 - 0.75 * a3 * amplitude**2
    return output_scale(shared) * transconductance * commutation(np.asarray(lo_amplitude) / knee) / 2


def intercept_dbm(a1, a3):
    """Input intercept of the cubic, pin voltage referred to the differential source resistance."""
    if a3 <= 0:
        raise FitError(f"a3 = {a3:.3g} A/V^3 is not compressive, so the cubic has no intercept")
    amplitude = math.sqrt(4.0 * a1 / (3.0 * a3))
    return 10.0 * math.log10(amplitude**2 / (2.0 * SOURCE_OHM) / 1e-3)


def pin_capacitance(ratio, hz):
    """Capacitance of each pin to ground from the pin amplitude over the source EMF."""
    if not 0 < ratio:
        raise FitError(f"pin over EMF ratio {ratio:.3g} is not positive")
    if ratio >= 1.0:
        return 0.0
    return 2.0 * math.sqrt(1.0 / ratio**2 - 1.0) / (2 * math.pi * hz * SOURCE_OHM)


# FIT

def fit_gain(amplitude, lo_amplitude, gain_db, weights=None, shared=SHARED):
    """Least squares in dB for a1 (A/V), a3 (A/V^3) and the knee (V)."""
    amplitude = np.asarray(amplitude, dtype=float)
    lo_amplitude = np.asarray(lo_amplitude, dtype=float)
    gain_db = np.asarray(gain_db, dtype=float)
    if not amplitude.shape == lo_amplitude.shape == gain_db.shape:
        raise FitError("amplitude, LO amplitude and gain lists differ in length")
    if amplitude.size < MIN_POINTS:
        raise FitError(f"{amplitude.size} points, at least {MIN_POINTS} are needed for three parameters")
    if not np.all(np.isfinite([amplitude, lo_amplitude, gain_db])):
        raise FitError("a point is not a finite number")
    if len(set(np.round(lo_amplitude, 6))) < 2:
        raise FitError("all points share one LO level, so the knee is not defined")
    weights = np.ones_like(gain_db) if weights is None else np.asarray(weights, dtype=float)

    # The unknowns are log a1, a3/a1 and log knee, which are all of order one.
    def residual(unknowns):
        a1, ratio, knee = math.exp(unknowns[0]), unknowns[1], math.exp(unknowns[2])
        model = np.abs(gain(amplitude, lo_amplitude, a1, ratio * a1, knee, shared))
        return weights * (20 * np.log10(np.maximum(model, 1e-30)) - gain_db)

    # START
    # a1 from the smallest RF point at the highest LO, with a sharp knee and no cubic
    knee = 0.1
    nominal = np.flatnonzero(lo_amplitude == lo_amplitude.max())
    first = nominal[np.argmin(amplitude[nominal])]
    a1 = 10 ** (gain_db[first] / 20) / gain(0.0, lo_amplitude[first], 1.0, 0.0, knee, shared)[0]
    result = least_squares(residual, [math.log(a1), 0.0, math.log(knee)])
    if not result.success or not np.all(np.isfinite(result.x)):
        raise FitError(f"the fit did not converge ({result.message})")

    a1 = math.exp(result.x[0])
    return {
        "a1": a1,
        "a3": result.x[1] * a1,
        "knee": math.exp(result.x[2]),
        "rms_db": float(np.sqrt(np.mean((result.fun / weights) ** 2))),
    }
