import math

import numpy as np
import pytest

from model import bench as model_bench
from model import fit
from measure import bench
from measure.waveform import MeasureError
from tests import synthetic

THRESHOLD = 0.4  # V
SLOPE = 2e-3  # A/V^2, square law of the synthetic finger


def write_pair_sweep(path, gate=None, current=None):
    gate = np.linspace(0.5, 1.0, 501) if gate is None else gate
    current = SLOPE * (gate - THRESHOLD) ** 2 if current is None else current
    np.savetxt(path, np.column_stack([gate, current]), fmt="%.9e", header="v-sweep id", comments="")


# PAIR STEP

def test_pair_step_of_a_square_law(tmp_path):
    # gm goes as the square root of the current, so four times the current doubles it
    write_pair_sweep(tmp_path / "model_pair.txt")
    curve = model_bench.pair_curve(tmp_path)
    lp = model_bench.PAIR_FINGERS * 80e-6
    assert model_bench.pair_step(curve, lp, 4 * lp) == pytest.approx(2.0, rel=1e-3)
    assert model_bench.pair_step(curve, 4 * lp, lp) == pytest.approx(0.5, rel=1e-3)


def test_pair_step_counts_the_fingers(tmp_path):
    # 80 and 320 uA a finger lie on the sweep, 80 and 320 uA a side do not
    write_pair_sweep(tmp_path / "model_pair.txt")
    curve = model_bench.pair_curve(tmp_path)
    with pytest.raises(MeasureError, match="outside"):
        model_bench.pair_step(curve, 80e-6, 320e-6)


def test_missing_pair_sweep_is_an_error(tmp_path):
    with pytest.raises(MeasureError, match="not found"):
        model_bench.pair_curve(tmp_path)


def test_garbled_pair_sweep_is_an_error(tmp_path):
    path = tmp_path / "model_pair.txt"
    write_pair_sweep(path)
    synthetic.garble_row(path, 40)
    with pytest.raises(MeasureError, match="model_pair.txt"):
        model_bench.pair_curve(tmp_path)


def test_pair_sweep_without_current_column_is_an_error(tmp_path):
    path = tmp_path / "model_pair.txt"
    np.savetxt(path, np.linspace(0.5, 1.0, 11), header="v-sweep", comments="")
    with pytest.raises(MeasureError, match="gate voltage and drain current"):
        model_bench.pair_curve(tmp_path)


def test_falling_pair_current_is_an_error(tmp_path):
    gate = np.linspace(0.5, 1.0, 51)
    write_pair_sweep(tmp_path / "model_pair.txt", gate, SLOPE * (1.2 - gate) ** 2)
    with pytest.raises(MeasureError, match="does not rise"):
        model_bench.pair_curve(tmp_path)


# MIXED GAINS

def write_mixed(folder, gains):
    time = synthetic.uneven_time(40 * synthetic.NS)
    for setting, gain in gains.items():
        synthetic.mixer_record(folder / f"model_mixed_{setting}.txt", time, gain, rf_amplitude=0.01)


def test_mixed_gains_read_known_gains(tmp_path):
    write_mixed(tmp_path, {"hg": 4.0, "lg": 2.0})
    gains = model_bench.mixed_gains(tmp_path)
    assert gains["hg"] == pytest.approx(12.04, abs=0.01)
    assert gains["lg"] == pytest.approx(6.02, abs=0.01)


def test_missing_mixed_record_is_an_error(tmp_path):
    write_mixed(tmp_path, {"hg": 4.0})
    with pytest.raises(MeasureError, match="model_mixed_lg.txt"):
        model_bench.mixed_gains(tmp_path)


def test_garbled_mixed_record_is_an_error(tmp_path):
    write_mixed(tmp_path, {"hg": 4.0, "lg": 2.0})
    synthetic.garble_row(tmp_path / "model_mixed_lg.txt", 100)
    with pytest.raises(MeasureError, match="not a number"):
        model_bench.mixed_gains(tmp_path)


def test_mixed_errors_take_the_larger_magnitude_in_both_orders():
    transistor = {"hg": 12.0, "lg": 10.0}
    hg_worse = model_bench.mixed_errors(transistor, {"hg": 11.5, "lg": 10.2})
    lg_worse = model_bench.mixed_errors(transistor, {"hg": 12.2, "lg": 9.4})
    assert hg_worse == pytest.approx({"gain_error_hg_db": 0.5, "gain_error_lg_db": 0.2, "gain_error_mixed_db": 0.5})
    assert lg_worse == pytest.approx({"gain_error_hg_db": 0.2, "gain_error_lg_db": 0.6, "gain_error_mixed_db": 0.6})


def test_card_carries_the_pair_step():
    mode = {"a1": 0.006, "a3": 0.1, "knee": 0.2, "rms_db": 0.1, "riref": 16e3}
    card = model_bench.model_card({"lp": mode, "hl": mode}, 1.45)
    assert " gm_step=1.45" in card


def test_localise_takes_a_deck_without_the_fixture():
    deck = model_bench.localise("title\n.include cells/oshmix.sp\n.control\n.endc\n", ["header.spice"])
    assert ".include header.spice" in deck
    assert "cells/oshmix.sp" not in deck


# MODEL IN NGSPICE

def test_compiled_model_splits_the_gain_step(tmp_path):
    # mode_gm carries gm_step = 1.5 of the doubled a1 and mode_quad the other 4/3. The knee is
    # far below the LO, so the commutation is hard. a3 / a1 follows mode_gm, so LG keeps the
    # LP curvature of 4.0 / 0.006 A/V^2 and loses about 0.9 dB at -30 dBm, HG none.
    card = (".model oshmix_fit oshmix_model a1_lp=0.006 a3_lp=4.0 a1_hl=0.012 a3_hl=0 "
            "knee_lp=0.005 knee_hl=0.005 gm_step=1.5\n")
    osdi = model_bench.compile_model(tmp_path)
    supply = tmp_path / "supply.sp"
    supply.write_text(".param vdd=1.8\n.temp 27\n")
    includes = [supply, model_bench.model_netlist(tmp_path, card)]
    model_bench.simulate(model_bench.MIXED_DECK, includes, tmp_path, osdi)

    # The output network reads about 0.03 dB under the fit's equations in both settings, so the
    # difference is held tighter than each gain.
    gains = model_bench.mixed_gains(tmp_path)
    expected = {}
    for setting, a1, a3 in (("hg", 0.009, 0.0), ("lg", 0.008, 0.008 * 4.0 / 0.006)):
        wave = bench.load(tmp_path, f"model_mixed_{setting}.txt", ["vrf", "vif"])
        amplitude = bench.rf_amplitude(wave, *model_bench.MIXED_WINDOW)
        expected[setting] = 20 * math.log10(fit.gain(amplitude, 0.8, a1, a3, 0.005)[0])
        assert gains[setting] == pytest.approx(expected[setting], abs=0.1)
    assert gains["hg"] - gains["lg"] == pytest.approx(expected["hg"] - expected["lg"], abs=0.02)
