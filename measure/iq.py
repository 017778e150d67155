import math

import numpy as np

from measure.bench import IF_HZ, NS
from measure.waveform import MeasureError

OUTPUTS = ("vif_i", "vif_q")


# PHASORS

def phasors(wave, start, stop, frequency=IF_HZ):
    """Complex peak amplitudes of the I and Q outputs at one frequency over a window."""
    values = []
    for name in OUTPUTS:
        phasor = complex(wave.project(name, frequency, start, stop))
        if phasor == 0:
            raise MeasureError(f"{wave.path.name}: no IF tone on {name} in {start / NS:g} to {stop / NS:g} ns")
        values.append(phasor)
    return tuple(values)


def wanted(i, q):
    """Upper-sideband part of the pair, the one a lower-side LO converts."""
    return i - 1j * q


def mirror(i, q):
    return i + 1j * q


# RATIOS

def ratio_db(numerator, denominator, label):
    """20 log10 of a magnitude ratio, infinite when exactly one side is exactly zero."""
    numerator, denominator = abs(numerator), abs(denominator)
    if numerator == 0 and denominator == 0:
        raise MeasureError(f"{label}: both sides of the ratio are zero")
    if denominator == 0:
        return math.inf
    if numerator == 0:
        return -math.inf
    return 20.0 * math.log10(numerator / denominator)


def irr_db(i, q):
    """Wanted sideband over its mirror, signed, so a pair with its LOs swapped reads negative."""
    return ratio_db(wanted(i, q), mirror(i, q), "image rejection")


def imbalance_db(i, q):
    return ratio_db(q, i, "gain imbalance")


def phase_deg(i, q):
    """Phase of Q minus phase of I, wrapped to (-180, 180]."""
    if i == 0 or q == 0:
        raise MeasureError("phase of a zero phasor")
    difference = math.degrees(np.angle(q * np.conj(i)))
    return 180.0 if difference <= -180.0 else difference
