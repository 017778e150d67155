import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import iip2_histogram  # noqa: E402


def runs(folder, samples, nominal=True):
    """Each sample is (IIP2, LO-RF, LO-IF); the nominal run prints only a bound on the intercept."""
    for number, (iip2, lo_rf, lo_if) in enumerate(samples, start=1):
        run = folder / f"tt_sample_{number}"
        run.mkdir()
        (run / "post.log").write_text(
            f"gain_db = 13.5\ntone_dbm = -25.37\niip2_dbm = {iip2}\nlo_rf_db = {lo_rf}\nlo_if_db = {lo_if}\n")
        (run / "cells.spice").write_text("* schematic\n")
    if nominal:
        (folder / "tt").mkdir()
        (folder / "tt" / "post.log").write_text("gain_db = 13.4\niip2_at_least_dbm = 104.6\n")
        (folder / "tt" / "cells.spice").write_text("* schematic\n")
    return folder


@pytest.mark.parametrize("first, second", [(42.0, 61.0), (61.0, 42.0)])
def test_worst_is_the_lowest_either_order(tmp_path, first, second):
    figures = iip2_histogram.collect(runs(tmp_path, [(first, 120.0, 75.0), (second, 110.0, 80.0), (55.0, 115.0, 70.0)]))
    result = iip2_histogram.summary(figures)
    assert result["samples"] == 3
    assert result["iip2_worst_dbm"] == pytest.approx(42.0)
    assert result["iip2_median_dbm"] == pytest.approx(55.0)
    assert result["lo_rf_worst_db"] == pytest.approx(110.0)
    assert result["lo_if_worst_db"] == pytest.approx(70.0)


def test_samples_in_number_order(tmp_path):
    samples = [(40.0 + number, 100.0, 70.0) for number in range(12)]
    figures = iip2_histogram.collect(runs(tmp_path, samples))
    assert list(figures["iip2_dbm"]) == [value for value, _, _ in samples]


def test_plot_written(tmp_path, capsys):
    (tmp_path / "runs").mkdir()
    runs(tmp_path / "runs", [(45.0, 120.0, 75.0), (60.0, 118.0, 74.0)])
    output = tmp_path / "iip2.png"
    assert iip2_histogram.main(["--runs", str(tmp_path / "runs"), "--output", str(output)]) == 0
    assert output.stat().st_size > 0
    assert "2 samples, schematic: IIP2 worst 45.0 dBm, median 52.5 dBm" in capsys.readouterr().out


def test_sample_without_intercept_fails(tmp_path, capsys):
    runs(tmp_path, [(45.0, 120.0, 75.0)])
    (tmp_path / "tt_sample_1" / "post.log").write_text("gain_db = 13.5\niip2_at_least_dbm = 104.6\n")
    assert iip2_histogram.main(["--runs", str(tmp_path), "--no-plot"]) == 1
    assert "no iip2_dbm" in capsys.readouterr().err


def test_no_samples_fails(tmp_path, capsys):
    runs(tmp_path, [])
    assert iip2_histogram.main(["--runs", str(tmp_path), "--no-plot"]) == 1
    assert "no mismatch samples" in capsys.readouterr().err


def test_garbled_post_fails(tmp_path, capsys):
    runs(tmp_path, [(45.0, 120.0, 75.0)])
    (tmp_path / "tt_sample_1" / "post.log").write_text("iip2_dbm 45\n")
    assert iip2_histogram.main(["--runs", str(tmp_path), "--no-plot"]) == 1
    assert "unparsed line" in capsys.readouterr().err
