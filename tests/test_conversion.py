import pytest

from measure import conversion
from synthetic import NS, mixer_record, uneven_time


def records(folder, gain_lp, gain_hl):
    time = uneven_time(40 * NS)
    mixer_record(folder / "conversion_lp.txt", time, gain_lp)
    mixer_record(folder / "conversion_hl.txt", time, gain_hl)


def test_known_ratio(tmp_path):
    records(tmp_path, 2.5, 2.5)
    figures = conversion.figures(tmp_path)
    assert figures["gain_lp_db"] == pytest.approx(7.96, abs=0.03)


@pytest.mark.parametrize("gain_lp, gain_hl", [(2.5, 2.0), (2.0, 2.5)])
def test_lower_mode_either_order(tmp_path, gain_lp, gain_hl):
    records(tmp_path, gain_lp, gain_hl)
    figures = conversion.figures(tmp_path)
    assert figures["gain_min_db"] == pytest.approx(6.02, abs=0.03)
    assert max(figures["gain_lp_db"], figures["gain_hl_db"]) == pytest.approx(7.96, abs=0.03)


# ISOLATION

def test_known_isolation(tmp_path):
    records(tmp_path, 2.5, 2.5)
    figures = conversion.figures(tmp_path)
    # 1 mV of LO at the pins is -53.01 dBm into 100 ohm, 20 mV at the IF -36.99 dBm into 1 kohm,
    # and 1 mV of RF at the IF -63.01 dBm against the RF's -19.03 dBm at the pins
    assert figures["lo_rf_lp_db"] == pytest.approx(53.01, abs=0.02)
    assert figures["lo_if_hl_db"] == pytest.approx(36.99, abs=0.02)
    assert figures["rf_if_lp_db"] == pytest.approx(43.98, abs=0.02)


@pytest.mark.parametrize("leaks_lp, leaks_hl", [
    ((2e-3, 0.01, 1e-3), (1e-3, 0.02, 4e-3)),
    ((1e-3, 0.02, 4e-3), (2e-3, 0.01, 1e-3)),
])
def test_worse_mode_either_order(tmp_path, leaks_lp, leaks_hl):
    time = uneven_time(40 * NS)
    for mode, (lo_rf, lo_if, rf_if) in (("lp", leaks_lp), ("hl", leaks_hl)):
        mixer_record(tmp_path / f"conversion_{mode}.txt", time, 2.5, lo_rf=lo_rf, lo_if=lo_if, rf_if=rf_if)
    figures = conversion.figures(tmp_path)
    assert figures["lo_rf_db"] == pytest.approx(53.01 - 6.02, abs=0.02)
    assert figures["lo_if_db"] == pytest.approx(36.99, abs=0.02)
    assert figures["rf_if_db"] == pytest.approx(43.98 - 12.04, abs=0.02)

