import numpy as np
import pytest

from measure import mixed
from measure.waveform import MeasureError
from synthetic import NS, IF_HZ, LO_HZ, RF_HZ, garble_row, tone, uneven_time, write

# RF off to 40 ns, then 2 dB steps of 15 ns from -36 dBm
POWERS_DBM = np.arange(-36.0, 1.0, 2.0)
STOP = (40 + 15 * len(POWERS_DBM)) * NS


def amplitude(dbm):
    return np.sqrt(2 * 100 * 1e-3 * 10 ** (dbm / 10))


def gain_law(gain, p1db_dbm, rf_amplitude):
    """Linear gain that falls as 1 / sqrt(1 + (A / Ac)^2), 1 dB down at p1db_dbm."""
    return gain / np.sqrt(1 + rf_amplitude**2 * (10**0.1 - 1) / amplitude(p1db_dbm) ** 2)


def gain_db(gain, p1db_dbm, dbm):
    return 20 * np.log10(gain_law(gain, p1db_dbm, amplitude(dbm)))


def sweep(path, gains, p1dbs, idd_ma, powers_dbm=POWERS_DBM):
    """A record of one setting with an output column for each gain, supply current idd_ma while
    the RF is off and 1 mA more once it is on."""
    time = uneven_time(STOP, mean_step=4e-12)
    step = np.clip(((time - 40 * NS) // (15 * NS)).astype(int), 0, len(powers_dbm) - 1)
    rf = np.where(time < 40 * NS, 0.0, amplitude(powers_dbm[step]))
    outputs = {}
    for number, (gain, p1db) in enumerate(zip(gains, p1dbs)):
        name = "vif" if len(gains) == 1 else ("vif_i", "vif_q")[number]
        outputs[name] = tone(time, gain_law(gain, p1db, rf) * rf, IF_HZ, 0.9 + number * np.pi / 2) + tone(time, 0.01, LO_HZ)
    write(path, time, vrf=tone(time, rf, RF_HZ, 0.2), **outputs,
          vdd=1.8 + tone(time, 0.01, IF_HZ),
          idd=np.where(time < 40 * NS, idd_ma, idd_ma + 1.0) * 1e-3 + tone(time, 1e-3, IF_HZ, 1.57))


def test_known_figures(tmp_path):
    sweep(tmp_path / "mixed_hg.txt", [3.0], [-14.0], 10.0)
    sweep(tmp_path / "mixed_lg.txt", [2.0], [-10.0], 9.0)
    figures = mixed.figures(tmp_path)
    assert figures["gain_hg_db"] == pytest.approx(gain_db(3.0, -14.0, -30.0), abs=0.01)
    assert figures["gain_lg_db"] == pytest.approx(gain_db(2.0, -10.0, -30.0), abs=0.01)
    assert figures["p1db_hg_dbm"] == pytest.approx(-14.0, abs=0.3)
    assert figures["p1db_lg_dbm"] == pytest.approx(-10.0, abs=0.3)
    assert figures["power_hg_mw"] == pytest.approx(18.0, abs=0.01)
    assert figures["power_lg_mw"] == pytest.approx(16.2, abs=0.01)


@pytest.mark.parametrize("gains, p1dbs", [((3.0, 2.5), (-12.0, -16.0)), ((2.5, 3.0), (-16.0, -12.0))])
def test_lower_path_either_order(tmp_path, gains, p1dbs):
    for setting in mixed.SETTINGS:
        sweep(tmp_path / f"iq_mixed_{setting}.txt", gains, p1dbs, 10.0)
    figures = mixed.figures(tmp_path, outputs=("vif_i", "vif_q"), prefix="iq_mixed")
    assert figures["gain_vif_i_hg_db"] == pytest.approx(gain_db(gains[0], p1dbs[0], -30.0), abs=0.01)
    assert figures["gain_vif_q_lg_db"] == pytest.approx(gain_db(gains[1], p1dbs[1], -30.0), abs=0.01)
    assert figures["gain_hg_db"] == pytest.approx(gain_db(2.5, -16.0, -30.0), abs=0.01)
    assert figures["p1db_lg_dbm"] == pytest.approx(-16.0, abs=0.3)
    assert figures["p1db_vif_i_lg_dbm"] == pytest.approx(p1dbs[0], abs=0.3)


def test_sweep_that_misses_the_gain_level_fails(tmp_path):
    sweep(tmp_path / "mixed_hg.txt", [3.0], [-14.0], 10.0, powers_dbm=POWERS_DBM + 10.0)
    sweep(tmp_path / "mixed_lg.txt", [2.0], [-10.0], 9.0)
    with pytest.raises(MeasureError, match="no step near -30 dBm"):
        mixed.figures(tmp_path)


@pytest.mark.parametrize("fault, words", [
    ("file", ["mixed_lg.txt", "file not found"]),
    ("row", ["mixed_hg.txt:901", "not a number"]),
])
def test_bad_record_fails(tmp_path, capsys, fault, words):
    sweep(tmp_path / "mixed_hg.txt", [3.0], [-14.0], 10.0)
    sweep(tmp_path / "mixed_lg.txt", [2.0], [-10.0], 9.0)
    if fault == "file":
        (tmp_path / "mixed_lg.txt").unlink()
    else:
        garble_row(tmp_path / "mixed_hg.txt", 901)
    assert mixed.main(["--dir", str(tmp_path)]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert all(word in captured.err for word in words)
