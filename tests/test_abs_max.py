import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure import abs_max
from measure.waveform import MeasureError
from synthetic import NS, RF_HZ, IF_HZ, garble_row, rename_column, tone, uneven_time, write

ROOT = Path(__file__).resolve().parents[1]
POWERS_DBM = np.arange(-20.0, 2.0, 2.0)  # eleven steps
STEP_OPTIONS = {"start_ns": 15.0, "step_ns": 15.0, "steps": len(POWERS_DBM), "window_ns": 10.0}
HEADER = "# device, then its drain, gate and source net\n"


def step_index(time):
    """Each level holds until 0.1 ns past the end of its step, as in the deck's PWL."""
    return np.clip(((time - 15.1 * NS) // (15 * NS)).astype(int), 0, len(POWERS_DBM) - 1)


def level(time, peaks, swing=0.1):
    """A net whose peak in each step is peaks[step], a 100 MHz swing on a level that holds for the step."""
    return np.asarray(peaks)[step_index(time)] - swing + tone(time, swing, IF_HZ)


def record(path, columns, names=None):
    stop = (15 + 15 * len(POWERS_DBM)) * NS
    time = uneven_time(stop, mean_step=4e-12)
    amplitude = np.sqrt(2 * 100 * 1e-3 * 10 ** (POWERS_DBM[step_index(time)] / 10))
    nets = {name: level(time, peaks) for name, peaks in columns.items()}
    write(path, time, vrf=tone(time, amplitude, RF_HZ, 0.4), **nets)


def table(path, rows):
    path.write_text(HEADER + "".join(" ".join(row) + "\n" for row in rows))
    return path


# A peak is over once it passes 1.95 V and the 1 mV resolution. The drain of a gets there 51% of
# the way from the step at -2 dBm to the one at 0 dBm, and the gate of b 25.5% of the way from
# -10 to -8 dBm.
RISING_A = 1.0 + 0.1 * np.arange(len(POWERS_DBM))
RISING_B = np.array([1.0, 1.1, 1.2, 1.3, 1.4, 1.9, 2.1, 2.3, 2.5, 2.7, 2.9])
FLAT = np.full(len(POWERS_DBM), 0.7)

DEVICE_A = ("xa.XMa", "xdut.xa.d", "xdut.vb", "0")
DEVICE_B = ("xb.XMb", "xdut.vb", "xdut.xb.g", "xdut.xb.s")


def good_run(folder, rows=(DEVICE_A, DEVICE_B)):
    record(folder / "abs_max.txt", {"xdut.xa.d": RISING_A, "xdut.vb": FLAT, "xdut.xb.g": RISING_B + 0.3,
                                    "xdut.xb.s": np.full(len(POWERS_DBM), 0.3)})
    return table(folder / "devices.txt", rows)


def test_first_crossing_of_vgs(tmp_path):
    devices = good_run(tmp_path)
    figures = abs_max.figures(tmp_path, devices, **STEP_OPTIONS)
    assert figures["abs_max_dbm"] == pytest.approx(-9.49, abs=0.01)
    assert figures["abs_max_device"] == 2
    assert figures["abs_max_vgs"] == 1
    assert figures["abs_max_step_v"] == pytest.approx(2.1, abs=0.002)
    assert figures["peak_last_v"] == pytest.approx(2.9, abs=0.002)
    assert figures["power_first_dbm"] == pytest.approx(-20.0, abs=0.01)


def test_drain_crossing_and_both_orders(tmp_path):
    record(tmp_path / "abs_max.txt", {"xdut.xa.d": RISING_A, "xdut.vb": FLAT,
                                      "xdut.xb.g": np.minimum(RISING_B, 1.96) + 0.3,
                                      "xdut.xb.s": np.full(len(POWERS_DBM), 0.3)})
    # the gate of b now goes from 1.9 to 1.96 V between -10 and -8 dBm
    for rows, device in (((DEVICE_A, DEVICE_B), 2), ((DEVICE_B, DEVICE_A), 1)):
        figures = abs_max.figures(tmp_path, table(tmp_path / "devices.txt", rows), **STEP_OPTIONS)
        assert figures["abs_max_dbm"] == pytest.approx(-10 + 2 * 0.051 / 0.06, abs=0.01)
        assert figures["abs_max_vgs"] == 1
        assert figures["abs_max_device"] == device

    record(tmp_path / "abs_max.txt", {"xdut.xa.d": RISING_A, "xdut.vb": FLAT, "xdut.xb.g": FLAT + 0.3,
                                      "xdut.xb.s": np.full(len(POWERS_DBM), 0.3)})
    for rows, device in (((DEVICE_A, DEVICE_B), 1), ((DEVICE_B, DEVICE_A), 2)):
        figures = abs_max.figures(tmp_path, table(tmp_path / "devices.txt", rows), **STEP_OPTIONS)
        assert figures["abs_max_dbm"] == pytest.approx(-0.98, abs=0.01)
        assert figures["abs_max_device"] == device
        assert figures["abs_max_vgs"] == 0


def test_negative_voltage_counts_by_magnitude(tmp_path):
    record(tmp_path / "abs_max.txt", {"vdd": np.full(len(POWERS_DBM), 1.8), "xdut.n": 1.8 - RISING_A - 0.2})
    devices = table(tmp_path / "devices.txt", [("xp.XMp", "xdut.n", "vdd", "vdd"), ("xn.XMn", "xdut.n", "0", "0")])
    figures = abs_max.figures(tmp_path, devices, **STEP_OPTIONS)
    # |Vds| of p is RISING_A + 0.2, which gets there 51% of the way from -6 to -4 dBm, and n stays under 1.6 V
    assert figures["abs_max_device"] == 1
    assert figures["abs_max_vgs"] == 0
    assert figures["abs_max_dbm"] == pytest.approx(-4.98, abs=0.01)


def test_extracted_net_names(tmp_path):
    devices = good_run(tmp_path)
    for net in ("xdut.xa.d", "xdut.xb.g", "xdut.xb.s"):
        rename_column(tmp_path / "abs_max.txt", net, "xdut." + net[5:].replace(".", "_"))
    figures = abs_max.figures(tmp_path, devices, **STEP_OPTIONS)
    assert figures["abs_max_dbm"] == pytest.approx(-9.49, abs=0.01)


def test_never_over_the_limit_fails(tmp_path):
    devices = good_run(tmp_path, rows=(DEVICE_A,))
    with pytest.raises(MeasureError, match=r"no device passed 3 V up to -?0.00 dBm, the highest was xa.XMa vds at 2.0000 V"):
        abs_max.figures(tmp_path, devices, limit_v=3.0, **STEP_OPTIONS)


def test_over_at_the_first_step_fails(tmp_path):
    devices = good_run(tmp_path, rows=(DEVICE_A,))
    with pytest.raises(MeasureError, match="xa.XMa vds is already at 1.0000 V at the first step"):
        abs_max.figures(tmp_path, devices, limit_v=0.9, **STEP_OPTIONS)


def test_supply_level_within_the_resolution_is_not_over(tmp_path):
    record(tmp_path / "abs_max.txt", {"vdd": np.full(len(POWERS_DBM), 1.9504), "xdut.xa.d": RISING_A})
    devices = table(tmp_path / "devices.txt", [("xi.XMp", "0", "vdd", "vdd"), DEVICE_A[:2] + ("vdd", "0")])
    figures = abs_max.figures(tmp_path, devices, **STEP_OPTIONS)
    assert figures["abs_max_device"] == 2
    assert figures["peak_first_v"] == pytest.approx(1.9504, abs=1e-4)
    with pytest.raises(MeasureError, match="already at 1.9504 V"):
        abs_max.figures(tmp_path, devices, resolution_mv=0.2, **STEP_OPTIONS)


def test_missing_net_column_fails(tmp_path):
    devices = good_run(tmp_path)
    rename_column(tmp_path / "abs_max.txt", "xdut.xb.s", "xdut.xb.t")
    with pytest.raises(MeasureError, match="no column for net xdut.xb.s"):
        abs_max.figures(tmp_path, devices, **STEP_OPTIONS)


def test_garbled_table_fails(tmp_path):
    good_run(tmp_path)
    (tmp_path / "devices.txt").write_text(HEADER + "xa.XMa xdut.xa.d xdut.vb\n")
    with pytest.raises(MeasureError, match="3 fields"):
        abs_max.figures(tmp_path, tmp_path / "devices.txt", **STEP_OPTIONS)
    (tmp_path / "devices.txt").write_text(HEADER)
    with pytest.raises(MeasureError, match="no devices"):
        abs_max.figures(tmp_path, tmp_path / "devices.txt", **STEP_OPTIONS)


def test_falling_power_fails(tmp_path):
    devices = good_run(tmp_path)
    path = tmp_path / "abs_max.txt"
    lines = path.read_text().splitlines()
    names = lines[0].split()
    rows = [line.split() for line in lines[1:]]
    # the fourth step 4 dB down, under the third
    for row in rows:
        if 60 * NS <= float(row[0]) < 75 * NS:
            row[names.index("vrf")] = f"{float(row[names.index('vrf')]) * 10 ** -0.2:.9e}"
    path.write_text("\n".join([lines[0], *(" ".join(row) for row in rows)]) + "\n")
    with pytest.raises(MeasureError, match="does not rise at step 4"):
        abs_max.figures(tmp_path, devices, **STEP_OPTIONS)


def run(folder, *options):
    return subprocess.run([sys.executable, "-m", "measure.abs_max", "--dir", str(folder), *options],
                          cwd=ROOT, capture_output=True, text=True)


def test_command_line(tmp_path):
    devices = good_run(tmp_path)
    result = run(tmp_path, "--table", str(devices), "--steps", str(len(POWERS_DBM)))
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines()[0].startswith("abs_max_dbm = -9.49")

    garble_row(tmp_path / "abs_max.txt", 300)
    result = run(tmp_path, "--table", str(devices))
    assert result.returncode != 0 and result.stdout == ""
    assert "abs_max.txt:300: not a number" in result.stderr

    (tmp_path / "abs_max.txt").unlink()
    result = run(tmp_path, "--table", str(devices))
    assert result.returncode != 0 and "file not found" in result.stderr

    result = run(tmp_path, "--table", str(tmp_path / "absent.txt"))
    assert result.returncode != 0 and "device table not found" in result.stderr
