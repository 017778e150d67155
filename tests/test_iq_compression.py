import math

import numpy as np
import pytest

from measure import iq_compression
from measure.waveform import MeasureError
from synthetic import NS, IF_HZ, LO_HZ, RF_HZ, garble_row, rename_column, tone, uneven_time, write

POWERS_DBM = np.arange(-36.0, -5.0, 2.0)
STOP = (15 + 15 * len(POWERS_DBM)) * NS
GAIN_I = 3.0
GAIN_Q = 2.6


def amplitude(dbm):
    return np.sqrt(2 * 100 * 1e-3 * 10 ** (dbm / 10))


def compressed(gain, p1db_dbm, rf_amplitude):
    """Gain law a / sqrt(1 + (A / Ac)^2), 1 dB down at the given input power."""
    corner = amplitude(p1db_dbm) / math.sqrt(10**0.1 - 1)
    return gain / np.sqrt(1 + (rf_amplitude / corner) ** 2)


def small_signal_db(gain, p1db_dbm):
    """Mean gain of the first two steps, already a few hundredths of a dB compressed."""
    return np.mean(20 * np.log10(compressed(gain, p1db_dbm, amplitude(POWERS_DBM[:2]))))


def one_db_dbm(gain, p1db_dbm):
    """Input power 1 dB below the small-signal gain the sweep measures."""
    drop = 10 ** ((small_signal_db(gain, p1db_dbm) - 1) / 20) / gain
    corner = amplitude(p1db_dbm) / math.sqrt(10**0.1 - 1)
    return 10 * math.log10((corner * math.sqrt(drop**-2 - 1)) ** 2 / 200 / 1e-3)


def pulse(time, at_ns, value, quiet):
    return np.where(np.abs(time - at_ns * NS) < 1 * NS, value, quiet)


def sweep(path, p1db_i, p1db_q, quad_dip=0.35, buffer_dip=0.35):
    time = uneven_time(STOP, mean_step=4e-12)
    step = np.clip(((time - 15 * NS) // (15 * NS)).astype(int), 0, len(POWERS_DBM) - 1)
    rf = amplitude(POWERS_DBM[step])
    quiet = np.full_like(time, 0.5)
    high = np.full_like(time, 0.6)

    # the step at -20 dBm ends at 150 ns and the one at -18 dBm at 165 ns
    columns = {
        "vds_pair_p": quiet,
        "vds_pair_n": pulse(time, 150, 1.2, quiet),
        "vds_cas_p": pulse(time, 200, 1.9, quiet),
        "vds_cas_n": quiet,
        "vsink_i_p": pulse(time, 32.5, 0.05, high),
        "vsink_i_n": high,
        "vsink_q_p": pulse(time, 160, 0.1, high),
        "vsink_q_n": pulse(time, 145, quad_dip, high),
        "vbuf_i_p": pulse(time, 55, buffer_dip, high),
        "vbuf_i_n": high,
        "vbuf_q_p": high,
        "vbuf_q_n": pulse(time, 175, 0.1, high),
    }
    write(path, time,
          vrf=tone(time, rf, RF_HZ, 0.2),
          vif_i=tone(time, compressed(GAIN_I, p1db_i, rf) * rf, IF_HZ, 0.9) + tone(time, 0.01, LO_HZ),
          vif_q=tone(time, compressed(GAIN_Q, p1db_q, rf) * rf, IF_HZ, 0.9 + np.pi / 2) + tone(time, 0.01, LO_HZ),
          **columns)


@pytest.mark.parametrize("p1db_i, p1db_q", [(-19.0, -23.0), (-23.0, -19.0)])
def test_both_paths_either_order(tmp_path, p1db_i, p1db_q):
    sweep(tmp_path / "iq_compression.txt", p1db_i, p1db_q)
    figures = iq_compression.figures(tmp_path)
    assert figures["p1db_i_dbm"] == pytest.approx(one_db_dbm(GAIN_I, p1db_i), abs=0.15)
    assert figures["p1db_q_dbm"] == pytest.approx(one_db_dbm(GAIN_Q, p1db_q), abs=0.15)
    assert figures["p1db_hl_dbm"] == pytest.approx(min(figures["p1db_i_dbm"], figures["p1db_q_dbm"]))
    assert figures["p1db_hl_dbm"] == pytest.approx(-23.0, abs=0.3)
    assert figures["gain_small_i_db"] == pytest.approx(small_signal_db(GAIN_I, p1db_i), abs=0.01)
    assert figures["gain_small_q_db"] == pytest.approx(small_signal_db(GAIN_Q, p1db_q), abs=0.01)

    # the drain peak at 150 ns lies past the earlier path's span, the one at 200 ns past the later one's
    assert figures["vds_peak_v"] == pytest.approx(1.2)
    assert figures["steps_past"] == 7


@pytest.mark.parametrize("quad_dip, buffer_dip", [(0.25, 0.3), (0.3, 0.25)])
def test_sink_margins_either_order(tmp_path, quad_dip, buffer_dip):
    sweep(tmp_path / "iq_compression.txt", -19.0, -23.0, quad_dip, buffer_dip)
    figures = iq_compression.figures(tmp_path)
    assert figures["quad_sink_margin_v"] == pytest.approx(quad_dip)
    assert figures["buffer_sink_margin_v"] == pytest.approx(buffer_dip)
    assert figures["sink_margin_v"] == pytest.approx(0.25)


def test_margin_level(tmp_path):
    sweep(tmp_path / "iq_compression.txt", -19.0, -23.0, 0.25, 0.3)
    assert iq_compression.figures(tmp_path, margin_dbm=-20.4)["quad_sink_margin_v"] == pytest.approx(0.25)
    assert iq_compression.figures(tmp_path, margin_dbm=-20.6)["quad_sink_margin_v"] == pytest.approx(0.6)
    with pytest.raises(MeasureError, match="no step at or below -40 dBm"):
        iq_compression.figures(tmp_path, margin_dbm=-40.0)


def test_later_path_one_step_past(tmp_path):
    sweep(tmp_path / "iq_compression.txt", -7.5, -23.0)
    with pytest.raises(MeasureError, match="vif_i: only 1 step"):
        iq_compression.figures(tmp_path)


@pytest.mark.parametrize("fault, words", [
    ("file", ["iq_compression.txt", "file not found"]),
    ("column", ["missing column vbuf_q_n"]),
    ("row", ["iq_compression.txt:801", "not a number"]),
])
def test_bad_record_fails(tmp_path, capsys, fault, words):
    path = tmp_path / "iq_compression.txt"
    sweep(path, -19.0, -23.0)
    if fault == "file":
        path.unlink()
    elif fault == "column":
        rename_column(path, "vbuf_q_n", "vbuf_x")
    else:
        garble_row(path, 801)
    assert iq_compression.main(["--dir", str(tmp_path)]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert all(word in captured.err for word in words)
