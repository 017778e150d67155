import math

import numpy as np
import pytest

from measure import iq_offset
from synthetic import NS, garble_row, iq_record, rename_column, uneven_time

SINKS = ["vsink_i_p", "vsink_i_n", "vsink_q_p", "vsink_q_n"]


def irr_db(phase_error_deg):
    error = math.radians(phase_error_deg)
    return 10 * math.log10((1 + math.cos(error)) / (1 - math.cos(error)))


def record(path, offset_i, offset_q, phase_error_deg=1.0, sink="vsink_q_n", floor=0.3):
    time = uneven_time(70 * NS, mean_step=4e-12)
    # a dip below every floor lies outside the judged window
    sinks = {name: np.where(np.abs(time - 40 * NS) < 1 * NS, 0.05, 0.6) for name in SINKS}
    sinks[sink] = np.where(np.abs(time - 65 * NS) < 0.5 * NS, floor, sinks[sink])
    iq_record(path, time, 2.0, 2.0, phase_error_deg, offset_i=offset_i, offset_q=offset_q, **sinks)


@pytest.mark.parametrize("offsets, larger", [
    ((0.020, -0.005, 0.008, 0.003), 20.0),
    ((0.005, -0.020, 0.008, 0.003), 20.0),
    ((0.003, 0.005, -0.020, 0.008), 20.0),
    ((0.003, 0.005, 0.008, 0.020), 20.0),
    ((-0.004, -0.012, -0.007, 0.002), 12.0),
])
def test_larger_offset_any_position(tmp_path, offsets, larger):
    record(tmp_path / "iq_offset_lp.txt", *offsets[:2])
    record(tmp_path / "iq_offset_hl.txt", *offsets[2:])
    figures = iq_offset.figures(tmp_path)
    assert figures["offset_mv"] == pytest.approx(larger, abs=0.05)
    names = ["offset_i_lp_mv", "offset_q_lp_mv", "offset_i_hl_mv", "offset_q_hl_mv"]
    for name, offset in zip(names, offsets):
        assert figures[name] == pytest.approx(offset * 1e3, abs=0.05)


@pytest.mark.parametrize("error_lp, error_hl", [(1.0, -3.0), (-3.0, 1.0)])
def test_lower_irr_either_order(tmp_path, error_lp, error_hl):
    record(tmp_path / "iq_offset_lp.txt", 0.0, 0.0, error_lp)
    record(tmp_path / "iq_offset_hl.txt", 0.0, 0.0, error_hl)
    figures = iq_offset.figures(tmp_path)
    assert figures["irr_lp_db"] == pytest.approx(irr_db(error_lp), abs=0.05)
    assert figures["irr_hl_db"] == pytest.approx(irr_db(error_hl), abs=0.05)
    assert figures["irr_db"] == pytest.approx(irr_db(3.0), abs=0.05)


@pytest.mark.parametrize("floor_lp, floor_hl", [(0.31, 0.22), (0.22, 0.31)])
@pytest.mark.parametrize("sink_lp, sink_hl", [("vsink_i_p", "vsink_q_n"), ("vsink_q_p", "vsink_i_n")])
def test_sink_margin_either_order(tmp_path, floor_lp, floor_hl, sink_lp, sink_hl):
    record(tmp_path / "iq_offset_lp.txt", 0.0, 0.0, sink=sink_lp, floor=floor_lp)
    record(tmp_path / "iq_offset_hl.txt", 0.0, 0.0, sink=sink_hl, floor=floor_hl)
    assert iq_offset.figures(tmp_path)["sink_margin_v"] == pytest.approx(0.22)


@pytest.mark.parametrize("fault, words", [
    ("file", ["iq_offset_lp.txt", "file not found"]),
    ("column", ["iq_offset_hl.txt", "missing column vsink_q_p"]),
    ("row", ["iq_offset_hl.txt:1200", "not a number"]),
])
def test_bad_record_fails(tmp_path, capsys, fault, words):
    record(tmp_path / "iq_offset_lp.txt", 0.0, 0.0)
    record(tmp_path / "iq_offset_hl.txt", 0.0, 0.0)
    if fault == "file":
        (tmp_path / "iq_offset_lp.txt").unlink()
    elif fault == "column":
        rename_column(tmp_path / "iq_offset_hl.txt", "vsink_q_p", "vsink_x")
    else:
        garble_row(tmp_path / "iq_offset_hl.txt", 1200)
    assert iq_offset.main(["--dir", str(tmp_path)]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert all(word in captured.err for word in words)


def test_unsettled_balance_fails(tmp_path, capsys):
    record(tmp_path / "iq_offset_lp.txt", 0.0, 0.0)
    time = uneven_time(70 * NS, mean_step=4e-12)
    sinks = {name: np.full_like(time, 0.6) for name in SINKS}
    iq_record(tmp_path / "iq_offset_hl.txt", time, 2.0, 2.0, 1.0, tail_db=-3.0, tau=10 * NS, **sinks)
    assert iq_offset.main(["--dir", str(tmp_path)]) == 1
    assert "iq_offset_hl.txt: I/Q balance not settled, from 50-60 ns to 60-70 ns" in capsys.readouterr().err
