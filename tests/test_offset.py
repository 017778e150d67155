import numpy as np
import pytest

from measure import offset
from synthetic import NS, IF_HZ, tone, uneven_time, write


def record(path, offset_v, sink_floor_v):
    time = uneven_time(60 * NS, mean_step=4e-12)
    # an early dip below the floor lies outside the judged window
    early_dip = np.where(np.abs(time - 20 * NS) < 1 * NS, 0.05, 0.6)
    sink_n = np.where(np.abs(time - 55 * NS) < 0.5 * NS, sink_floor_v, 0.6)
    write(path, time,
          vif=offset_v + tone(time, 0.2, IF_HZ),
          vsink_p=early_dip, vsink_n=sink_n)


@pytest.mark.parametrize("offset_lp, offset_hl, larger", [
    (0.020, 0.008, 20.0),
    (0.008, 0.020, 20.0),
    (-0.020, 0.008, 20.0),
    (0.008, -0.020, 20.0),
    (-0.005, -0.012, 12.0),
])
def test_larger_offset_either_order(tmp_path, offset_lp, offset_hl, larger):
    record(tmp_path / "offset_lp.txt", offset_lp, 0.3)
    record(tmp_path / "offset_hl.txt", offset_hl, 0.3)
    figures = offset.figures(tmp_path)
    assert figures["offset_mv"] == pytest.approx(larger, abs=0.05)
    assert figures["offset_lp_mv"] == pytest.approx(offset_lp * 1e3, abs=0.05)
    assert figures["offset_hl_mv"] == pytest.approx(offset_hl * 1e3, abs=0.05)


@pytest.mark.parametrize("floor_lp, floor_hl", [(0.31, 0.22), (0.22, 0.31)])
def test_sink_margin_either_order(tmp_path, floor_lp, floor_hl):
    record(tmp_path / "offset_lp.txt", 0.0, floor_lp)
    record(tmp_path / "offset_hl.txt", 0.0, floor_hl)
    assert offset.figures(tmp_path)["sink_margin_v"] == pytest.approx(0.22)
