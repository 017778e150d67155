import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import device_nets  # noqa: E402

GENERATED = [(core, what, output) for core, (_, _, save, table) in device_nets.CORES.items()
             for what, output in (("save", save), ("table", table))]


def typed_out(core, what):
    result = subprocess.run([sys.executable, "tools/device_nets.py", core, what], cwd=ROOT,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    return result.stdout


def devices(core):
    return {row[0]: row[1:] for row in device_nets.core_devices(core)}


@pytest.mark.parametrize("core, what, output", GENERATED)
def test_committed_file_equals_its_script(core, what, output):
    assert (ROOT / output).read_text() == typed_out(core, what)


def test_nets_of_known_devices():
    single = devices("oshmix")
    assert single["xgm.XMcas_p1"] == ("tank_p", "xdut.vb_cas", "xdut.xgm.drain_p")
    assert single["xquad.XMsw_pn_2"] == ("xdut.ifc_n", "xdut.xquad.gate_n", "xdut.xquad.src_p")
    assert single["xbuffer.XMfollow_n"] == ("vdd", "xdut.ifc_n", "if_n")
    assert single["xbias.XMn_inv_gm1"] == ("xdut.xbias.mode_gm_b", "mode_gm", "0")
    assert len(single) == 81

    iq = devices("oshmix_iq")
    assert iq["xquad_q.XMsink_n"] == ("xdut.xquad_q.src_n", "xdut.vb_sink", "0")
    assert iq["xbuffer_i.XMsink_p"] == ("if_i_p", "xdut.vb_buf", "0")
    assert not any(name.startswith("xload") for name in iq)


def test_save_line_holds_every_net_but_ground():
    for core in device_nets.CORES:
        saved = device_nets.save_line(core).replace("\n+", " ")
        nets = {net for row in device_nets.core_devices(core) for net in row[1:]}
        assert "v(0)" not in saved
        for net in nets - {"0"}:
            assert f"v({net})" in saved


def test_unknown_core_is_refused():
    result = subprocess.run([sys.executable, "tools/device_nets.py", "oshmix_x", "save"], cwd=ROOT, capture_output=True)
    assert result.returncode != 0


def test_missing_include_fails(tmp_path):
    top = tmp_path / "top.sp"
    top.write_text(".include absent.sp\n.subckt top a b\nx1 a b leaf\n.ends top\n")
    with pytest.raises(device_nets.NetlistError, match="absent.sp: file not found"):
        device_nets.subcircuits(top)


def test_port_count_mismatch_fails(tmp_path, monkeypatch):
    top = tmp_path / "top.sp"
    top.write_text(".subckt leaf d g s\nXM1 d g s s sky130_fd_pr__nfet_01v8 L=0.15 W=1\n.ends leaf\n"
                   ".subckt top a b\nx1 a b leaf\n.ends top\n")
    fixture = tmp_path / "fixture.sp"
    fixture.write_text("xdut n1 n2 top\n")
    monkeypatch.setattr(device_nets, "ROOT", tmp_path)
    monkeypatch.setitem(device_nets.CORES, "top", ("top.sp", "fixture.sp", "", ""))
    with pytest.raises(device_nets.NetlistError, match="2 nodes on leaf, which has 3 ports"):
        device_nets.core_devices("top")
