import math
import os
import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

from measure import generators
from measure.generators import Biases, Generator, GeneratorError, Sizing
from measure.waveform import MeasureError
from synthetic import LO_HZ, NS, garble_row, rename_column, uneven_time, write

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
CELL = CASES / "generators_cell.sp"
FIXTURE = CASES / "generators_fixture.sp"
PERIOD = 1.0 / LO_HZ
STEP = PERIOD / 64
KELVIN = 300.15  # the test header's 27 C



def case_generators():
    return generators.signal_path(CELL, "stage", FIXTURE)


def by_name(items):
    return {item.name: item for item in items}


# DEVICE LIST

def test_single_core_groups_and_counts():
    found = by_name(generators.core_generators("oshmix"))
    counts = {}
    for generator in found.values():
        counts.setdefault(generator.group, []).append(generator.count)
    assert sorted(counts) == sorted(generators.GROUPS)
    assert counts["source"] == [1, 1] and counts["coils"] == [1, 1]
    assert counts["quad_sinks"] == [1, 1]
    assert sorted(counts["if_loads"]) == [4, 4]
    assert sorted(counts["followers"]) == [1, 1, 1, 1]

    pair = [name for name in found if "xmpair" in name]
    cascodes = [name for name in found if "xmcas" in name]
    switches = [name for name in found if "xmsw" in name]
    assert [found[name].count for name in pair + cascodes] == [6, 6, 6, 6]
    assert sorted(found[name].count for name in switches) == [2, 2, 2, 2]
    assert sorted(name for name in found if "xrg" in name) == ["xgm_xrg_n", "xgm_xrg_p"]
    assert sorted(name for name in found if "xrlo_" in name) == ["xquad_xrlo_n", "xquad_xrlo_p"]
    assert found["xgm_xrg_p"].group == "pair_cascodes" and found["xquad_xrlo_n"].group == "switches"
    assert len(found) == 24

    members = [member for generator in found.values() for member in generator.members]
    assert not any(member.startswith("xbias") or "dummy" in member.lower() for member in members)


def test_single_core_terminals():
    found = by_name(generators.core_generators("oshmix"))
    assert (found["xgm_xmpair_p"].plus, found["xgm_xmpair_p"].minus) == ("xdut.xgm.drain_p", "0")
    assert (found["xgm_xmcas_n"].plus, found["xgm_xmcas_n"].minus) == ("tank_n", "xdut.xgm.drain_n")
    assert (found["xquad_xmsw_pn"].plus, found["xquad_xmsw_pn"].minus) == ("xdut.ifc_n", "xdut.xquad.src_p")
    assert (found["xload_xrload_p"].plus, found["xload_xrload_p"].minus) == ("vdd", "xdut.ifc_p")
    assert (found["xbuffer_xmfollow_n"].plus, found["xbuffer_xmfollow_n"].minus) == ("vdd", "if_n")
    assert (found["rcoil_p"].plus, found["rcoil_p"].minus) == ("coil_pr", "tank_p")
    assert (found["rrf_n"].plus, found["rrf_n"].minus, found["rrf_n"].ohm) == ("rf_src_n", "rf_n", 50.0)
    assert found["rrf_p"].kelvin == 290.0 and found["rcoil_p"].kelvin is None and found["rcoil_p"].ohm == 15.0


def test_iq_core_holds_both_paths():
    found = by_name(generators.core_generators("oshmix_iq"))
    for path in ("i", "q"):
        assert found[f"xquad_{path}_xmsw_pp_1"].count == 1
        assert found[f"xload_{path}_xrload_n"].count == 4
        # the I/Q noise fixture names the I path's outputs if_p and if_n
        assert found[f"xbuffer_{path}_xmsink_p"].plus == {"i": "if_p", "q": "if_q_p"}[path]
    assert found["xgm_xmpair_n"].count == 6
    assert len(found) == 38


def test_case_drops_bias_block_dummies_and_capacitors():
    found = by_name(case_generators())
    assert sorted(found) == ["xgm_xmpair_p", "xgm_xrg_p"]
    pair = found["xgm_xmpair_p"]
    assert pair.count == 6 and pair.terminals == ("drain", "gate", "0", "0")
    assert found["xgm_xrg_p"].terminals == ("xdut.vb", "gate", "0")


def test_device_without_group_fails(tmp_path):
    cell = tmp_path / "cell.sp"
    cell.write_text(CELL.read_text().replace("XRg_p", "XRextra"))
    with pytest.raises(GeneratorError, match="XRextra in gm_pair: no generator group"):
        generators.signal_path(cell, "stage", FIXTURE)


def test_missing_fixture_resistor_fails(tmp_path):
    fixture = tmp_path / "fixture.sp"
    fixture.write_text(FIXTURE.read_text().replace("Rcoil_n", "Rloss_n"))
    with pytest.raises(GeneratorError, match="no resistor rcoil_n"):
        generators.fixture_resistors(fixture)


def test_save_line_holds_every_terminal_but_ground():
    items = generators.core_generators("oshmix")
    saved = generators.save_line(items).replace("\n+", " ")
    assert saved.startswith("save ") and "v(0)" not in saved
    for net in ("xdut.xgm.drain_p", "xdut.vb_cas", "xdut.xquad.gate_n", "xdut.ifc_p", "if_n", "vdd", "xdut.vb_lo"):
        assert f"v({net})" in saved
    assert "rf_src_p" not in saved


# BIAS RECORD

def drain(time):
    return 0.6 + 0.2 * np.cos(2 * np.pi * LO_HZ * time + 0.3)


def gate(time):
    return 0.55 + 0.1 * np.sin(4 * np.pi * LO_HZ * time)


def record(path, start_ns, stop_ns, mean_step=2e-12):
    time = uneven_time(stop_ns * NS, mean_step)
    time = time[time >= start_ns * NS]
    write(path, time, **{"v(drain)": drain(time), "v(gate)": gate(time), "v(xdut.vb)": np.full(time.size, 0.9)})
    return path


@pytest.mark.parametrize("stop_ns, periods", [(20.1, 45), (19.9, 44)])
def test_last_whole_period_at_its_phases(tmp_path, stop_ns, periods):
    biases = generators.read_biases(record(tmp_path / "biases.txt", 15.0, stop_ns), case_generators())
    assert biases.start == pytest.approx(periods * PERIOD, rel=1e-12)
    phases = periods * PERIOD + STEP * np.arange(64)
    pair = biases.voltages["xgm_xmpair_p"]
    assert pair.shape == (64, 4)
    assert np.max(np.abs(pair[:, 0] - drain(phases))) < 2e-4
    assert np.max(np.abs(pair[:, 1] - gate(phases))) < 2e-4
    assert not pair[:, 2:].any()
    assert np.allclose(biases.voltages["xgm_xrg_p"], [0.9, 0.0, 0.0] + np.outer(gate(phases), [0, 1, 0]), atol=2e-4)


def test_given_period(tmp_path):
    path = record(tmp_path / "biases.txt", 5.0, 20.1)
    biases = generators.read_biases(path, case_generators(), start=20 * PERIOD)
    phases = 20 * PERIOD + STEP * np.arange(64)
    assert np.max(np.abs(biases.voltages["xgm_xmpair_p"][:, 0] - drain(phases))) < 2e-4
    with pytest.raises(GeneratorError, match="not a whole number of LO periods"):
        generators.read_biases(path, case_generators(), start=20.5 * PERIOD)
    with pytest.raises(GeneratorError, match="not inside the record"):
        generators.read_biases(path, case_generators(), start=5 * PERIOD)


def test_missing_node_fails(tmp_path):
    path = record(tmp_path / "biases.txt", 15.0, 20.1)
    rename_column(path, "v(gate)", "v(gate2)")
    with pytest.raises(GeneratorError, match="no column for net gate"):
        generators.read_biases(path, case_generators())


def test_garbled_record_fails(tmp_path):
    path = record(tmp_path / "biases.txt", 15.0, 20.1)
    garble_row(path, 40)
    with pytest.raises(GeneratorError, match="not a number"):
        generators.read_biases(path, case_generators())
    assert issubclass(GeneratorError, MeasureError)


def test_short_record_fails(tmp_path):
    path = record(tmp_path / "biases.txt", 19.7, 20.1)
    with pytest.raises(GeneratorError, match="not one whole LO period"):
        generators.read_biases(path, case_generators())


def test_coarse_record_fails(tmp_path):
    path = record(tmp_path / "biases.txt", 15.0, 20.1, mean_step=12e-12)
    with pytest.raises(GeneratorError, match="longer than a phase"):
        generators.read_biases(path, case_generators())


def test_constant_bias_is_sized_at_one_point():
    pair, resistor = (by_name(case_generators())[name] for name in ("xgm_xmpair_p", "xgm_xrg_p"))
    still = np.tile([0.6, 0.5, 0.0, 0.0], (64, 1))
    assert generators.bias_levels(pair, still).shape == (1, 4)
    moving = still + np.outer(np.sin(np.arange(64)), [0.01, 0, 0, 0])
    assert generators.bias_levels(pair, moving).shape == (64, 4)
    assert generators.bias_levels(resistor, moving[:, :3]).shape == (1, 3)


# NETLIST

def pwl_points(text, name):
    line = re.search(rf"^Bgen_{name} .*?\)$", text, re.M | re.S).group(0).replace("\n+", " ")
    numbers = [float(word) for word in line.split("pwl(v(lo_phase),")[1].rstrip(")").split(",")]
    return np.array(numbers[0::2]), np.array(numbers[1::2])


def constant(text, name):
    line = re.search(rf"^Bgen_{name} .*$", text, re.M).group(0)
    return float(line.split("*")[-1])


def test_amplitude_is_root_of_count_psd_over_two_steps():
    # a = sqrt(3 * 2e-22 / (2 * TS)) with TS = 1 / (64 * 2.3 GHz)
    assert generators.amplitudes([2e-22], 3)[0] == pytest.approx(math.sqrt(3 * 2e-22 * 64 * 2.3e9 / 2), rel=1e-12)
    assert generators.amplitudes([2e-22], 3)[0] == pytest.approx(6.6453e-6, rel=1e-4)


def test_netlist_lines():
    items = case_generators()
    psd = 1e-22 * (1.5 + np.cos(2 * np.pi * np.arange(64) / 64))
    sizing = Sizing({"xgm_xmpair_p": psd, "xgm_xrg_p": np.full(64, 3.3e-24)},
                    {"xgm_xmpair_p": psd, "xgm_xrg_p": np.full(64, 3.3e-24)}, {}, "a test bias")
    text = generators.netlist(items, sizing)
    assert text.startswith("* Noise generators sized from a test bias")

    times, values = pwl_points(text, "xgm_xmpair_p")
    assert np.allclose(times, STEP * np.arange(65), rtol=1e-12, atol=0)
    assert np.allclose(values[:64] ** 2 * 2 * STEP, 6 * psd, rtol=2e-6)
    assert values[64] == values[0]
    assert f"Vrnd_xgm_xmpair_p rnd_xgm_xmpair_p 0 dc 0 trrandom(2 {STEP:.17g} 0 1 0)" in text
    assert "Bgen_xgm_xmpair_p drain 0 i=v(rnd_xgm_xmpair_p)*pwl(v(lo_phase)," in text
    assert "Bgen_xgm_xrg_p xdut.vb gate i=v(rnd_xgm_xrg_p)*" in text
    assert constant(text, "xgm_xrg_p") ** 2 * 2 * STEP == pytest.approx(3.3e-24, rel=2e-6)
    assert f"Bphase lo_phase 0 v=time-{64 * STEP:.17g}*floor(time/{64 * STEP:.17g})" in text


def test_netlist_groups():
    items = case_generators() + generators.fixture_resistors(FIXTURE)
    flat = {item.name: np.full(64, 1e-22) for item in items}
    sizing = Sizing(flat, flat, {}, "")
    text = generators.netlist(items, sizing, ["coils"])
    assert "Bgen_rcoil_p coil_p drain" in text and "Bgen_rcoil_n coil_n 0" in text
    assert "xgm" not in text and "rrf" not in text
    with pytest.raises(GeneratorError, match="unknown group pairs"):
        generators.netlist(items, sizing, ["pairs"])
    del flat["rrf_n"]
    with pytest.raises(GeneratorError, match="rrf_n: not sized"):
        generators.netlist(items, Sizing(flat, flat, {}, ""))


@pytest.mark.parametrize("first, second", [(0.02, 0.04), (0.04, 0.02)])
def test_frequency_spread_picks_the_larger(first, second):
    psd = np.full(64, 1e-22)
    sizing = Sizing({"a": psd, "b": psd}, {"a": psd * (1 + first), "b": psd * (1 - second)}, {}, "")
    change, name = generators.frequency_spread(sizing)
    assert change == pytest.approx(max(first, second))
    assert name == ("b" if second > first else "a")


def test_amplitude_follows_the_phase_and_random_is_held(tmp_path):
    source = Generator("x", "source", "fixture", "r", ("a", "0"), (), ("Rx",), 50.0, 290.0)
    psd = 1e-22 * (1 + 0.5 * np.sin(2 * np.pi * np.arange(64) / 64))
    text = generators.netlist([source], Sizing({"x": psd}, {"x": psd}, {}, ""))
    (tmp_path / "phase.sp").write_text(
        "Generator phase check\n" + text + "R1 a 0 1\n.option seed=5\n.control\nset num_threads=1\n"
        f"tran {STEP:.17g} {200 * STEP:.17g} 0 {STEP / 4:.17g}\nset wr_singlescale\nwrdata phase.txt v(rnd_x) v(a)\n"
        ".endc\n.end\n")
    result = subprocess.run(["ngspice", "-b", "phase.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 0 and "error" not in result.stdout.lower(), result.stdout[-2000:]
    time, rnd, node = np.loadtxt(tmp_path / "phase.txt").T

    # Each draw holds for a phase, and the amplitude between the draws' steps follows the table
    # of the LO phase in every period.
    middles = STEP * (np.arange(1, 199) + 0.5)
    draws = np.interp(middles - 0.3 * STEP, time, rnd)
    assert np.allclose(np.interp(middles + 0.3 * STEP, time, rnd), draws)
    assert 0.85 < np.std(draws) < 1.15
    table = np.append(generators.amplitudes(psd, 1), generators.amplitudes(psd, 1)[0])
    expected = np.interp((middles / STEP) % 64, np.arange(65), table)
    assert np.allclose(-np.interp(middles, time, node) / draws, expected, rtol=1e-4)


# SIZING

def header(folder):
    path = folder / "header.sp"
    path.write_text(".lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt\n.temp 27\n.param vdd=1.8\n")
    return path


def pair_levels():
    phase = 2 * np.pi * np.arange(64) / 64
    return np.column_stack([0.6 + 0.2 * np.cos(phase), 0.55 + 0.15 * np.sin(phase), np.zeros(64), np.zeros(64)])


@pytest.fixture(scope="module")
def sized(tmp_path_factory):
    folder = tmp_path_factory.mktemp("sizing")
    items = case_generators() + generators.fixture_resistors(FIXTURE)
    biases = Biases(0.0, {"xgm_xmpair_p": pair_levels(), "xgm_xrg_p": np.tile([0.9, 0.55, 0.0], (64, 1))})
    return items, generators.size(items, biases, header(folder), folder, "the test biases"), folder


def direct_noise(folder, model, parameters):
    """One finger at phases 0 and 16 and six fingers at phase 0, each into its own output."""
    levels = pair_levels()
    lines = ["Direct noise of one finger and of six", f".include {header(folder)}", "Vin nin 0 dc 0 ac 1"]
    for run, (phase, fingers) in enumerate([(0, 1), (16, 1), (0, 6)], start=1):
        drain_v, gate_v = levels[phase, :2]
        lines += [f"Vd{run} d{run} 0 dc {drain_v:.9g}", f"Vg{run} g{run} 0 dc {gate_v:.9g}",
                  f"H{run} out{run} 0 Vd{run} 1"]
        lines += [f"X{run}f{finger} d{run} g{run} 0 0 {model} {' '.join(parameters)}" for finger in range(fingers)]
    lines += [".control", "set num_threads=1", "set filetype=ascii", "set appendwrite"]
    for run in (1, 2, 3):
        lines += [f"noise v(out{run}) Vin lin 1 2.3e9 2.3e9 1", f"setplot noise{2 * run - 1}", "write direct.raw"]
    lines += [".endc", ".end", ""]
    (folder / "direct.sp").write_text("\n".join(lines))
    result = subprocess.run(["ngspice", "-b", "direct.sp"], cwd=folder, capture_output=True, text=True)
    assert result.returncode == 0 and "error" not in result.stdout.lower(), result.stdout[-2000:]

    totals = []
    for names, values in generators.read_raw(folder / "direct.raw"):
        flicker = [number for number, name in enumerate(names) if name.endswith("1overf")]
        totals.append(values[0, names.index("onoise_spectrum")] ** 2 - np.sum(values[0, flicker] ** 2))
    return totals


def test_kit_resistor_is_four_kt_over_its_own_resistance(sized):
    items, sizing, _ = sized
    ohm = 0.35 / sizing.current["xgm_xrg_p"][0]
    assert 4000 < ohm < 6000
    assert np.allclose(sizing.psd["xgm_xrg_p"], 4 * generators.BOLTZMANN * KELVIN / ohm, rtol=0.01)


def test_fixture_resistors(sized):
    _, sizing, _ = sized
    assert np.allclose(sizing.psd["rcoil_p"], 4 * generators.BOLTZMANN * KELVIN / 15, rtol=0.01)
    assert np.allclose(sizing.psd["rrf_n"], 4 * generators.BOLTZMANN * 290 / 50, rtol=1e-12)


def test_mosfet_matches_direct_noise_and_six_fingers(sized):
    items, sizing, folder = sized
    pair = by_name(items)["xgm_xmpair_p"]
    one_at_0, one_at_16, six_at_0 = direct_noise(folder, pair.model, pair.parameters)
    psd = sizing.psd["xgm_xmpair_p"]
    assert psd[0] == pytest.approx(one_at_0, rel=0.005)
    assert psd[16] == pytest.approx(one_at_16, rel=0.005)
    assert abs(one_at_16 / one_at_0 - 1) > 0.05
    assert six_at_0 == pytest.approx(6 * one_at_0, rel=0.01)
    _, values = pwl_points(generators.netlist(items, sizing), "xgm_xmpair_p")
    assert values[0] ** 2 * 2 * STEP == pytest.approx(six_at_0, rel=0.01)
    change, _ = generators.frequency_spread(sizing)
    assert change < generators.WHITE_TOLERANCE


def test_missing_header_fails(tmp_path):
    with pytest.raises(GeneratorError, match="header not found"):
        generators.size(case_generators(), Biases(0.0, {}), tmp_path / "absent.sp", tmp_path)


def test_ngspice_failure_is_an_error(tmp_path):
    with pytest.raises(GeneratorError, match="ngspice failed"):
        generators.run_ngspice(tmp_path, "broken.sp", "Broken deck\nX1 a b nokit_model\n.control\nop\n.endc\n.end\n")
    assert os.path.exists(tmp_path / "broken.log")
