import math

import numpy as np

from measure.bench import IF_HZ, NS
from measure.waveform import MeasureError

OUTPUTS = ("vif_i", "vif_q")

# Two consecutive windows must give the same balance to within these steps.
SETTLED_DB = 0.005
SETTLED_DEG = 0.02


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


# SETTLING

def balance_floor_db():
    """Image rejection of a pair whose imbalance and phase error are the settling check's own steps.
    A settled figure above it cannot be told from it."""
    ratio, error = 10 ** (SETTLED_DB / 20), math.radians(SETTLED_DEG)
    return 10.0 * math.log10((1 + ratio**2 + 2 * ratio * math.cos(error)) / (1 + ratio**2 - 2 * ratio * math.cos(error)))


def at_floor(irr):
    """Image rejection limited to the settling floor, keeping its sign. An infinite ratio stays
    infinite, since no simulated pair is exactly balanced."""
    if not math.isfinite(irr):
        return irr
    return math.copysign(min(abs(irr), balance_floor_db()), irr)


def settled_phasors(wave, start, stop):
    """I and Q phasors over a window, once the window of the same length before it gives the same
    gain imbalance and phase."""
    length = stop - start
    earlier = phasors(wave, start - length, start)
    later = phasors(wave, start, stop)
    gain_step = imbalance_db(*later) - imbalance_db(*earlier)
    phase_step = (phase_deg(*later) - phase_deg(*earlier) + 180.0) % 360.0 - 180.0
    if abs(gain_step) > SETTLED_DB or abs(phase_step) > SETTLED_DEG:
        raise MeasureError(
            f"{wave.path.name}: I/Q balance not settled, from {(start - length) / NS:g}-{start / NS:g} ns "
            f"to {start / NS:g}-{stop / NS:g} ns the gain imbalance moved {gain_step:+.4f} dB and the phase "
            f"{phase_step:+.4f} deg (at most {SETTLED_DB:g} dB and {SETTLED_DEG:g} deg)"
        )
    return later
