import os
import subprocess
import sys
from pathlib import Path

import pytest

from synthetic import NS, mixer_record, uneven_time

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ["conversion", "compression", "offset", "mode", "power", "headroom", "gain_power", "block_currents",
           "impedance", "iq_conversion", "iq_compression", "iq_offset", "iq_image"]


def run(bench, folder, *options, environment=None):
    return subprocess.run(
        [sys.executable, "-m", f"measure.{bench}", "--dir", str(folder), *options],
        cwd=ROOT, capture_output=True, text=True, env=environment,
    )


def good_conversion(folder):
    time = uneven_time(40 * NS, mean_step=4e-12)
    mixer_record(folder / "conversion_lp.txt", time, 2.5)
    mixer_record(folder / "conversion_hl.txt", time, 2.0)


def assert_failed(result, *words):
    assert result.returncode != 0
    assert result.stdout == ""
    message = result.stderr.strip()
    assert len(message.splitlines()) == 1
    for word in words:
        assert word in message


def test_good_run_prints_figures(tmp_path):
    good_conversion(tmp_path)
    result = run("conversion", tmp_path)
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines()[2].startswith("gain_min_db = 6.02")


@pytest.mark.parametrize("bench", BENCHES)
def test_missing_file(tmp_path, bench):
    assert_failed(run(bench, tmp_path), "file not found")


def test_missing_column(tmp_path):
    good_conversion(tmp_path)
    path = tmp_path / "conversion_hl.txt"
    path.write_text(path.read_text().replace(" vif", " vout", 1))
    assert_failed(run("conversion", tmp_path), "conversion_hl.txt", "missing column vif")


def test_garbled_row(tmp_path):
    good_conversion(tmp_path)
    path = tmp_path / "conversion_lp.txt"
    lines = path.read_text().splitlines()
    lines[500] = "3.1e-09 0.01 oops"
    path.write_text("\n".join(lines) + "\n")
    assert_failed(run("conversion", tmp_path), "conversion_lp.txt:501", "not a number")


def test_short_record(tmp_path):
    good_conversion(tmp_path)
    assert_failed(run("conversion", tmp_path, "--window-ns", "35", "45"), "not covered")


def test_dir_wins_over_environment(tmp_path):
    good_conversion(tmp_path)
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path / "elsewhere"))
    assert run("conversion", tmp_path, environment=environment).returncode == 0
