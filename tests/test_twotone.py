import numpy as np
import pytest

from measure import twotone
from measure.bench import load
from measure.waveform import MeasureError
from synthetic import IF_HZ, LO_HZ, NS, RF_HZ, tone, uneven_time, write

RF2_HZ = 2.41e9
IF2_HZ = 110e6
IM3_LOW_HZ = 90e6
IM3_HIGH_HZ = 120e6
STOP = 130 * NS
GAIN = 4.8


def pin_amplitude(dbm):
    return np.sqrt(2 * 100 * 1e-3 * 10 ** (dbm / 10))


def cubic_compression_db(tone_dbm, iip3_dbm):
    """Fall of each IF fundamental below a1 A, from the -9/4 a3 A^3 term of two equal tones."""
    return 20 * np.log10(1 - 3 * 10 ** ((tone_dbm - iip3_dbm) / 10))


def settling(time, vif):
    """A large false IM3 burst before 25 ns, which the default window must leave out."""
    return np.where(time < 25 * NS, vif + tone(time, 0.2, IM3_LOW_HZ), vif)


def cubic_record(path, tone_dbm, iip3_dbm, seed=1):
    # y = a1 x - a3 x^3 on the IF image of two equal tones meets its IM3 at A^2 = 4 a1 / (3 a3)
    time = uneven_time(STOP, mean_step=3e-12, seed=seed)
    amplitude = pin_amplitude(tone_dbm)
    a3 = 4 * GAIN / (3 * pin_amplitude(iip3_dbm) ** 2)
    image = tone(time, amplitude, IF_HZ, 0.3) + tone(time, amplitude, IF2_HZ, 1.1)
    vrf = tone(time, amplitude, RF_HZ, 0.3) + tone(time, amplitude, RF2_HZ, 1.1)
    vif = GAIN * image - a3 * image**3 + tone(time, 0.02, LO_HZ) + 0.01
    write(path, time, vrf=vrf, vif=settling(time, vif))


def tone_record(path, rf, fundamental, im3, seed=1):
    time = uneven_time(STOP, mean_step=3e-12, seed=seed)
    vrf = tone(time, rf[0], RF_HZ, 0.2) + tone(time, rf[1], RF2_HZ, -0.4)
    vif = (
        tone(time, fundamental[0], IF_HZ, 0.5) + tone(time, fundamental[1], IF2_HZ, -0.9)
        + tone(time, im3[0], IM3_LOW_HZ, 1.3) + tone(time, im3[1], IM3_HIGH_HZ, 2.1)
        + tone(time, 0.02, LO_HZ) + tone(time, 0.005, RF_HZ) + 0.01
    )
    write(path, time, vrf=vrf, vif=settling(time, vif))


def measure(path):
    return twotone.intercept(load(path.parent, path.name, ["vrf", "vif"]), 30 * NS, STOP)


def run(folder, *options):
    return twotone.main(["--dir", str(folder), "--levels", "low", "high", *options])


def assert_failed(code, capsys, *words):
    captured = capsys.readouterr()
    assert code != 0
    assert captured.out == ""
    for word in words:
        assert word in captured.err


# INTERCEPT

def test_cubic_gives_its_intercept(tmp_path):
    cubic_record(tmp_path / "twotone_low.txt", -25.0, 5.0)
    figures = measure(tmp_path / "twotone_low.txt")
    assert set(figures) == {"tone_dbm", "im3_dbc", "iip3_dbm", "gain_db"}
    assert figures["tone_dbm"] == pytest.approx(-25.0, abs=0.01)
    assert figures["im3_dbc"] == pytest.approx(60.0, abs=0.1)
    assert figures["iip3_dbm"] == pytest.approx(5.0, abs=0.05)
    assert figures["gain_db"] == pytest.approx(20 * np.log10(GAIN), abs=0.05)


def test_known_tone_levels(tmp_path):
    amplitude = pin_amplitude(-20.0)
    tone_record(tmp_path / "twotone_low.txt", (amplitude, amplitude), (0.2, 0.2), (0.002, 0.002))
    figures = measure(tmp_path / "twotone_low.txt")
    assert figures["tone_dbm"] == pytest.approx(-20.0, abs=0.01)
    assert figures["im3_dbc"] == pytest.approx(40.0, abs=0.02)
    assert figures["iip3_dbm"] == pytest.approx(0.0, abs=0.02)
    assert figures["gain_db"] == pytest.approx(20 * np.log10(0.2 / amplitude), abs=0.02)


def test_doubled_im3_lowers_intercept_by_3_db(tmp_path):
    amplitude = pin_amplitude(-20.0)
    tone_record(tmp_path / "twotone_low.txt", (amplitude, amplitude), (0.2, 0.2), (0.002, 0.002))
    tone_record(tmp_path / "twotone_high.txt", (amplitude, amplitude), (0.2, 0.2), (0.004, 0.004))
    step = measure(tmp_path / "twotone_low.txt")["iip3_dbm"] - measure(tmp_path / "twotone_high.txt")["iip3_dbm"]
    assert step == pytest.approx(20 * np.log10(2) / 2, abs=0.02)


@pytest.mark.parametrize("order", [1, -1])
def test_means_of_unequal_tones(tmp_path, order):
    amplitudes = (pin_amplitude(-20.0), pin_amplitude(-21.0))[::order]
    fundamentals = (0.2, 0.1)[::order]
    products = (0.004, 0.001)[::order]
    tone_record(tmp_path / "twotone_low.txt", amplitudes, fundamentals, products)
    figures = measure(tmp_path / "twotone_low.txt")
    im3_dbc = (20 * np.log10(0.2 / 0.004) + 20 * np.log10(0.1 / 0.001)) / 2
    assert figures["tone_dbm"] == pytest.approx(-20.5, abs=0.01)
    assert figures["im3_dbc"] == pytest.approx(im3_dbc, abs=0.02)
    assert figures["iip3_dbm"] == pytest.approx(-20.5 + im3_dbc / 2, abs=0.02)


# FAULTY RECORDS

def test_missing_second_tone(tmp_path):
    amplitude = pin_amplitude(-20.0)
    tone_record(tmp_path / "twotone_low.txt", (amplitude, 0.0), (0.2, 0.0), (0.0, 0.0))
    with pytest.raises(MeasureError, match="no RF tone 2 at 2410 MHz"):
        measure(tmp_path / "twotone_low.txt")


def test_missing_im3(tmp_path):
    amplitude = pin_amplitude(-20.0)
    tone_record(tmp_path / "twotone_low.txt", (amplitude, amplitude), (0.2, 0.2), (0.002, 0.0))
    with pytest.raises(MeasureError, match="no IF IM3 2f2-f1 at 120 MHz"):
        measure(tmp_path / "twotone_low.txt")


def test_unbalanced_tones(tmp_path):
    amplitude = pin_amplitude(-20.0)
    tone_record(tmp_path / "twotone_low.txt", (amplitude, amplitude / 2), (0.2, 0.1), (0.002, 0.001))
    with pytest.raises(MeasureError, match="differ by 6.0 dB"):
        measure(tmp_path / "twotone_low.txt")


def test_window_not_covered(tmp_path):
    cubic_record(tmp_path / "twotone_low.txt", -25.0, 5.0)
    wave = load(tmp_path, "twotone_low.txt", ["vrf", "vif"])
    with pytest.raises(MeasureError, match="not covered"):
        twotone.intercept(wave, 40 * NS, 140 * NS)


@pytest.mark.parametrize("start_ns", [35.0, 129.0])
def test_window_not_whole_periods(tmp_path, start_ns):
    cubic_record(tmp_path / "twotone_low.txt", -25.0, 5.0)
    wave = load(tmp_path, "twotone_low.txt", ["vrf", "vif"])
    with pytest.raises(MeasureError, match="not a whole number of periods of 10 MHz"):
        twotone.intercept(wave, start_ns * NS, STOP)


# COMMAND LINE

def test_two_levels_of_a_cubic(tmp_path, capsys):
    cubic_record(tmp_path / "twotone_low.txt", -25.0, 5.0, seed=1)
    cubic_record(tmp_path / "twotone_high.txt", -19.0, 5.0, seed=2)
    assert run(tmp_path) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    low, high = cubic_compression_db(-25.0, 5.0), cubic_compression_db(-19.0, 5.0)
    assert float(printed["tone_low_dbm"]) == pytest.approx(-25.0, abs=0.01)
    assert float(printed["tone_high_dbm"]) == pytest.approx(-19.0, abs=0.01)
    assert float(printed["iip3_low_dbm"]) == pytest.approx(5.0 + low / 2, abs=0.02)
    assert float(printed["iip3_high_dbm"]) == pytest.approx(5.0 + high / 2, abs=0.02)
    assert float(printed["im3_slope"]) == pytest.approx(3.0, abs=0.01)
    assert float(printed["fund_slope"]) == pytest.approx(1.0 + (high - low) / 6, abs=0.01)


def test_window_option_reaches_the_settling(tmp_path, capsys):
    cubic_record(tmp_path / "twotone_low.txt", -25.0, 5.0, seed=1)
    cubic_record(tmp_path / "twotone_high.txt", -19.0, 5.0, seed=2)
    assert_failed(run(tmp_path, "--window-ns", "20", "120"), capsys, "IF IM3 grows")


def test_slope_one_product_fails(tmp_path, capsys):
    for level, dbm in (("low", -25.0), ("high", -19.0)):
        amplitude = pin_amplitude(dbm)
        fundamental = GAIN * amplitude
        tone_record(tmp_path / f"twotone_{level}.txt", (amplitude, amplitude),
                    (fundamental, fundamental), (1e-3 * fundamental, 1e-3 * fundamental))
    assert_failed(run(tmp_path), capsys, "IF IM3 grows 1.00 dB per dB", "not valid")


def test_levels_too_close_fail(tmp_path, capsys):
    cubic_record(tmp_path / "twotone_low.txt", -25.0, 5.0, seed=1)
    cubic_record(tmp_path / "twotone_high.txt", -24.5, 5.0, seed=2)
    assert_failed(run(tmp_path), capsys, "differ by 0.50 dB")


def test_missing_file(tmp_path, capsys):
    cubic_record(tmp_path / "twotone_low.txt", -25.0, 5.0)
    assert_failed(run(tmp_path), capsys, "twotone_high.txt", "file not found")


@pytest.mark.parametrize("row", ["1.1e-07 0.01 oops", "1.1e-07 0.01"])
def test_garbled_file(tmp_path, capsys, row):
    cubic_record(tmp_path / "twotone_low.txt", -25.0, 5.0, seed=1)
    cubic_record(tmp_path / "twotone_high.txt", -19.0, 5.0, seed=2)
    path = tmp_path / "twotone_high.txt"
    lines = path.read_text().splitlines()
    lines[20000] = row
    path.write_text("\n".join(lines) + "\n")
    assert_failed(run(tmp_path), capsys, "twotone_high.txt:20001")
