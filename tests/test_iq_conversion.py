import math

import numpy as np
import pytest

from measure import iq, iq_conversion
from measure.iq_conversion import MODES
from synthetic import NS, garble_row, iq_record, rename_column, uneven_time


def irr_db(gain_i, gain_q, phase_error_deg):
    ratio, error = gain_q / gain_i, math.radians(phase_error_deg)
    return 10 * math.log10((1 + ratio**2 + 2 * ratio * math.cos(error)) / (1 + ratio**2 - 2 * ratio * math.cos(error)))


def records(folder, lp, hl):
    time = uneven_time(90 * NS)
    iq_record(folder / "iq_conversion_lp.txt", time, *lp)
    iq_record(folder / "iq_conversion_hl.txt", time, *hl)


def test_known_pair(tmp_path):
    gain_q = 2.5 * 10 ** (0.12 / 20)
    records(tmp_path, (2.5, gain_q, 0.7), (2.0, 2.0, -2.0))
    figures = iq_conversion.figures(tmp_path)
    assert figures["gain_i_lp_db"] == pytest.approx(7.96, abs=0.03)
    assert figures["gain_q_lp_db"] == pytest.approx(8.08, abs=0.03)
    assert figures["imbalance_lp_db"] == pytest.approx(0.12, abs=0.005)
    assert figures["phase_lp_deg"] == pytest.approx(90.7, abs=0.02)
    assert figures["irr_lp_db"] == pytest.approx(40.704, abs=0.05)
    assert figures["phase_hl_deg"] == pytest.approx(88.0, abs=0.02)
    assert figures["irr_hl_db"] == pytest.approx(irr_db(2.0, 2.0, -2.0), abs=0.05)


A = (2.5, 2.0, 1.0)  # larger imbalance and lower IRR
B = (1.8, 2.2, -3.0)  # lowest gain and larger phase error


@pytest.mark.parametrize("lp, hl", [(A, B), (B, A)])
def test_worst_either_order(tmp_path, lp, hl):
    records(tmp_path, lp, hl)
    figures = iq_conversion.figures(tmp_path)
    assert figures["gain_lp_db"] == pytest.approx(20 * math.log10(min(lp[:2])), abs=0.03)
    assert figures["gain_min_db"] == pytest.approx(20 * math.log10(1.8), abs=0.03)
    assert figures["imbalance_db"] == pytest.approx(20 * math.log10(2.5 / 2.0), abs=0.005)
    assert figures["phase_error_deg"] == pytest.approx(3.0, abs=0.02)
    assert figures["irr_db"] == pytest.approx(irr_db(*A), abs=0.05)
    assert figures["irr_lp_db"] == pytest.approx(irr_db(*lp), abs=0.05)
    assert figures["irr_hl_db"] == pytest.approx(irr_db(*hl), abs=0.05)


def test_swapped_lo_reads_negative(tmp_path):
    time = uneven_time(90 * NS)
    iq_record(tmp_path / "iq_conversion_lp.txt", time, 2.5, 2.5, 0.5)
    iq_record(tmp_path / "iq_conversion_hl.txt", time, 2.5, 2.5, 0.5, lead_deg=-90.0)
    figures = iq_conversion.figures(tmp_path)
    assert figures["phase_hl_deg"] == pytest.approx(-89.5, abs=0.02)
    assert figures["phase_error_deg"] == pytest.approx(179.5, abs=0.02)
    assert figures["irr_lp_db"] == pytest.approx(irr_db(2.5, 2.5, 0.5), abs=0.05)
    assert figures["irr_db"] == pytest.approx(-figures["irr_lp_db"], abs=0.05)


def test_exact_mirror_fails(tmp_path, monkeypatch, capsys):
    records(tmp_path, A, B)
    monkeypatch.setattr(iq, "phasors", lambda wave, start, stop: (1 + 0j, 1j))
    assert iq_conversion.main(["--dir", str(tmp_path)]) == 1
    assert "irr_lp_db is not a finite number" in capsys.readouterr().err


@pytest.mark.parametrize("fault, words", [
    ("file", ["iq_conversion_hl.txt", "file not found"]),
    ("column", ["iq_conversion_hl.txt", "missing column vif_q"]),
    ("row", ["iq_conversion_lp.txt:501", "not a number"]),
])
def test_bad_record_fails(tmp_path, capsys, fault, words):
    records(tmp_path, A, B)
    if fault == "file":
        (tmp_path / "iq_conversion_hl.txt").unlink()
    elif fault == "column":
        rename_column(tmp_path / "iq_conversion_hl.txt", "vif_q", "vif_x")
    else:
        garble_row(tmp_path / "iq_conversion_lp.txt", 501)
    assert iq_conversion.main(["--dir", str(tmp_path)]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert all(word in captured.err for word in words)


def test_prints_figures(tmp_path, capsys):
    records(tmp_path, A, B)
    assert iq_conversion.main(["--dir", str(tmp_path)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert [line.split(" = ")[0] for line in lines] == list(iq_conversion.figures(tmp_path))
    assert np.isclose(float(lines[5].split(" = ")[1]), 20 * math.log10(1.8), atol=0.03)


# SETTLING AND ISOLATION

@pytest.mark.parametrize("tail", [{"tail_db": 3.0}, {"tail_deg": -10.0}])
def test_unsettled_balance_fails(tmp_path, capsys, tail):
    time = uneven_time(90 * NS)
    iq_record(tmp_path / "iq_conversion_lp.txt", time, 2.5, 2.5, 0.5)
    iq_record(tmp_path / "iq_conversion_hl.txt", time, 2.5, 2.5, 0.5, tau=15 * NS, **tail)
    assert iq_conversion.main(["--dir", str(tmp_path)]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "iq_conversion_hl.txt: I/Q balance not settled" in captured.err


def test_settled_balance_at_the_floor(tmp_path):
    time = uneven_time(90 * NS)
    iq_record(tmp_path / "iq_conversion_lp.txt", time, 2.5, 2.5, 0.0)
    iq_record(tmp_path / "iq_conversion_hl.txt", time, 2.5, 2.5, 0.01)
    figures = iq_conversion.figures(tmp_path)
    assert figures["irr_lp_db"] == pytest.approx(69.46, abs=0.01)
    assert figures["irr_hl_db"] == pytest.approx(69.46, abs=0.01)
    assert figures["irr_floor_db"] == pytest.approx(69.46, abs=0.01)


@pytest.mark.parametrize("worse_mode", ["lp", "hl"])
@pytest.mark.parametrize("worse_output", [0, 1])
def test_worse_isolation_any_position(tmp_path, worse_mode, worse_output):
    time = uneven_time(90 * NS)
    for mode in MODES:
        lo_if, rf_if = [0.01, 0.01], [1e-3, 1e-3]
        lo_rf = 1e-3
        if mode == worse_mode:
            lo_if[worse_output], rf_if[worse_output], lo_rf = 0.02, 4e-3, 2e-3
        iq_record(tmp_path / f"iq_conversion_{mode}.txt", time, 2.5, 2.5, lo_rf=lo_rf, lo_if=lo_if, rf_if=rf_if)
    figures = iq_conversion.figures(tmp_path)
    path = "iq"[worse_output]
    assert figures["lo_rf_db"] == pytest.approx(53.01 - 6.02, abs=0.02)
    assert figures["lo_if_db"] == pytest.approx(36.99, abs=0.02)
    assert figures["rf_if_db"] == pytest.approx(43.98 - 12.04, abs=0.02)
    assert figures[f"lo_if_{path}_{worse_mode}_db"] == pytest.approx(36.99, abs=0.02)
    assert figures[f"lo_rf_{worse_mode}_db"] == pytest.approx(53.01 - 6.02, abs=0.02)
