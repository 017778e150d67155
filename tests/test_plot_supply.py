import sys
from pathlib import Path

import pytest

from synthetic import NS, mixer_record, uneven_time

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import plot_supply  # noqa: E402
from figure_table import RecordError  # noqa: E402


def runs(folder, supplies=plot_supply.SUPPLIES):
    time = uneven_time(40 * NS, mean_step=4e-12)
    for vdd in supplies:
        run = folder / "conversion" / f"tt_vdd_{vdd:g}"
        run.mkdir(parents=True)
        mixer_record(run / "conversion_lp.txt", time, 2.0 * vdd)
        mixer_record(run / "conversion_hl.txt", time, 2.5)
        (run / "cells.spice").write_text("* The cells of bench conversion\n* oshmix, extracted by Magic\n")
    return folder


def test_gains_by_supply(tmp_path):
    gains = plot_supply.collect(runs(tmp_path) / "conversion")
    assert list(gains) == list(plot_supply.SUPPLIES)
    assert gains[1.5]["lp"] == pytest.approx(9.54, abs=0.03)
    assert gains[1.95]["lp"] == pytest.approx(11.82, abs=0.03)
    assert gains[1.3]["hl"] == pytest.approx(7.96, abs=0.03)


def test_missing_supply_fails(tmp_path):
    runs(tmp_path, supplies=(1.3, 1.4, 1.5, 1.6, 1.8, 1.95))
    with pytest.raises(RecordError, match="no run at 1.7 V"):
        plot_supply.collect(tmp_path / "conversion")


def test_missing_record_fails(tmp_path):
    runs(tmp_path)
    (tmp_path / "conversion" / "tt_vdd_1.6" / "conversion_hl.txt").unlink()
    with pytest.raises(RecordError, match="tt_vdd_1.6: .*conversion_hl.txt: file not found"):
        plot_supply.collect(tmp_path / "conversion")


def test_stray_folder_fails(tmp_path):
    runs(tmp_path)
    (tmp_path / "conversion" / "slow").mkdir()
    assert plot_supply.main(["--runs", str(tmp_path), "--output", str(tmp_path / "supply.png")]) == 1


def test_plot_written(tmp_path):
    output = tmp_path / "supply.png"
    assert plot_supply.main(["--runs", str(runs(tmp_path)), "--output", str(output)]) == 0
    assert 0 < output.stat().st_size < 100_000
