import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import offset_histogram  # noqa: E402


def runs(folder, samples):
    for number, (temp, lp, hl) in enumerate(samples, start=1):
        run = folder / f"slow_temp_{temp}_sample_{number}"
        run.mkdir()
        (run / "post.log").write_text(
            f"offset_mv = {max(abs(lp), abs(hl))}\noffset_lp_mv = {lp}\noffset_hl_mv = {hl}\nsink_margin_v = 0.3\n")
    return folder


@pytest.mark.parametrize("first, second", [(-6.0, 2.0), (2.0, -6.0)])
def test_worst_is_the_largest_magnitude_either_order(tmp_path, first, second):
    offsets = offset_histogram.collect(runs(tmp_path, [(-40, first, 1.0), (-40, second, 1.0)]))
    rows = {(row["temp"], row["mode"]): row for row in offset_histogram.statistics(offsets)}
    assert rows[(-40, "lp")]["worst_mv"] == pytest.approx(6.0)
    assert rows[(-40, "lp")]["mean_mv"] == pytest.approx(-2.0)
    assert rows[(-40, "lp")]["sigma_mv"] == pytest.approx(5.657, abs=1e-3)
    assert rows[(-40, "hl")]["worst_mv"] == pytest.approx(1.0)


def test_temperatures_kept_apart(tmp_path):
    offsets = offset_histogram.collect(runs(tmp_path, [(-40, 1.0, 1.0), (85, 3.0, -4.0)]))
    assert list(offsets[(85, "hl")]) == [-4.0]
    assert list(offsets[(-40, "lp")]) == [1.0]


def test_garbled_post_fails(tmp_path):
    runs(tmp_path, [(85, 1.0, 1.0)])
    (tmp_path / "slow_temp_85_sample_1" / "post.log").write_text("offset_lp_mv = 1.0\nerror: no data\n")
    assert offset_histogram.main(["--runs", str(tmp_path), "--output", str(tmp_path / "h.png")]) == 1


def test_missing_runs_fail(tmp_path):
    with pytest.raises(offset_histogram.RecordError, match="no offset runs"):
        offset_histogram.collect(tmp_path / "absent")


def test_missing_mode_fails(tmp_path):
    runs(tmp_path, [(85, 1.0, 1.0)])
    (tmp_path / "slow_temp_85_sample_1" / "post.log").write_text("offset_lp_mv = 1.0\n")
    with pytest.raises(offset_histogram.RecordError, match="offset_hl_mv"):
        offset_histogram.collect(tmp_path)
