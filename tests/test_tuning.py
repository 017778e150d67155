import numpy as np
import pytest

from measure import tuning
from measure.waveform import MeasureError
from synthetic import IF_HZ, NS, tone, uneven_time, write


def gain_db(mhz, peak_mhz):
    return 12.0 - ((mhz - peak_mhz) / 300.0) ** 2


def records(folder, peak_lp_mhz, peak_hl_mhz, skip=None):
    time = uneven_time(50 * NS, mean_step=5e-12)
    for mode, peak in (("lp", peak_lp_mhz), ("hl", peak_hl_mhz)):
        for mhz in tuning.FREQUENCIES_MHZ:
            if (mode, mhz) == skip:
                continue
            rf_hz = mhz * 1e6
            gain = 10 ** (gain_db(mhz, peak) / 20)
            vrf = tone(time, 0.01, rf_hz, 0.4)
            vif = tone(time, 0.01 * gain, IF_HZ, -0.7) + tone(time, 0.005, rf_hz - IF_HZ) + 0.02
            write(folder / f"tuning_{mode}_{mhz}.txt", time, vrf=vrf, vif=vif)


def test_peaks_of_both_modes(tmp_path):
    records(tmp_path, 2430, 2310)
    figures = tuning.figures(tmp_path)
    assert figures["peak_lp_mhz"] == pytest.approx(2430, abs=3)
    assert figures["peak_hl_mhz"] == pytest.approx(2310, abs=3)
    assert figures["gain_lp_2400_db"] == pytest.approx(gain_db(2400, 2430), abs=0.05)
    assert figures["gain_hl_2800_db"] == pytest.approx(gain_db(2800, 2310), abs=0.05)


def test_peak_at_the_sweep_edge_fails(tmp_path):
    records(tmp_path, 1900, 2400)
    with pytest.raises(MeasureError, match="edge of the sweep"):
        tuning.figures(tmp_path)


def test_missing_frequency_fails(tmp_path):
    records(tmp_path, 2400, 2400, skip=("hl", 2550))
    with pytest.raises(MeasureError, match="tuning_hl_2550.txt"):
        tuning.figures(tmp_path)


def test_parabola_vertex():
    frequencies = [2300, 2350, 2400, 2450]
    gains = [-(f - 2380.0) ** 2 for f in frequencies]
    assert tuning.peak_mhz(frequencies, np.array(gains)) == pytest.approx(2380.0)
