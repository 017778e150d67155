import numpy as np
import pytest

from measure import mode
from measure.waveform import MeasureError
from synthetic import NS, iq_record, mixer_record, rename_column, settling_gain, uneven_time

GAIN_LP = 2.0
GAIN_HL = 2.8
EDGE = 50 * NS


def records(folder, settle_up_ns, settle_down_ns, stop_ns=150):
    time = uneven_time(stop_ns * NS, mean_step=4e-12)
    mixer_record(folder / "mode_up.txt", time, settling_gain(time, GAIN_LP, GAIN_HL, settle_up_ns))
    mixer_record(folder / "mode_down.txt", time, settling_gain(time, GAIN_HL, GAIN_LP, settle_down_ns))


@pytest.mark.parametrize("up, down", [(50, 20), (20, 50)])
def test_slower_edge_either_order(tmp_path, up, down):
    records(tmp_path, up, down)
    figures = mode.figures(tmp_path)
    assert figures["settle_up_ns"] == pytest.approx(up)
    assert figures["settle_down_ns"] == pytest.approx(down)
    assert figures["settle_ns"] == pytest.approx(50)


@pytest.mark.parametrize("stop_ns", [90, 400])
def test_never_settled_fails_whatever_the_length(tmp_path, stop_ns):
    time = uneven_time(stop_ns * NS, mean_step=4e-12)
    # the up edge stays 1.6 dB above its final gain to the end of the record
    mixer_record(tmp_path / "mode_up.txt", time, np.where(time < EDGE, GAIN_LP, GAIN_HL * 1.2))
    mixer_record(tmp_path / "mode_down.txt", time, settling_gain(time, GAIN_HL, GAIN_LP, 20))
    with pytest.raises(MeasureError, match="up edge never settled"):
        mode.figures(tmp_path)


def test_never_settled_exits_nonzero(tmp_path, capsys):
    records(tmp_path, 50, 20, stop_ns=90)
    assert mode.main(["--dir", str(tmp_path)]) == 1
    assert "never settled" in capsys.readouterr().err


# TWO OUTPUTS

def iq_records(folder, settle_i_ns, settle_q_ns, stop_ns=150):
    """I and Q records whose up edges settle at their own times, down edges at 20 ns."""
    time = uneven_time(stop_ns * NS, mean_step=4e-12)
    iq_record(folder / "iq_mode_up.txt", time, settling_gain(time, GAIN_LP, GAIN_HL, settle_i_ns),
              settling_gain(time, GAIN_LP, GAIN_HL, settle_q_ns))
    down = settling_gain(time, GAIN_HL, GAIN_LP, 20)
    iq_record(folder / "iq_mode_down.txt", time, down, down)


def iq_figures(folder):
    return mode.figures(folder, outputs=("vif_i", "vif_q"), prefix="iq_mode")


@pytest.mark.parametrize("settle_i, settle_q", [(50, 20), (20, 50)])
def test_slower_path_either_order(tmp_path, settle_i, settle_q):
    iq_records(tmp_path, settle_i, settle_q)
    figures = iq_figures(tmp_path)
    assert figures["settle_vif_i_ns"] == pytest.approx(settle_i)
    assert figures["settle_vif_q_ns"] == pytest.approx(settle_q)
    assert figures["settle_up_ns"] == pytest.approx(50)
    assert figures["settle_down_ns"] == pytest.approx(20)
    assert figures["settle_ns"] == pytest.approx(50)


def test_unsettled_path_is_named(tmp_path):
    time = uneven_time(90 * NS, mean_step=4e-12)
    settled = settling_gain(time, GAIN_LP, GAIN_HL, 20)
    iq_record(tmp_path / "iq_mode_up.txt", time, settled, np.where(time < EDGE, GAIN_LP, GAIN_HL * 1.2))
    down = settling_gain(time, GAIN_HL, GAIN_LP, 20)
    iq_record(tmp_path / "iq_mode_down.txt", time, down, down)
    with pytest.raises(MeasureError, match="vif_q up edge never settled"):
        iq_figures(tmp_path)


def test_missing_output_column_fails(tmp_path, capsys):
    iq_records(tmp_path, 30, 30)
    rename_column(tmp_path / "iq_mode_down.txt", "vif_q", "vif_x")
    argv = ["--dir", str(tmp_path), "--prefix", "iq_mode", "--outputs", "vif_i", "vif_q"]
    assert mode.main(argv) == 1
    assert "vif_q" in capsys.readouterr().err
