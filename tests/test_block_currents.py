import pytest

from measure import block_currents
from measure.waveform import MeasureError
from synthetic import IF_HZ, LO_HZ, NS, tone, uneven_time, write

LP = {"iref": 0.05e-3, "ibias": 0.4e-3, "icoil_p": 3.0e-3, "icoil_n": 3.2e-3,
      "isink": 1.2e-3, "iload": 1.2e-3, "ibuffer": 2.4e-3}
HL = {**LP, "ibias": 0.5e-3, "icoil_p": 3.5e-3, "icoil_n": 3.5e-3, "isink": 2.4e-3, "iload": 2.4e-3}


def record(path, currents, extra_a=0.0):
    time = uneven_time(40 * NS, mean_step=4e-12)
    columns = {name: value + tone(time, 0.1 * value, LO_HZ) for name, value in currents.items()}
    supply = sum(currents[name] for name in ("iref", "ibias", "icoil_p", "icoil_n", "iload", "ibuffer"))
    write(path, time, vdd=1.8 + tone(time, 0.01, IF_HZ), idd=supply + extra_a + tone(time, 1e-3, LO_HZ, 1.57),
          **columns)


def test_known_currents(tmp_path):
    record(tmp_path / "block_currents_lp.txt", LP)
    record(tmp_path / "block_currents_hl.txt", HL)
    figures = block_currents.figures(tmp_path)
    assert figures["pair_lp_ma"] == pytest.approx(6.2, abs=1e-3)
    assert figures["sink_hl_ma"] == pytest.approx(2.4, abs=1e-3)
    assert figures["blocks_lp_ma"] == pytest.approx(10.25, abs=1e-3)
    assert figures["supply_hl_ma"] == pytest.approx(12.35, abs=1e-3)
    assert figures["power_lp_mw"] == pytest.approx(18.45, abs=0.01)


def test_sinks_not_counted_twice(tmp_path):
    record(tmp_path / "block_currents_lp.txt", LP)
    record(tmp_path / "block_currents_hl.txt", HL)
    figures = block_currents.figures(tmp_path)
    assert figures["blocks_hl_ma"] == pytest.approx(figures["supply_hl_ma"], abs=1e-3)


def test_unaccounted_supply_current_fails(tmp_path):
    record(tmp_path / "block_currents_lp.txt", LP, extra_a=0.5e-3)
    record(tmp_path / "block_currents_hl.txt", HL)
    with pytest.raises(MeasureError, match="0.5 mA of the supply current unaccounted"):
        block_currents.figures(tmp_path)


def test_supply_current_within_tolerance_passes(tmp_path):
    record(tmp_path / "block_currents_lp.txt", LP, extra_a=0.05e-3)
    record(tmp_path / "block_currents_hl.txt", HL)
    figures = block_currents.figures(tmp_path)
    assert figures["supply_lp_ma"] - figures["blocks_lp_ma"] == pytest.approx(0.05, abs=1e-3)


def test_negative_current_fails(tmp_path):
    record(tmp_path / "block_currents_lp.txt", {**LP, "ibias": -0.4e-3})
    record(tmp_path / "block_currents_hl.txt", HL)
    with pytest.raises(MeasureError, match="ibias"):
        block_currents.figures(tmp_path)


def test_missing_mode_fails(tmp_path):
    record(tmp_path / "block_currents_lp.txt", LP)
    with pytest.raises(MeasureError, match="block_currents_hl.txt: file not found"):
        block_currents.figures(tmp_path)


def test_missing_column_fails(tmp_path):
    record(tmp_path / "block_currents_lp.txt", LP)
    record(tmp_path / "block_currents_hl.txt", HL)
    path = tmp_path / "block_currents_hl.txt"
    path.write_text(path.read_text().replace(" iload", " iout", 1))
    with pytest.raises(MeasureError, match="missing column iload"):
        block_currents.figures(tmp_path)
