import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure import gain_stages
from measure.waveform import MeasureError
from synthetic import IF_HZ, LO_HZ, NS, RF_HZ, garble_row, rename_column, tone, uneven_time, write

ROOT = Path(__file__).resolve().parents[1]
RF = 0.01
TANK = 0.03
SOURCE = 0.024
IFC = 0.02
OUTPUT = 0.016


def path_columns(scale=1.0, gate=0.8, suffix=""):
    """A path's columns by name; its IF stages scaled, its gate swing given."""
    def name(column):
        return f"{column}_{suffix}" if suffix else column

    def record(time):
        return {
            name("vsrc"): tone(time, SOURCE, RF_HZ, 0.2) + tone(time, SOURCE / 4, RF_HZ - 2 * IF_HZ, 1.2),
            name("vlo"): tone(time, 0.85, LO_HZ, 0.1),
            name("vgate"): tone(time, gate, LO_HZ, 0.3) + tone(time, 0.002, RF_HZ),
            name("vgate_cm"): 1.1 + tone(time, 0.005, LO_HZ, 0.7) + tone(time, 0.03, 2 * LO_HZ),
            name("vifc"): tone(time, scale * IFC, IF_HZ, -0.5) + tone(time, 0.01, LO_HZ),
            name("vifc_cm"): 1.3 + tone(time, 0.01, 2 * LO_HZ),
            name("vif"): tone(time, scale * OUTPUT, IF_HZ, -0.6),
            name("vif_cm"): 0.6 + tone(time, 0.004, 2 * LO_HZ),
        }
    return record


def write_record(path, *paths, stop=40 * NS):
    time = uneven_time(stop, mean_step=2e-12)
    columns = {}
    for record in paths:
        columns |= record(time)
    vtank = tone(time, TANK, RF_HZ, 1.0) + tone(time, TANK / 10, RF_HZ - 2 * IF_HZ, -0.3)
    write(path, time, vrf=tone(time, RF, RF_HZ, 0.4), vtank=vtank, **columns)


def test_one_path(tmp_path):
    write_record(tmp_path / "gain_stages.txt", path_columns())
    figures = gain_stages.figures(tmp_path)
    assert figures["tank_gain_db"] == pytest.approx(20 * np.log10(3), abs=0.01)
    assert figures["coupling_gain_db"] == pytest.approx(20 * np.log10(0.8), abs=0.01)
    assert figures["tank_image_db"] == pytest.approx(-20.0, abs=0.01)
    assert figures["source_image_db"] == pytest.approx(20 * np.log10(0.25), abs=0.01)
    assert figures["quad_gain_db"] == pytest.approx(20 * np.log10(IFC / TANK), abs=0.01)
    assert figures["buffer_gain_db"] == pytest.approx(20 * np.log10(0.8), abs=0.01)
    assert figures["gain_db"] == pytest.approx(20 * np.log10(OUTPUT / RF), abs=0.01)
    assert figures["gate_swing_v"] == pytest.approx(0.8, abs=1e-3)
    assert figures["lo_pin_v"] == pytest.approx(0.85, abs=1e-3)
    assert figures["gate_cm_v"] == pytest.approx(1.1, abs=1e-4)
    assert figures["gate_cm_lo_v"] == pytest.approx(0.005, abs=1e-4)
    assert figures["gate_cm_2lo_v"] == pytest.approx(0.03, abs=1e-4)
    assert figures["ifc_cm_v"] == pytest.approx(1.3, abs=1e-4)
    assert figures["if_cm_v"] == pytest.approx(0.6, abs=1e-4)


def test_two_paths_both_orders(tmp_path):
    for scales in ((1.0, 1.25), (1.25, 1.0)):
        write_record(tmp_path / "iq.txt", path_columns(scales[0], 0.8, "i"), path_columns(scales[1], 0.9, "q"),
                     stop=60 * NS)
        figures = gain_stages.figures(tmp_path, window_ns=(50.0, 60.0), record="iq.txt", paths=("i", "q"))
        for path, scale in zip("iq", scales):
            assert figures[f"gain_{path}_db"] == pytest.approx(20 * np.log10(scale * OUTPUT / RF), abs=0.01)
            assert figures[f"quad_gain_{path}_db"] == pytest.approx(20 * np.log10(scale * IFC / TANK), abs=0.01)
        assert figures["gate_swing_i_v"] == pytest.approx(0.8, abs=1e-3)
        assert figures["gate_swing_q_v"] == pytest.approx(0.9, abs=1e-3)


def test_missing_path_column_fails(tmp_path):
    write_record(tmp_path / "iq.txt", path_columns(suffix="i"), path_columns(suffix="q"), stop=60 * NS)
    rename_column(tmp_path / "iq.txt", "vgate_q", "vgate_x")
    with pytest.raises(MeasureError, match="missing column vgate_q"):
        gain_stages.figures(tmp_path, window_ns=(50.0, 60.0), record="iq.txt", paths=("i", "q"))


def test_window_past_the_record_fails(tmp_path):
    write_record(tmp_path / "gain_stages.txt", path_columns())
    with pytest.raises(MeasureError, match="not covered"):
        gain_stages.figures(tmp_path, window_ns=(50.0, 60.0))


def test_silent_output_fails(tmp_path):
    silent = path_columns(scale=0.0)
    write_record(tmp_path / "gain_stages.txt", silent)
    with pytest.raises(MeasureError, match="no 100 MHz tone on vif in"):
        gain_stages.figures(tmp_path)


def test_garbled_row_fails(tmp_path):
    write_record(tmp_path / "gain_stages.txt", path_columns())
    garble_row(tmp_path / "gain_stages.txt", 40)
    with pytest.raises(MeasureError, match="gain_stages.txt:40: not a number"):
        gain_stages.figures(tmp_path)


def test_missing_record_fails(tmp_path):
    with pytest.raises(MeasureError, match="file not found"):
        gain_stages.figures(tmp_path)


def run(folder, *options):
    return subprocess.run([sys.executable, "-m", "measure.gain_stages", "--dir", str(folder), *options],
                          cwd=ROOT, capture_output=True, text=True)


def test_command_line(tmp_path):
    write_record(tmp_path / "iq.txt", path_columns(1.0, 0.8, "i"), path_columns(0.5, 0.9, "q"), stop=60 * NS)
    result = run(tmp_path, "--record", "iq.txt", "--paths", "i", "q", "--window-ns", "50", "60")
    assert result.returncode == 0, result.stderr
    printed = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(printed["gain_i_db"]) == pytest.approx(20 * np.log10(OUTPUT / RF), abs=0.01)
    assert float(printed["gain_q_db"]) == pytest.approx(20 * np.log10(0.5 * OUTPUT / RF), abs=0.01)

    garble_row(tmp_path / "iq.txt", 100)
    result = run(tmp_path, "--record", "iq.txt", "--paths", "i", "q", "--window-ns", "50", "60")
    assert result.returncode != 0 and result.stdout == ""
    assert "iq.txt:100: not a number" in result.stderr

    result = run(tmp_path, "--paths", "i", "q", "--window-ns", "50", "60")
    assert result.returncode != 0 and "file not found" in result.stderr
