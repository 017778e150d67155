import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import plot_lo_power  # noqa: E402
from figure_table import RecordError  # noqa: E402


def tag(dbm):
    return "0" if dbm == 0 else (f"m{-dbm}" if dbm < 0 else f"p{dbm}")


def gain_db(mode, dbm):
    return (12.0 if mode == "lp" else 13.0) - 0.5 * max(0, -dbm)


def runs(folder, skip=None, header="* oshmix, extracted by Magic"):
    for bench, levels in (("gain_lo_low", range(-10, -3)), ("gain_lo_high", range(-3, 4))):
        run = folder / bench / "tt"
        run.mkdir(parents=True)
        lines = [f"gain_{mode}_{tag(dbm)}_db = {gain_db(mode, dbm)}"
                 for mode in ("lp", "hl") for dbm in levels if (mode, dbm) != skip]
        (run / "post.log").write_text("\n".join(lines) + "\n")
        (run / "cells.spice").write_text(f"* The cells of bench {bench}\n{header}\n")
    return folder


def test_gains_in_level_order(tmp_path):
    gains = plot_lo_power.collect(runs(tmp_path))
    assert gains["lp"][0] == pytest.approx(7.0)
    assert gains["hl"][-1] == pytest.approx(13.0)
    assert gains["lp"][plot_lo_power.LEVELS.index(-2)] == pytest.approx(11.0)


def test_drop_point_interpolates_on_the_low_side():
    levels = [-4, -3, -2, -1, 0]
    gains = np.array([10.0, 11.0, 11.6, 12.0, 11.9])
    assert plot_lo_power.drop_point(levels, gains) == pytest.approx(-3.0)
    assert plot_lo_power.drop_point(levels, gains, drop_db=0.7) == pytest.approx(-2.5)


def test_drop_point_below_the_sweep():
    assert plot_lo_power.drop_point([-2, -1, 0], np.array([11.5, 11.8, 12.0])) is None


def test_missing_level_fails(tmp_path):
    with pytest.raises(RecordError, match="no HL gain at -7 dBm"):
        plot_lo_power.collect(runs(tmp_path, skip=("hl", -7)))


def test_garbled_post_fails(tmp_path):
    runs(tmp_path)
    post = tmp_path / "gain_lo_high" / "tt" / "post.log"
    post.write_text(post.read_text() + "measure.gain_lo: error: no data\n")
    assert plot_lo_power.main(["--runs", str(tmp_path), "--output", str(tmp_path / "lo.png")]) == 1


def test_missing_runs_fail(tmp_path):
    with pytest.raises(RecordError, match="no LO power runs"):
        plot_lo_power.collect(tmp_path / "absent")


def test_source_from_the_run(tmp_path):
    assert plot_lo_power.netlist_source(runs(tmp_path / "layout")) == "extracted layout"
    assert plot_lo_power.netlist_source(runs(tmp_path / "schematic", header="* oshmix")) == "schematic"


def test_plot_written(tmp_path):
    output = tmp_path / "lo.png"
    assert plot_lo_power.main(["--runs", str(runs(tmp_path / "spec")), "--output", str(output)]) == 0
    assert 0 < output.stat().st_size < 100_000
