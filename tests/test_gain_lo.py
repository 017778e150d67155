import subprocess
import sys
from pathlib import Path

import pytest

from measure import gain_lo
from measure.waveform import MeasureError
from synthetic import NS, mixer_record, uneven_time

ROOT = Path(__file__).resolve().parents[1]


def records(folder, levels, gain_of=lambda mode, dbm: 2.0, skip=None):
    time = uneven_time(40 * NS, mean_step=4e-12)
    for mode in ("lp", "hl"):
        for dbm in levels:
            if (mode, dbm) != skip:
                mixer_record(folder / f"gain_lo_{mode}_{dbm}.txt", time, gain_of(mode, dbm))


def test_known_gain_at_every_level(tmp_path):
    records(tmp_path, range(-3, 4), lambda mode, dbm: 2.5 if mode == "lp" else 2.0)
    figures = gain_lo.figures(tmp_path, -3, 3)
    assert len(figures) == 14
    assert figures["gain_lp_0_db"] == pytest.approx(7.96, abs=0.03)
    assert figures["gain_hl_m3_db"] == pytest.approx(6.02, abs=0.03)


def test_level_sign_kept_in_the_name(tmp_path):
    records(tmp_path, (-2, 2), lambda mode, dbm: 2.0 if dbm < 0 else 4.0)
    figures = {}
    for dbm in (-2, 2):
        figures.update(gain_lo.figures(tmp_path, dbm, dbm))
    assert figures["gain_lp_m2_db"] == pytest.approx(6.02, abs=0.03)
    assert figures["gain_lp_p2_db"] == pytest.approx(12.04, abs=0.03)


def test_missing_level_fails(tmp_path):
    records(tmp_path, range(-10, -3), skip=("hl", -7))
    with pytest.raises(MeasureError, match="gain_lo_hl_-7.txt"):
        gain_lo.figures(tmp_path, -10, -4)


def test_garbled_record_fails_on_the_command_line(tmp_path):
    records(tmp_path, (0,))
    path = tmp_path / "gain_lo_lp_0.txt"
    lines = path.read_text().splitlines()
    lines[300] = "1.2e-09 0.01 oops"
    path.write_text("\n".join(lines) + "\n")
    result = subprocess.run(
        [sys.executable, "-m", "measure.gain_lo", "--dir", str(tmp_path), "--from-dbm", "0", "--to-dbm", "0"],
        cwd=ROOT, capture_output=True, text=True,
    )
    assert result.returncode == 1
    assert result.stdout == ""
    assert "gain_lo_lp_0.txt" in result.stderr and "not a number" in result.stderr


def test_negative_levels_parse_on_the_command_line(tmp_path):
    records(tmp_path, range(-10, -8))
    result = subprocess.run(
        [sys.executable, "-m", "measure.gain_lo", "--dir", str(tmp_path), "--from-dbm", "-10", "--to-dbm", "-9"],
        cwd=ROOT, capture_output=True, text=True,
    )
    assert result.returncode == 0, result.stderr
    names = [line.split(" = ")[0] for line in result.stdout.splitlines()]
    assert names == ["gain_lp_m10_db", "gain_lp_m9_db", "gain_hl_m10_db", "gain_hl_m9_db"]
