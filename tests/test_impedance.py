import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure import impedance
from measure.waveform import MeasureError
from synthetic import NS, ac_record, garble_row, rename_column, source_columns, uneven_time, write

ROOT = Path(__file__).resolve().parents[1]

# resistance, capacitance
PLAIN = (400.0, 300e-15)
CORE = (6000.0, 200e-15)


def records(folder, ac, tran, prefix="impedance", stop_ns=40):
    time = uneven_time(stop_ns * NS)
    for mode in ("lp", "hl"):
        ac_record(folder / f"{prefix}_ac_{mode}.txt", *ac[mode])
        write(folder / f"{prefix}_tran_{mode}.txt", time, **source_columns(time, *tran[mode]))


def both(lp, hl):
    return {"lp": lp, "hl": hl}


def test_known_parallel_rc(tmp_path):
    records(tmp_path, both(PLAIN, CORE), both(PLAIN, CORE))
    figures = impedance.figures(tmp_path)
    for method in ("ac", "tran"):
        assert figures[f"r_{method}_lp_ohm"] == pytest.approx(400.0, rel=0.01)
        assert figures[f"c_{method}_lp_ff"] == pytest.approx(300.0, rel=0.01)
        assert figures[f"r_{method}_hl_ohm"] == pytest.approx(6000.0, rel=0.01)
        assert figures[f"c_{method}_hl_ff"] == pytest.approx(200.0, rel=0.01)
    assert figures["method_difference_pct"] < 1.0


def test_ideal_rc_deck_record(tmp_path):
    # What ngspice 45 writes for tests/cases/impedance_rc.sp, the bench's drive into 400 ohm and
    # 300 fF, so the sign of the drive current is ngspice's own
    text = ("frequency vpin_p vpin_p vpin_n vpin_n vsrc_p vsrc_p vsrc_n vsrc_n idrive idrive\n"
            "2.40000000e+09 3.53675600e+01 -1.27999258e+01 -3.53675600e+01 1.27999258e+01 "
            "0.00000000e+00 0.00000000e+00 0.00000000e+00 0.00000000e+00 1.00000000e+00 0.00000000e+00\n")
    (tmp_path / "rc.txt").write_text(text)
    phasors = impedance.read_phasors(tmp_path / "rc.txt", [*impedance.NODES, "idrive"])
    resistance, capacitance = impedance.parallel_rc(impedance.differential_impedance(phasors, "rc"), "rc")
    assert resistance == pytest.approx(400.0, rel=1e-4)
    assert capacitance == pytest.approx(300e-15, rel=1e-4)


def test_swapped_drive_sign_fails(tmp_path):
    records(tmp_path, both(PLAIN, PLAIN), both(PLAIN, PLAIN))
    path = tmp_path / "impedance_ac_hl.txt"
    header, *rows = path.read_text().splitlines()
    table = np.loadtxt(rows, ndmin=2)
    table[:, -2:] *= -1
    np.savetxt(path, table, fmt="%.9e", header=header, comments="")
    with pytest.raises(MeasureError, match="impedance_ac_hl.txt.*not a parallel R and C"):
        impedance.figures(tmp_path)


def test_swapped_source_and_pin_fails(tmp_path):
    records(tmp_path, both(PLAIN, PLAIN), both(PLAIN, PLAIN))
    path = tmp_path / "impedance_tran_lp.txt"
    rename_column(path, "vpin_p", "swap")
    rename_column(path, "vsrc_p", "vpin_p")
    rename_column(path, "swap", "vsrc_p")
    rename_column(path, "vpin_n", "swap")
    rename_column(path, "vsrc_n", "vpin_n")
    rename_column(path, "swap", "vsrc_n")
    with pytest.raises(MeasureError, match="impedance_tran_lp.txt.*not a parallel R and C"):
        impedance.figures(tmp_path)


# tran R 5% above the AC one in one mode, tran C 3% below in the other
R_HIGH = (420.0, 300e-15)
C_LOW = (400.0, 291e-15)


@pytest.mark.parametrize("tran", [both(R_HIGH, C_LOW), both(C_LOW, R_HIGH)])
def test_larger_difference_either_order(tmp_path, tran):
    records(tmp_path, both(PLAIN, PLAIN), tran)
    assert impedance.figures(tmp_path)["method_difference_pct"] == pytest.approx(5.0, abs=0.2)


@pytest.mark.parametrize("tran", [both(R_HIGH, PLAIN), both(PLAIN, C_LOW)])
def test_difference_is_a_magnitude(tmp_path, tran):
    records(tmp_path, both(PLAIN, PLAIN), tran)
    expected = 5.0 if tran["lp"] == R_HIGH else 3.0
    assert impedance.figures(tmp_path)["method_difference_pct"] == pytest.approx(expected, abs=0.2)


# next window: R 1% up in one mode, C 2% down in the other
R_UP = (404.0, 300e-15)
C_DOWN = (400.0, 294e-15)


@pytest.mark.parametrize("later", [both(R_UP, C_DOWN), both(C_DOWN, R_UP)])
def test_next_window_either_order(tmp_path, later):
    time = uneven_time(70 * NS)
    for mode in ("lp", "hl"):
        ac_record(tmp_path / f"iq_impedance_ac_{mode}.txt", *PLAIN)
        first = source_columns(time, *PLAIN)
        second = source_columns(time, *later[mode])
        columns = {name: np.where(time < 60 * NS, first[name], second[name]) for name in first}
        write(tmp_path / f"iq_impedance_tran_{mode}.txt", time, **columns)

    figures = impedance.figures(tmp_path, window_ns=(50.0, 60.0), next_window=True, prefix="iq_impedance")
    assert figures["r_tran_lp_ohm"] == pytest.approx(400.0, rel=0.01)
    assert figures["c_tran_hl_ff"] == pytest.approx(300.0, rel=0.01)
    assert figures["r_next_lp_ohm"] == pytest.approx(later["lp"][0], rel=0.002)
    assert figures["c_next_hl_ff"] == pytest.approx(later["hl"][1] * 1e15, rel=0.002)
    assert figures["window_change_pct"] == pytest.approx(2.0, abs=0.1)


def test_next_window_past_the_record_fails(tmp_path):
    records(tmp_path, both(PLAIN, PLAIN), both(PLAIN, PLAIN))
    with pytest.raises(MeasureError, match="not covered"):
        impedance.figures(tmp_path, next_window=True)


def test_window_of_part_periods_fails(tmp_path):
    records(tmp_path, both(PLAIN, PLAIN), both(PLAIN, PLAIN))
    with pytest.raises(MeasureError, match="common periods"):
        impedance.figures(tmp_path, window_ns=(30.0, 35.0))


def test_ac_record_without_the_rf_row_fails(tmp_path):
    records(tmp_path, both(PLAIN, PLAIN), both(PLAIN, PLAIN))
    ac_record(tmp_path / "impedance_ac_lp.txt", *PLAIN, frequencies=(2.3e9, 2.5e9))
    with pytest.raises(MeasureError, match="no row at 2.4 GHz"):
        impedance.figures(tmp_path)


def test_real_column_in_an_ac_record_fails(tmp_path):
    records(tmp_path, both(PLAIN, PLAIN), both(PLAIN, PLAIN))
    path = tmp_path / "impedance_ac_hl.txt"
    lines = path.read_text().splitlines()
    lines[0] = lines[0].replace("idrive idrive", "idrive other")
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match="idrive is not complex"):
        impedance.figures(tmp_path)


def run(folder):
    return subprocess.run([sys.executable, "-m", "measure.impedance", "--dir", str(folder)],
                          cwd=ROOT, capture_output=True, text=True)


@pytest.mark.parametrize("fault, words", [
    ("ac file", ["impedance_ac_hl.txt", "file not found"]),
    ("tran file", ["impedance_tran_lp.txt", "file not found"]),
    ("ac column", ["impedance_ac_lp.txt", "missing column vsrc_n"]),
    ("tran column", ["impedance_tran_hl.txt", "missing column vpin_p"]),
    ("ac row", ["impedance_ac_hl.txt:3", "not a number"]),
    ("tran row", ["impedance_tran_lp.txt:501", "not a number"]),
])
def test_bad_record_fails(tmp_path, fault, words):
    records(tmp_path, both(PLAIN, CORE), both(PLAIN, CORE))
    if fault == "ac file":
        (tmp_path / "impedance_ac_hl.txt").unlink()
    elif fault == "tran file":
        (tmp_path / "impedance_tran_lp.txt").unlink()
    elif fault == "ac column":
        path = tmp_path / "impedance_ac_lp.txt"
        path.write_text(path.read_text().replace("vsrc_n vsrc_n", "vsrc vsrc", 1))
    elif fault == "tran column":
        rename_column(tmp_path / "impedance_tran_hl.txt", "vpin_p", "vpin")
    elif fault == "ac row":
        garble_row(tmp_path / "impedance_ac_hl.txt", 3)
    else:
        garble_row(tmp_path / "impedance_tran_lp.txt", 501)

    result = run(tmp_path)
    assert result.returncode == 1
    assert result.stdout == ""
    for word in words:
        assert word in result.stderr


def test_good_run_prints_figures(tmp_path):
    records(tmp_path, both(PLAIN, CORE), both(PLAIN, CORE))
    result = run(tmp_path)
    assert result.returncode == 0, result.stderr
    names = [line.split(" = ")[0] for line in result.stdout.splitlines()]
    assert names == ["r_ac_lp_ohm", "c_ac_lp_ff", "r_tran_lp_ohm", "c_tran_lp_ff",
                     "r_ac_hl_ohm", "c_ac_hl_ff", "r_tran_hl_ohm", "c_tran_hl_ff", "method_difference_pct"]
