import numpy as np
import pytest

from measure import iip2
from measure.bench import load
from measure.waveform import MeasureError
from synthetic import IF_HZ, LO_HZ, NS, RF_HZ, garble_row, mixer_record, rename_column, tone, uneven_time, write

RF2_HZ = 2.41e9
IF2_HZ = 110e6
IM2_HZ = 10e6
STOP = 180 * NS
GAIN = 4.8


def amplitude(dbm, ohm=100.0):
    return np.sqrt(2 * ohm * 1e-3 * 10 ** (dbm / 10))


def two_tone_record(path, tone_dbm=-25.0, iip2_dbm=45.0, gains=(GAIN, GAIN), lo_rf_db=50.0, lo_if_db=45.0,
                    early=0.0, early_phase=0.0, check_only=0.0, seed=1, output="vif"):
    """Two equal tones at the pins whose IF product at 10 MHz puts the intercept of a tone of gain
    GAIN at iip2_dbm, with LO leakage lo_rf_db and lo_if_db below 0 dBm. A 10 MHz burst of
    `early` volts decays with 10 ns from the start, and a large one stops at 60 ns. A 10 MHz tone
    of `check_only` volts runs from 70 to 80 ns, inside the check window alone."""
    time = uneven_time(STOP, mean_step=3e-12, seed=seed)
    pin = amplitude(tone_dbm)
    product = GAIN * pin * 10 ** (-(iip2_dbm - tone_dbm) / 20)
    vrf = tone(time, pin, RF_HZ, 0.2) + tone(time, pin, RF2_HZ, -0.4) + tone(time, amplitude(-lo_rf_db), LO_HZ, 0.7)
    vif = (
        tone(time, gains[0] * pin, IF_HZ, 0.5) + tone(time, gains[1] * pin, IF2_HZ, -0.9)
        + tone(time, product, IM2_HZ, 1.3) + tone(time, amplitude(-lo_if_db, 1000.0), LO_HZ, -2.0)
        + tone(time, 0.005, RF_HZ) + 0.01
        + early * np.exp(-time / (10 * NS)) * np.cos(2 * np.pi * IM2_HZ * time + early_phase)
    )
    vif = np.where(time < 60 * NS, vif + tone(time, 0.2, IM2_HZ), vif)
    vif = np.where((time >= 70 * NS) & (time < 80 * NS), vif + tone(time, check_only, IM2_HZ, np.pi / 2), vif)
    write(path, time, vrf=vrf, **{output: vif})


def single_record(path, gain=GAIN, output="vif"):
    time = uneven_time(40 * NS, seed=3)
    mixer_record(path, time, gain)
    if output != "vif":
        rename_column(path, "vif", output)


def records(folder, **options):
    single_record(folder / "iip2_single.txt")
    two_tone_record(folder / "iip2_two.txt", **options)


def printed(capsys):
    return {name: float(value) for name, value in
            (line.split(" = ") for line in capsys.readouterr().out.splitlines())}


def assert_failed(code, capsys, *words):
    captured = capsys.readouterr()
    assert code != 0
    assert captured.out == ""
    for word in words:
        assert word in captured.err


# INTERCEPT

def test_known_intercept_and_isolation(tmp_path):
    records(tmp_path)
    figures = iip2.figures(tmp_path)
    assert figures["iip2_dbm"] == pytest.approx(45.0, abs=0.02)
    assert figures["tone_dbm"] == pytest.approx(-25.0, abs=0.01)
    # the IF tone is referred to 1 kohm, 10 dB under the pins' 100 ohm
    assert figures["im2_dbm"] == pytest.approx(-25.0 + 20 * np.log10(GAIN) - 10.0 - 70.0, abs=0.02)
    assert figures["im2_change_pct"] == pytest.approx(0.0, abs=0.2)
    assert figures["lo_rf_db"] == pytest.approx(50.0, abs=0.02)
    assert figures["lo_if_db"] == pytest.approx(45.0, abs=0.02)
    assert figures["gain_two_tone_db"] == pytest.approx(20 * np.log10(GAIN), abs=0.02)
    assert figures["gain_db"] == pytest.approx(20 * np.log10(GAIN), abs=0.03)


def test_doubled_product_lowers_intercept_by_6_db(tmp_path):
    records(tmp_path, iip2_dbm=45.0 - 20 * np.log10(2))
    assert iip2.figures(tmp_path)["iip2_dbm"] == pytest.approx(38.98, abs=0.02)


@pytest.mark.parametrize("gains", [(GAIN, GAIN / 2), (GAIN / 2, GAIN)])
def test_weaker_tone_sets_the_intercept(tmp_path, gains):
    records(tmp_path, gains=gains, iip2_dbm=45.0)
    assert iip2.figures(tmp_path)["iip2_dbm"] == pytest.approx(38.98, abs=0.02)


def test_other_output_column(tmp_path):
    single_record(tmp_path / "iq_iip2_single.txt", output="vif_i")
    two_tone_record(tmp_path / "iq_iip2_two.txt", iip2_dbm=52.0, output="vif_i")
    figures = iip2.figures(tmp_path, records="iq_iip2", output="vif_i")
    assert figures["iip2_dbm"] == pytest.approx(52.0, abs=0.02)


def test_lost_product_gives_only_a_bound(tmp_path, capsys):
    records(tmp_path, iip2_dbm=120.0)
    assert iip2.main(["--dir", str(tmp_path)]) == 0
    figures = printed(capsys)
    assert "iip2_dbm" not in figures
    # the bound puts the product at -140 dBm into 1 kohm
    assert figures["iip2_at_least_dbm"] == pytest.approx(-25.0 + (-25.0 + 20 * np.log10(GAIN) - 10.0) + 140.0, abs=0.02)


@pytest.mark.parametrize("early_phase", [0.0, 1.5])
def test_unsettled_product_fails(tmp_path, early_phase):
    # 0.3 V at t = 0 is still 0.27 mV at 70 ns and 0.1 mV at 80 ns, against a 0.68 uV product.
    # At phase 0 both windows read about 12 uV at 10 MHz, so only their phases tell them apart.
    records(tmp_path, iip2_dbm=80.0, early=0.3, early_phase=early_phase)
    with pytest.raises(MeasureError, match="has not settled"):
        iip2.figures(tmp_path)
    assert iip2.figures(tmp_path, check_ns=80.0)["iip2_dbm"] < 60.0


def test_small_residue_passes_the_check(tmp_path):
    # 10 uV at t = 0 is under 10 pV by 70 ns
    records(tmp_path, iip2_dbm=80.0, early=1e-5)
    figures = iip2.figures(tmp_path)
    assert figures["im2_change_pct"] < 1.0
    assert figures["iip2_dbm"] == pytest.approx(80.0, abs=0.2)


@pytest.mark.parametrize("check_only, settled", [(1e-7, True), (4e-7, False)])
def test_jitter_floor(tmp_path, check_only, settled):
    # A -131.4 dBm product, and a tone in the check window alone that moves its phasor by about
    # -155 dBm (7% of the product, under the jitter floor) or -145 dBm.
    records(tmp_path, iip2_dbm=85.0, check_only=check_only)
    if settled:
        figures = iip2.figures(tmp_path)
        assert figures["im2_dbm"] == pytest.approx(-131.4, abs=0.3)
        assert 5.0 < figures["im2_change_pct"] < 10.0
        assert figures["iip2_dbm"] == pytest.approx(85.0, abs=0.3)
    else:
        with pytest.raises(MeasureError, match="has not settled"):
            iip2.figures(tmp_path)


@pytest.mark.parametrize("window", [(80.0, 175.0), (75.0, 180.0)])
def test_window_not_whole_periods(tmp_path, window):
    records(tmp_path)
    with pytest.raises(MeasureError, match="not a whole number of periods of 10 MHz"):
        iip2.figures(tmp_path, window_ns=window, check_ns=window[0])


def test_window_not_covered(tmp_path):
    records(tmp_path)
    with pytest.raises(MeasureError, match="not covered"):
        iip2.figures(tmp_path, window_ns=(90.0, 190.0))


# LO ALONE

def test_rf_off_residue(tmp_path, capsys):
    time = uneven_time(STOP, mean_step=3e-12)
    vrf = tone(time, amplitude(-60.0), LO_HZ)
    vif = tone(time, amplitude(-150.0, 1000.0), IM2_HZ, 0.4) + tone(time, amplitude(-70.0, 1000.0), LO_HZ)
    write(tmp_path / "iip2_two.txt", time, vrf=vrf, vif=vif)
    assert iip2.main(["--dir", str(tmp_path), "--rf-off"]) == 0
    figures = printed(capsys)
    assert figures["im2_rf_off_dbm"] == pytest.approx(-150.0, abs=0.05)
    assert figures["lo_rf_db"] == pytest.approx(60.0, abs=0.02)
    assert figures["lo_if_db"] == pytest.approx(70.0, abs=0.02)


def test_rf_off_with_rf_on_fails(tmp_path, capsys):
    records(tmp_path)
    assert_failed(iip2.main(["--dir", str(tmp_path), "--rf-off"]), capsys, "the RF is not off")


# FAULTY RECORDS

def test_whole_run(tmp_path, capsys):
    records(tmp_path)
    assert iip2.main(["--dir", str(tmp_path)]) == 0
    figures = printed(capsys)
    assert figures["iip2_dbm"] == pytest.approx(45.0, abs=0.02)


def test_missing_single_tone_file(tmp_path, capsys):
    two_tone_record(tmp_path / "iip2_two.txt")
    assert_failed(iip2.main(["--dir", str(tmp_path)]), capsys, "iip2_single.txt", "file not found")


def test_missing_column(tmp_path, capsys):
    records(tmp_path)
    rename_column(tmp_path / "iip2_two.txt", "vrf", "vin")
    assert_failed(iip2.main(["--dir", str(tmp_path)]), capsys, "missing column vrf")


def test_garbled_line(tmp_path, capsys):
    records(tmp_path)
    garble_row(tmp_path / "iip2_two.txt", 20001)
    assert_failed(iip2.main(["--dir", str(tmp_path)]), capsys, "iip2_two.txt:20001")


def test_missing_if_tone(tmp_path):
    records(tmp_path, gains=(GAIN, 0.0))
    with pytest.raises(MeasureError, match="no IF tone 2 at 110 MHz"):
        iip2.figures(tmp_path)
