import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import datasheet_plot  # noqa: E402
from figure_table import RecordError  # noqa: E402
from measure.waveform import MeasureError  # noqa: E402


def cells(folder, bench, header):
    run = folder / bench / "tt"
    run.mkdir(parents=True)
    (run / "cells.spice").write_text(f"* The cells of bench {bench}\n{header}\n")


def plot_runs(tmp_path, read):
    drawn = []
    code = datasheet_plot.plot_runs(
        ["--runs", str(tmp_path), "--output", str(tmp_path / "out.png")], "plot_test", "a test plot",
        tmp_path / "default", tmp_path / "default.png", read,
        lambda found, source: print(f"{found} from the {source}"),
        lambda found, source, output: drawn.append((found, source, output)))
    return code, drawn


def test_runs_read_reported_and_drawn(tmp_path, capsys):
    code, drawn = plot_runs(tmp_path, lambda runs: (runs.name, "schematic"))
    assert code == 0
    assert drawn == [(tmp_path.name, "schematic", tmp_path / "out.png")]
    assert capsys.readouterr().out == f"{tmp_path.name} from the schematic\n"


@pytest.mark.parametrize("error", [RecordError("runs: no data"), MeasureError("runs: no data")])
def test_unreadable_runs_fail_without_a_plot(tmp_path, capsys, error):
    def read(runs):
        raise error

    code, drawn = plot_runs(tmp_path, read)
    assert code == 1
    assert not drawn
    assert capsys.readouterr().err == "plot_test: error: runs: no data\n"


def test_defaults_and_folder_options_in_order(tmp_path):
    options = datasheet_plot.parse_options([], "a test plot", tmp_path / "out.png",
                                           run=(tmp_path / "run", None), work=(tmp_path / "work", None))
    assert vars(options) == {"run": tmp_path / "run", "work": tmp_path / "work", "output": tmp_path / "out.png"}


def test_mixed_sources_fail(tmp_path):
    cells(tmp_path, "conversion", "* oshmix, extracted by Magic")
    cells(tmp_path, "tuning", "* oshmix")
    with pytest.raises(RecordError, match="runs mix schematic and layout"):
        datasheet_plot.netlist_source(tmp_path)
