import numpy as np
import pytest

from measure import headroom
from synthetic import NS, IF_HZ, tone, uneven_time, write


def record(path, sink_floor_v, buffer_floor_v):
    time = uneven_time(45 * NS, mean_step=4e-12)
    level = 0.5 + tone(time, 0.05, IF_HZ)
    # a dip after the window must not count
    late = np.where(time > 42 * NS, 0.01, level)
    write(path, time,
          vsink_p=np.where(np.abs(time - 33 * NS) < 0.2 * NS, sink_floor_v, level),
          vsink_n=late,
          vbuf_sink_p=np.where(np.abs(time - 37 * NS) < 0.2 * NS, buffer_floor_v, level),
          vbuf_sink_n=level,
          vif_cm=1.1 + tone(time, 0.02, IF_HZ),
          vb_lo=1.15 + tone(time, 0.01, IF_HZ))


@pytest.mark.parametrize("lp, hl", [((0.25, 0.30), (0.35, 0.18)), ((0.35, 0.18), (0.25, 0.30))])
def test_sink_margin_either_order(tmp_path, lp, hl):
    record(tmp_path / "headroom_lp.txt", *lp)
    record(tmp_path / "headroom_hl.txt", *hl)
    figures = headroom.figures(tmp_path)
    assert figures["sink_margin_v"] == pytest.approx(0.18)
    assert figures["quad_sink_margin_v"] == pytest.approx(0.25)
    assert figures["buffer_sink_margin_v"] == pytest.approx(0.18)
    assert figures["if_cm_lp_v"] == pytest.approx(1.1, abs=1e-3)
    assert figures["vb_lo_hl_v"] == pytest.approx(1.15, abs=1e-3)
