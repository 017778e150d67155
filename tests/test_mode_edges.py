import itertools
import shutil

import numpy as np
import pytest

from measure import mode_edges
from measure.waveform import MeasureError
from synthetic import NS, mixer_record, settling_gain, uneven_time

GAINS = {"lp": 2.0, "lg": 1.6, "hg": 2.4, "hl": 2.8}
PINS = {"lp": (0, 0), "lg": (0, 1), "hg": (1, 0), "hl": (1, 1)}
EDGES = list(itertools.permutations(GAINS, 2))
EDGE = 50 * NS

# each edge its own time, 10 to 120 ns
KNOWN = {edge: 10.0 * (number + 1) for number, edge in enumerate(EDGES)}


def record(folder, start, end, gain, pin_levels=None):
    """One run folder, named so that only its pins tell its settings."""
    folder.mkdir(parents=True)
    time = uneven_time(200 * NS, mean_step=8e-12)
    levels = pin_levels or [np.where(time < EDGE, before, after) for before, after in zip(PINS[start], PINS[end])]
    mixer_record(folder / "mode_edge.txt", time, gain(time),
                 pin_gm=levels[0] * np.ones_like(time), pin_quad=levels[1] * np.ones_like(time))


def runs(root, settle):
    for number, (start, end) in enumerate(EDGES):
        record(root / f"slow_run_{number}", start, end,
               lambda time: settling_gain(time, GAINS[start], GAINS[end], settle[start, end]))
    return root


@pytest.fixture(scope="module")
def known(tmp_path_factory):
    return runs(tmp_path_factory.mktemp("known"), KNOWN)


def test_each_edge_and_the_worst(known):
    figures = mode_edges.figures(known)
    for (start, end), settle in KNOWN.items():
        assert figures[f"settle_{start}_to_{end}_ns"] == pytest.approx(settle)
    assert figures["settle_ns"] == pytest.approx(120)


@pytest.mark.parametrize("worst", [EDGES[0], EDGES[-1]])
def test_worst_edge_either_order(tmp_path, worst):
    settle = {edge: 20.0 for edge in EDGES} | {worst: 60.0}
    figures = mode_edges.figures(runs(tmp_path, settle))
    assert figures[f"settle_{worst[0]}_to_{worst[1]}_ns"] == pytest.approx(60)
    assert figures["settle_ns"] == pytest.approx(60)


def test_edge_over_the_limit_exits_nonzero(known, capsys):
    assert mode_edges.main(["--dir", str(known), "--limit-ns", "100"]) == 1
    output = capsys.readouterr()
    assert output.out == ""
    assert "settle_hl_to_hg_ns = 120, settle_hl_to_lg_ns = 110, over the 100 ns limit" in output.err
    assert mode_edges.main(["--dir", str(known), "--limit-ns", "120"]) == 0
    assert "settle_ns = 120" in capsys.readouterr().out


def test_never_settled_fails(known, tmp_path):
    shutil.copytree(known, tmp_path, dirs_exist_ok=True)
    unsettled = tmp_path / "slow_run_8"
    shutil.rmtree(unsettled)
    # hg to hl stays 1.6 dB above its final gain to the end of the record
    record(unsettled, "hg", "hl", lambda time: np.where(time < EDGE, GAINS["hg"], GAINS["hl"] * 1.2))
    with pytest.raises(MeasureError, match=r"hg to hl \(slow_run_8\) edge never settled"):
        mode_edges.figures(tmp_path)


def test_missing_record_fails(known, tmp_path):
    shutil.copytree(known, tmp_path, dirs_exist_ok=True)
    (tmp_path / "slow_run_3" / "mode_edge.txt").unlink()
    with pytest.raises(MeasureError, match="mode_edge.txt: file not found"):
        mode_edges.figures(tmp_path)


def test_run_of_another_corner_does_not_stand_in(known, tmp_path, capsys):
    shutil.copytree(known, tmp_path, dirs_exist_ok=True)
    (tmp_path / "slow_run_9").rename(tmp_path / "tt_run_9")
    assert mode_edges.main(["--dir", str(tmp_path)]) == 1
    assert "no record of hl to lp" in capsys.readouterr().err


def test_pin_between_levels_fails(known, tmp_path):
    shutil.copytree(known, tmp_path, dirs_exist_ok=True)
    shutil.rmtree(tmp_path / "slow_run_0")
    record(tmp_path / "slow_run_0", "lp", "lg", lambda time: GAINS["lp"], pin_levels=[0.0, 0.5])
    with pytest.raises(MeasureError, match="pin_quad at 0.50 of the supply"):
        mode_edges.figures(tmp_path)
