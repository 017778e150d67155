import math

import numpy as np
import pytest

from model import bench as model_bench
from model import fit
from measure.waveform import MeasureError
from tests import synthetic

A1 = 0.021  # A/V
A3 = 0.34  # A/V^3
KNEE = 0.12  # V

AMPLITUDES = np.array([0.008, 0.011, 0.016, 0.022, 0.032, 0.045, 0.063, 0.089, 0.008, 0.008])
LO_AMPLITUDES = np.array([0.86] * 8 + [0.43, 0.215])


def cubic_record():
    return 20 * np.log10(fit.gain(AMPLITUDES, LO_AMPLITUDES, A1, A3, KNEE))


# EQUATIONS

def test_commutation_limits():
    small, hard = fit.commutation([1e-3, 200.0])
    assert small == pytest.approx(1e-3, rel=1e-3)
    assert hard == pytest.approx(4 / math.pi, rel=1e-3)


def test_intercept_of_known_cubic():
    # A = sqrt(4 a1 / 3 a3) = 0.2981 V, so 0.4444 mW into 100 ohm
    assert fit.intercept_dbm(0.02, 0.3) == pytest.approx(-3.522, abs=0.01)


def test_expanding_cubic_has_no_intercept():
    with pytest.raises(fit.FitError, match="not compressive"):
        fit.intercept_dbm(0.02, -0.3)


def test_pin_capacitance_of_known_divider():
    # 95% of the EMF through 100 ohm differential at 2.4 GHz is 436 fF on each pin
    assert fit.pin_capacitance(0.95, 2.4e9) == pytest.approx(436e-15, rel=0.01)
    assert fit.pin_capacitance(1.02, 2.4e9) == 0.0


# FIT

def test_fit_returns_known_cubic():
    result = fit.fit_gain(AMPLITUDES, LO_AMPLITUDES, cubic_record())
    assert result["a1"] == pytest.approx(A1, rel=0.01)
    assert result["a3"] == pytest.approx(A3, rel=0.01)
    assert result["knee"] == pytest.approx(KNEE, rel=0.01)
    assert result["rms_db"] < 1e-6


@pytest.mark.parametrize("a1, a3", [(2 * A1, A3), (A1, -A3)])
def test_fit_tells_a_factor_of_two_and_a_sign(a1, a3):
    result = fit.fit_gain(AMPLITUDES, LO_AMPLITUDES, 20 * np.log10(fit.gain(AMPLITUDES, LO_AMPLITUDES, a1, a3, KNEE)))
    assert result["a1"] == pytest.approx(a1, rel=0.01)
    assert result["a3"] == pytest.approx(a3, rel=0.01)
    assert not result["a1"] == pytest.approx(A1, rel=0.1) or not result["a3"] == pytest.approx(A3, rel=0.1)


def test_fit_refuses_too_few_points():
    with pytest.raises(fit.FitError, match="at least"):
        fit.fit_gain(AMPLITUDES[:3], LO_AMPLITUDES[:3], cubic_record()[:3])


def test_fit_refuses_one_lo_level():
    with pytest.raises(fit.FitError, match="knee"):
        fit.fit_gain(AMPLITUDES[:8], LO_AMPLITUDES[:8], cubic_record()[:8])


def test_fit_refuses_nan():
    gains = cubic_record()
    gains[3] = math.nan
    with pytest.raises(fit.FitError, match="finite"):
        fit.fit_gain(AMPLITUDES, LO_AMPLITUDES, gains)


# BENCH PIECES

def test_gain_error_takes_the_larger_magnitude_in_both_orders():
    # the last step is past the 1 dB point, so its 6 dB error is left out
    transistor = [{"gain_db": 12.0}, {"gain_db": 12.0}, {"gain_db": 11.5}, {"gain_db": 10.0}]
    larger_last = [{"gain_db": 12.3}, {"gain_db": 11.9}, {"gain_db": 11.0}, {"gain_db": 4.0}]
    larger_first = [{"gain_db": 11.5}, {"gain_db": 11.9}, {"gain_db": 11.8}, {"gain_db": 4.0}]
    assert model_bench.gain_error(transistor, larger_last) == pytest.approx(0.5)
    assert model_bench.gain_error(transistor, larger_first) == pytest.approx(0.5)


def test_localise_needs_the_cell_include():
    with pytest.raises(MeasureError, match="cells/oshmix.sp"):
        model_bench.localise("title\n.include benches/fixture.sp\n.control\n.endc\n", ["x.sp"])


def test_missing_sweep_file_is_an_error(tmp_path):
    with pytest.raises(MeasureError, match="not found"):
        model_bench.sweep_points(tmp_path, "lp", (15e-9, 15e-9, 10, 10e-9))


def test_garbled_sweep_file_is_an_error(tmp_path):
    path = tmp_path / "model_sweep_lp.txt"
    path.write_text(" ".join(["time", *model_bench.SWEEP_COLUMNS]) + "\n0 1 2 3\n")
    with pytest.raises(MeasureError, match="fields"):
        model_bench.sweep_points(tmp_path, "lp", (15e-9, 15e-9, 10, 10e-9))


def test_bench_outside_signoff_exits_non_zero(monkeypatch, capsys):
    for name in ("DIR", "HEADER", "NETLIST", "VDD", "TEMP"):
        monkeypatch.delenv(f"SIGNOFF_{name}", raising=False)
    assert model_bench.main([]) == 1
    assert "SIGNOFF_DIR" in capsys.readouterr().err


def test_sweep_points_read_a_known_gain(tmp_path):
    time = synthetic.uneven_time(50e-9)
    constant = np.ones_like(time)
    vrf = synthetic.tone(time, 0.01, synthetic.RF_HZ)
    vif = synthetic.tone(time, 0.04, synthetic.IF_HZ)
    vlo = synthetic.tone(time, 0.8, synthetic.LO_HZ)
    synthetic.write(tmp_path / "model_sweep_lp.txt", time, emf=0.0105 * constant, vrf=vrf,
                    lo_emf=vlo, vlo=vlo, vif=vif, vcm=0.6 * constant, idd=constant, icoil_p=constant,
                    icoil_n=constant, viref=constant)
    _, points = model_bench.sweep_points(tmp_path, "lp", (10e-9, 10e-9, 4, 10e-9))
    assert [point["gain_db"] for point in points] == pytest.approx([12.04] * 4, abs=0.01)
    assert points[0]["lo_amplitude"] == pytest.approx(0.8, rel=1e-3)


# MODEL IN NGSPICE

def test_va_is_continuous_time_only():
    source = model_bench.SOURCE.read_text()
    for banned in ("cross(", "timer(", "transition(", "idtmod(", "absdelay("):
        assert banned not in source


def test_fit_recovers_the_compiled_model(tmp_path):
    card = ".model oshmix_fit oshmix_model a1_lp=0.006 a3_lp=0.23 knee_lp=0.19 a1_hl=0.008 a3_hl=0.05 knee_hl=0.15\n"
    osdi = model_bench.compile_model(tmp_path)
    supply = tmp_path / "supply.sp"
    supply.write_text(".param vdd=1.8\n.temp 27\n")
    includes = [supply, model_bench.model_netlist(tmp_path, card)]
    model_bench.simulate(model_bench.SWEEP_DECK, includes, tmp_path, osdi, runs=model_bench.MODE_RUNS)

    schedule = (15e-9, 15e-9, 10, 10e-9)
    for mode, a1, a3, knee in (("lp", 0.006, 0.23, 0.19), ("hl", 0.008, 0.05, 0.15)):
        _, points = model_bench.sweep_points(tmp_path, mode, schedule)
        result = model_bench.fit_mode(points, model_bench.lo_points(tmp_path, mode, 10e-9))
        assert result["a1"] == pytest.approx(a1, rel=0.03)
        assert result["a3"] == pytest.approx(a3, rel=0.05)
        assert result["knee"] == pytest.approx(knee, rel=0.05)
