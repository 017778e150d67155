import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import figure_table  # noqa: E402


def post(spec, bench, corner, text):
    folder = spec / bench / corner
    folder.mkdir(parents=True)
    (folder / "post.log").write_text(text)


def test_figures_by_corner(tmp_path):
    post(tmp_path, "conversion", "tt", "gain_lp_db = 11.5\ngain_hl_db = 12.5\n")
    post(tmp_path, "conversion", "hot", "gain_lp_db = 8.25\ngain_hl_db = 9.5\n")
    text, failed = figure_table.rst(figure_table.collect(tmp_path, ["tt", "hot"]), ["tt", "hot"])
    assert failed == 0
    lines = text.splitlines()
    row = lines.index("   * - conversion.gain_lp_db")
    assert lines[row + 1:row + 3] == ["     - 11.5", "     - 8.25"]


def test_failed_run_is_recorded_and_counted(tmp_path):
    post(tmp_path, "headroom", "tt", "sink_margin_v = 0.3\n")
    (tmp_path / "headroom" / "cold").mkdir()
    text, failed = figure_table.rst(figure_table.collect(tmp_path, ["tt", "cold"]), ["tt", "cold"])
    assert failed == 1
    assert "     - run failed" in text
    assert figure_table.main([str(tmp_path), "tt", "cold"]) == 1


def test_garbled_post_fails(tmp_path):
    post(tmp_path, "power", "tt", "power_hl_mw = 22.7\nTraceback (most recent call last):\n")
    with pytest.raises(figure_table.RecordError, match="unparsed line"):
        figure_table.collect(tmp_path, ["tt"])


def test_missing_run_folder_fails(tmp_path):
    assert figure_table.main([str(tmp_path / "absent"), "tt"]) == 1
