import pytest

from measure import power
from synthetic import NS, IF_HZ, tone, uneven_time, write


def record(path, idd_a, coil_p_a, coil_n_a):
    time = uneven_time(40 * NS, mean_step=4e-12)
    write(path, time,
          vdd=1.8 + tone(time, 0.01, IF_HZ),
          idd=idd_a + tone(time, 1e-3, IF_HZ, 1.57),
          icoil_p=coil_p_a + tone(time, 1e-4, IF_HZ),
          icoil_n=coil_n_a + tone(time, 1e-4, IF_HZ))


def test_power_and_ratio(tmp_path):
    record(tmp_path / "power_lp.txt", 10e-3, 2.1e-3, 2.0e-3)
    record(tmp_path / "power_hl.txt", 12e-3, 3.5e-3, 3.85e-3)
    figures = power.figures(tmp_path)
    assert figures["power_lp_mw"] == pytest.approx(18.0, abs=0.01)
    assert figures["power_hl_mw"] == pytest.approx(21.6, abs=0.01)
    assert figures["pair_ratio_lp"] == pytest.approx(1.05, abs=1e-3)
    assert figures["pair_ratio_hl"] == pytest.approx(1.10, abs=1e-3)
    assert figures["pair_ratio"] == pytest.approx(1.10, abs=1e-3)


def test_ratio_lp_larger(tmp_path):
    record(tmp_path / "power_lp.txt", 10e-3, 2.0e-3, 2.2e-3)
    record(tmp_path / "power_hl.txt", 12e-3, 3.6e-3, 3.5e-3)
    figures = power.figures(tmp_path)
    assert figures["pair_ratio"] == pytest.approx(1.10, abs=1e-3)
    assert figures["pair_ratio_hl"] == pytest.approx(3.6 / 3.5, abs=1e-3)
