import cmath
import math

import numpy as np
import pytest

from measure import bench, iq
from measure.waveform import MeasureError
from synthetic import NS, iq_record, uneven_time, write

GAIN_ERROR_DB = 0.12
PHASE_ERROR_DEG = 0.7
# 10 log10((1 + g^2 + 2 g cos e) / (1 + g^2 - 2 g cos e)) for g = 10^(0.12/20), e = 0.7 degrees
IRR_OF_ERRORS_DB = 40.704


def pair(gain_error_db=0.0, phase_error_deg=0.0, common_deg=0.0, lead_deg=90.0):
    i = cmath.rect(1.0, math.radians(common_deg))
    q = i * 10 ** (gain_error_db / 20) * cmath.rect(1.0, math.radians(lead_deg + phase_error_deg))
    return i, q


# IMAGE REJECTION

def test_ideal_pair():
    assert iq.irr_db(1, 1j) >= 60.0


def test_swapped_lo():
    assert iq.irr_db(1, -1j) <= -60.0


@pytest.mark.parametrize("gain_error_db", [GAIN_ERROR_DB, -GAIN_ERROR_DB])
@pytest.mark.parametrize("phase_error_deg", [PHASE_ERROR_DEG, -PHASE_ERROR_DEG])
@pytest.mark.parametrize("common_deg", [0.0, 137.0])
def test_gain_and_phase_error(gain_error_db, phase_error_deg, common_deg):
    i, q = pair(gain_error_db, phase_error_deg, common_deg)
    assert iq.irr_db(i, q) == pytest.approx(IRR_OF_ERRORS_DB, abs=0.01)


def test_swapped_lo_is_negative_not_its_magnitude():
    i, q = pair(GAIN_ERROR_DB, PHASE_ERROR_DEG, lead_deg=-90.0)
    irr = iq.irr_db(i, q)
    assert irr == pytest.approx(-IRR_OF_ERRORS_DB, abs=0.01)
    # a larger-over-smaller ratio would pass a 40 dB limit here
    assert abs(irr) >= 40.0
    assert not irr >= 40.0


def test_exact_zeros():
    assert iq.irr_db(1, 1j) == math.inf
    assert iq.irr_db(1, -1j) == -math.inf
    with pytest.raises(MeasureError, match="both sides"):
        iq.irr_db(0, 0)


# IMBALANCE AND PHASE

@pytest.mark.parametrize("i, q, expected", [(2.0, 2.5j, 1.938), (2.5, 2.0j, -1.938)])
def test_imbalance_sign(i, q, expected):
    assert iq.imbalance_db(i, q) == pytest.approx(expected, abs=0.001)


@pytest.mark.parametrize("i, q, expected", [
    (1, 1j, 90.0),
    (1, -1j, -90.0),
    (cmath.rect(1, math.radians(100)), cmath.rect(2, math.radians(190)), 90.0),
    (cmath.rect(1, math.radians(-170)), cmath.rect(1, math.radians(170)), -20.0),
    (1, -1, 180.0),
    (1, complex(-1, -0.0), 180.0),
])
def test_phase_wraps(i, q, expected):
    assert iq.phase_deg(i, q) == pytest.approx(expected, abs=1e-9)


# PHASORS FROM A RECORD

def test_phasors_of_record(tmp_path):
    time = uneven_time(40 * NS)
    iq_record(tmp_path / "record.txt", time, 2.5, 2.0, phase_error_deg=-1.5)
    wave = bench.load(tmp_path, "record.txt", iq.OUTPUTS)
    i, q = iq.phasors(wave, 30 * NS, 40 * NS)
    assert i == pytest.approx(0.125 * cmath.exp(-1.1j), abs=2e-4)
    assert q == pytest.approx(0.1 * cmath.exp(1j * (-1.1 + math.radians(88.5))), abs=2e-4)


def test_phasors_need_both_tones(tmp_path):
    time = uneven_time(40 * NS)
    write(tmp_path / "record.txt", time, vif_i=np.cos(2 * np.pi * 100e6 * time), vif_q=np.zeros_like(time))
    wave = bench.load(tmp_path, "record.txt", iq.OUTPUTS)
    with pytest.raises(MeasureError, match="no IF tone on vif_q"):
        iq.phasors(wave, 30 * NS, 40 * NS)


# SETTLING

def test_floor_of_the_settling_steps():
    # 0.005 dB and 0.02 degrees give a mirror about 3.3e-4 of the wanted sideband
    assert iq.balance_floor_db() == pytest.approx(69.46, abs=0.01)


@pytest.mark.parametrize("irr, expected", [(75.0, 69.46), (-82.0, -69.46), (45.0, 45.0), (-30.0, -30.0)])
def test_floor_keeps_the_sign(irr, expected):
    assert iq.at_floor(irr) == pytest.approx(expected, abs=0.01)


def test_infinite_ratio_is_not_floored():
    assert iq.at_floor(math.inf) == math.inf


def settling_wave(tmp_path, **tail):
    time = uneven_time(70 * NS)
    iq_record(tmp_path / "record.txt", time, 2.0, 2.0 * 10 ** (0.05 / 20), phase_error_deg=0.3, tau=10 * NS, **tail)
    return bench.load(tmp_path, "record.txt", ["vrf", *iq.OUTPUTS])


def test_settled_pair_gives_the_later_window(tmp_path):
    wave = settling_wave(tmp_path, tail_db=1.0, tail_deg=5.0)
    i, q = iq.settled_phasors(wave, 60 * NS, 70 * NS)
    assert (i, q) == iq.phasors(wave, 60 * NS, 70 * NS)
    # the later window's mean tail is exp(-6) - exp(-7) = 0.00157 of the start's
    assert iq.imbalance_db(i, q) == pytest.approx(0.05 + 0.0016, abs=0.0003)
    assert iq.phase_deg(i, q) == pytest.approx(90.3 + 0.0078, abs=0.001)


@pytest.mark.parametrize("tail", [{"tail_db": 3.0}, {"tail_db": -3.0}, {"tail_deg": 10.0}, {"tail_deg": -10.0}])
def test_unsettled_pair_fails(tmp_path, tail):
    wave = settling_wave(tmp_path, **tail)
    with pytest.raises(MeasureError, match="I/Q balance not settled, from 50-60 ns to 60-70 ns"):
        iq.settled_phasors(wave, 60 * NS, 70 * NS)


def test_settling_window_must_be_covered(tmp_path):
    wave = settling_wave(tmp_path)
    with pytest.raises(MeasureError, match="not covered"):
        iq.settled_phasors(wave, 5 * NS, 15 * NS)
