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
