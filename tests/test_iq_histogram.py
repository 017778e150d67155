import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import iq_histogram  # noqa: E402


def runs(folder, samples):
    """Each sample is (temp, I offset, Q offset, LP rejection, HL rejection); both modes alike."""
    for number, (temp, offset_i, offset_q, irr_lp, irr_hl) in enumerate(samples, start=1):
        run = folder / f"slow_temp_{temp}_sample_{number}"
        run.mkdir()
        lines = [f"offset_i_{mode}_mv = {offset_i}\noffset_q_{mode}_mv = {offset_q}\n" for mode in ("lp", "hl")]
        (run / "post.log").write_text("".join(lines) + f"irr_lp_db = {irr_lp}\nirr_hl_db = {irr_hl}\n")
    return folder


@pytest.mark.parametrize("first, second", [(-7.0, 2.0), (2.0, -7.0)])
def test_worst_offset_is_the_largest_magnitude_either_order(tmp_path, first, second):
    figures, _ = iq_histogram.collect(runs(tmp_path, [(-40, first, 1.0, 50, 55), (85, second, 1.0, 50, 55)]))
    assert iq_histogram.summary(figures)["offset_worst_mv"] == pytest.approx(7.0)


@pytest.mark.parametrize("first, second", [(38.0, 61.0), (61.0, 38.0)])
def test_worst_rejection_is_the_lowest_either_order(tmp_path, first, second):
    figures, temps = iq_histogram.collect(runs(tmp_path, [(-40, 1, 1, first, 70), (85, 1, 1, 70, second)]))
    result = iq_histogram.summary(figures)
    assert result["irr_worst_db"] == pytest.approx(38.0)
    assert result["samples"] == 2
    assert list(temps) == [-40, 85]


def test_negative_rejection_is_worst(tmp_path):
    figures, _ = iq_histogram.collect(runs(tmp_path, [(-40, 1, 1, -45.0, 60.0), (85, 1, 1, 44.0, 60.0)]))
    assert iq_histogram.summary(figures)["irr_worst_db"] == pytest.approx(-45.0)


def test_plot_written(tmp_path):
    (tmp_path / "runs").mkdir()
    runs(tmp_path / "runs", [(-40, 3.0, -2.0, 48.0, 52.0), (85, -1.0, 4.0, 60.0, 45.0)])
    output = tmp_path / "iq.png"
    assert iq_histogram.main(["--runs", str(tmp_path / "runs"), "--output", str(output)]) == 0
    assert output.stat().st_size > 0


def test_missing_figure_fails(tmp_path):
    runs(tmp_path, [(85, 1.0, 1.0, 50, 50)])
    (tmp_path / "slow_temp_85_sample_1" / "post.log").write_text("offset_i_lp_mv = 1.0\n")
    with pytest.raises(iq_histogram.RecordError, match="no offset_i_hl_mv"):
        iq_histogram.collect(tmp_path)


def test_garbled_post_fails(tmp_path):
    runs(tmp_path, [(85, 1.0, 1.0, 50, 50)])
    (tmp_path / "slow_temp_85_sample_1" / "post.log").write_text("offset_i_lp_mv = 1.0\nerror: no data\n")
    assert iq_histogram.main(["--runs", str(tmp_path), "--output", str(tmp_path / "h.png")]) == 1


def test_missing_runs_fail(tmp_path):
    with pytest.raises(iq_histogram.RecordError, match="no I/Q mismatch runs"):
        iq_histogram.collect(tmp_path / "absent")


def test_empty_folder_fails(tmp_path):
    with pytest.raises(iq_histogram.RecordError, match="no I/Q mismatch runs"):
        iq_histogram.collect(tmp_path)


@pytest.mark.parametrize("offset, rejection", [(45.0, 12.0), (-45.0, 96.0)])
def test_bins_hold_samples_past_the_limits(tmp_path, offset, rejection):
    figures, _ = iq_histogram.collect(runs(tmp_path, [(-40, offset, 1.0, rejection, 60.0), (85, 1.0, 1.0, 50.0, 50.0)]))
    offset_bins, rejection_bins = iq_histogram.bin_edges(figures)
    assert offset_bins[0] <= -45.0 and offset_bins[-1] >= 45.0
    assert offset_bins[0] == pytest.approx(-offset_bins[-1])
    assert rejection_bins[0] <= rejection <= rejection_bins[-1]
