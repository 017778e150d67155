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
