import cmath

import pytest

from measure import iq_isolation
from synthetic import IF_HZ, LO_HZ, NS, RF_HZ, garble_row, tone, uneven_time, write

# leak of the I LO and of the Q LO at each port, as complex peak volts per LO
KNOWN = {
    "vrf": (cmath.rect(1e-3, 0.3), cmath.rect(2e-3, -1.0)),
    "vif_i": (cmath.rect(0.02, 0.5), cmath.rect(2e-3, 2.0)),
    "vif_q": (cmath.rect(1e-3, -2.5), cmath.rect(0.01, 1.2)),
}


def leak(time, share_i, share_q, q_lo):
    phasor = share_i + share_q * q_lo
    return tone(time, abs(phasor), LO_HZ, cmath.phase(phasor))


def records(folder, mode, leaks):
    time = uneven_time(70 * NS)
    for order, q_lo in (("lagging", -1j), ("leading", 1j)):
        columns = {
            "vrf": tone(time, 0.05, RF_HZ, 0.3),
            "vif_i": tone(time, 0.12, IF_HZ, -1.1) + 0.01,
            "vif_q": tone(time, 0.12, IF_HZ, 0.47) - 0.004,
        }
        for name, (share_i, share_q) in leaks.items():
            columns[name] = columns[name] + leak(time, share_i, share_q, q_lo)
        write(folder / f"iq_isolation_{mode}_{order}.txt", time, **columns)


def test_known_leaks(tmp_path):
    records(tmp_path, "lp", KNOWN)
    records(tmp_path, "hl", KNOWN)
    figures = iq_isolation.figures(tmp_path)
    # 1 mV across 100 ohm is -53.01 dBm, 20 mV across 1 kohm -36.99 dBm
    assert figures["lo_i_rf_lp_db"] == pytest.approx(53.01, abs=0.02)
    assert figures["lo_q_rf_lp_db"] == pytest.approx(46.99, abs=0.02)
    assert figures["lo_i_if_i_hl_db"] == pytest.approx(36.99, abs=0.02)
    assert figures["lo_q_if_i_hl_db"] == pytest.approx(56.99, abs=0.02)
    assert figures["lo_i_if_q_lp_db"] == pytest.approx(63.01, abs=0.02)
    assert figures["lo_q_if_q_lp_db"] == pytest.approx(43.01, abs=0.02)
    assert figures["lo_rf_db"] == pytest.approx(46.99, abs=0.02)
    assert figures["lo_own_if_db"] == pytest.approx(36.99, abs=0.02)
    assert figures["lo_other_if_db"] == pytest.approx(56.99, abs=0.02)


WORSE = {**KNOWN, "vif_q": (cmath.rect(4e-3, 0.1), cmath.rect(0.01, 1.2))}


@pytest.mark.parametrize("lp, hl", [(KNOWN, WORSE), (WORSE, KNOWN)])
def test_worse_mode_either_order(tmp_path, lp, hl):
    records(tmp_path, "lp", lp)
    records(tmp_path, "hl", hl)
    figures = iq_isolation.figures(tmp_path)
    # 4 mV of the I LO at the Q output, -50.97 dBm across 1 kohm
    assert figures["lo_other_if_db"] == pytest.approx(50.97, abs=0.02)
    worse = "lp" if lp is WORSE else "hl"
    assert figures[f"lo_i_if_q_{worse}_db"] == pytest.approx(50.97, abs=0.02)


@pytest.mark.parametrize("fault, words", [
    ("file", ["iq_isolation_hl_leading.txt", "file not found"]),
    ("row", ["iq_isolation_lp_lagging.txt:700", "not a number"]),
])
def test_bad_record_fails(tmp_path, capsys, fault, words):
    records(tmp_path, "lp", KNOWN)
    records(tmp_path, "hl", KNOWN)
    if fault == "file":
        (tmp_path / "iq_isolation_hl_leading.txt").unlink()
    else:
        garble_row(tmp_path / "iq_isolation_lp_lagging.txt", 700)
    assert iq_isolation.main(["--dir", str(tmp_path)]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert all(word in captured.err for word in words)
