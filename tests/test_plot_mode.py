import math
import sys
from pathlib import Path

import numpy as np
import pytest

from synthetic import NS, mixer_record, uneven_time

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import plot_mode  # noqa: E402
from figure_table import RecordError  # noqa: E402
from measure import bench  # noqa: E402

GAIN_LP = 2.0
GAIN_HL = 2.8
EDGE = 50 * NS


def db(gain):
    return 20 * math.log10(gain)


def gain(time, before, on_the_way, after, settle_ns):
    """A gain that holds on_the_way, over 0.5 dB off its final value, for settle_ns after the edge."""
    return np.select([time < EDGE, time < EDGE + settle_ns * NS], [before, on_the_way], after)


def runs(folder, settle_up_ns, settle_down_ns, stop_ns=120, up_final=GAIN_HL, header="* oshmix, extracted by Magic"):
    run = folder / "mode" / "tt"
    run.mkdir(parents=True)
    time = uneven_time(stop_ns * NS, mean_step=4e-12)
    mixer_record(run / "mode_up.txt", time, gain(time, GAIN_LP, 2.3, up_final, settle_up_ns))
    mixer_record(run / "mode_down.txt", time, gain(time, GAIN_HL, 2.5, GAIN_LP, settle_down_ns))
    (run / "cells.spice").write_text(f"* The cells of bench mode\n{header}\n")
    return folder


@pytest.mark.parametrize("up, down", [(40, 20), (20, 40)])
def test_settling_of_each_edge(tmp_path, up, down):
    edges = plot_mode.collect(runs(tmp_path, up, down))
    assert edges["up"]["settle_ns"] == pytest.approx(up)
    assert edges["down"]["settle_ns"] == pytest.approx(down)
    assert edges["up"]["final_db"] == pytest.approx(db(GAIN_HL), abs=0.05)
    assert edges["down"]["final_db"] == pytest.approx(db(GAIN_LP), abs=0.05)


def test_window_gains_against_time(tmp_path):
    edges = plot_mode.collect(runs(tmp_path, 30, 20))
    up, down = edges["up"], edges["down"]
    assert list(up["starts_ns"]) == list(range(-50, 70, 10))
    expected_up = [db(GAIN_LP)] * 5 + [db(2.3)] * 3 + [db(GAIN_HL)] * 4
    expected_down = [db(GAIN_HL)] * 5 + [db(2.5)] * 2 + [db(GAIN_LP)] * 5
    assert up["gains"] == pytest.approx(expected_up, abs=0.05)
    assert down["gains"] == pytest.approx(expected_down, abs=0.05)


def test_windows_before_the_edge_in_time_order(tmp_path):
    time = uneven_time(EDGE + 2 * NS, mean_step=4e-12)
    mixer_record(tmp_path / "start.txt", time, np.where(time < 10 * NS, 1.5, GAIN_LP))
    wave = bench.load(tmp_path, "start.txt", ["vrf", "vif"])
    gains = plot_mode.windows_before(wave, EDGE, 10 * NS)
    assert gains == pytest.approx([db(1.5)] + [db(GAIN_LP)] * 4, abs=0.05)


def test_never_settled_fails(tmp_path):
    # the up edge ends 1.6 dB above the down record's HL gain
    with pytest.raises(RecordError, match="up edge never settled"):
        plot_mode.collect(runs(tmp_path, 20, 20, up_final=GAIN_HL * 1.2))


def test_missing_record_fails(tmp_path):
    runs(tmp_path, 20, 20)
    (tmp_path / "mode" / "tt" / "mode_down.txt").unlink()
    with pytest.raises(RecordError, match="mode_down.txt: file not found"):
        plot_mode.collect(tmp_path)


def test_garbled_record_fails(tmp_path, capsys):
    runs(tmp_path, 20, 20)
    record = tmp_path / "mode" / "tt" / "mode_up.txt"
    lines = record.read_text().splitlines()
    lines[100] = lines[100].replace(" ", " nan ", 1)
    record.write_text("\n".join(lines) + "\n")
    assert plot_mode.main(["--runs", str(tmp_path), "--output", str(tmp_path / "mode.png")]) == 1
    assert "mode_up.txt:101" in capsys.readouterr().err
    assert not (tmp_path / "mode.png").exists()


def test_short_record_fails(tmp_path):
    with pytest.raises(RecordError, match="no whole 10 ns window after the edge"):
        plot_mode.collect(runs(tmp_path, 20, 20, stop_ns=55))


def test_missing_runs_fail(tmp_path):
    with pytest.raises(RecordError, match="no mode run"):
        plot_mode.collect(tmp_path / "absent")


def test_source_from_the_run(tmp_path):
    assert plot_mode.netlist_source(runs(tmp_path / "layout", 20, 20)) == "extracted layout"
    assert plot_mode.netlist_source(runs(tmp_path / "schematic", 20, 20, header="* oshmix")) == "schematic"


def test_plot_written(tmp_path, capsys):
    output = tmp_path / "mode.png"
    assert plot_mode.main(["--runs", str(runs(tmp_path / "spec", 30, 20)), "--output", str(output)]) == 0
    assert 0 < output.stat().st_size < 100_000
    assert "worse edge 30 ns, from the extracted layout" in capsys.readouterr().out
