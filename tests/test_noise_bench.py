import math

import numpy as np
import pytest

from measure import noise_bench
from measure.noise_bench import NoiseBenchError
from measure.waveform import MeasureError

FREQUENCY = np.linspace(20e6, 300e6, 281)


def raw_text(columns, title="noise test"):
    """An ngspice ASCII raw file of one noise plot with the given vectors."""
    names = list(columns)
    points = len(FREQUENCY)
    lines = [f"Title: {title}", "Date: none", "Plotname: Noise Spectral Density Curves", "Flags: real",
             f"No. Variables: {len(names) + 1}", f"No. Points: {points}", "Variables:", "\t0\tfrequency\tfrequency"]
    lines += [f"\t{number + 1}\t{name}\tvoltage-density" for number, name in enumerate(names)]
    lines.append("Values:")
    for point in range(points):
        lines.append(f" {point}\t{FREQUENCY[point]:.15e}")
        lines += [f"\t{columns[name][point]:.15e}" for name in names]
    return "\n".join(lines) + "\n"


def balanced_raw(path, bias=1e-9, pair=3e-9, spectra=1):
    resistor = 2e-9
    total = math.sqrt(bias**2 + pair**2 + resistor**2)
    flat = np.ones_like(FREQUENCY)
    columns = {
        "inoise_spectrum": flat,
        "onoise.m.xdut.xbias.xmn_ref.msky130_fd_pr__nfet_01v8": bias * flat,
        "onoise.m.xdut.xbias.xmn_ref.msky130_fd_pr__nfet_01v8.id": bias * flat,
        "onoise.m.xdut.xgm.xmpair_p1.msky130_fd_pr__nfet_01v8_lvt": pair * flat,
        "onoise.m.xdut.xgm.xmpair_p1.msky130_fd_pr__nfet_01v8_lvt.id": pair * flat,
        "onoise_r.xdut.xquad.xrlo_p.rbody": resistor * flat,
        "onoise_r.xdut.xquad.xrlo_p.rbody_thermal": resistor * flat,
    }
    if spectra:
        columns["onoise_spectrum"] = total * flat
    path.write_text(raw_text(columns) * max(spectra, 1))
    return bias**2 / total**2


# BALANCED STATE

def test_bias_share_counts_only_the_bias_block(tmp_path):
    expected = balanced_raw(tmp_path / "noise.raw")
    frequency, total, share = noise_bench.noise_output(tmp_path / "noise.raw")
    assert np.allclose(frequency, FREQUENCY)
    assert np.allclose(total, 1e-18 + 9e-18 + 4e-18)
    assert np.allclose(share, expected) and expected == pytest.approx(1 / 14)


@pytest.mark.parametrize("spectra, message", [(0, "0 noise spectra"), (2, "2 noise spectra")])
def test_noise_plot_must_hold_one_spectrum(tmp_path, spectra, message):
    balanced_raw(tmp_path / "noise.raw", spectra=spectra)
    with pytest.raises(NoiseBenchError, match=message):
        noise_bench.noise_output(tmp_path / "noise.raw")


def test_garbled_noise_plot_fails(tmp_path):
    balanced_raw(tmp_path / "noise.raw")
    text = (tmp_path / "noise.raw").read_text().replace("No. Variables: 9", "No. Variables: nine")
    (tmp_path / "noise.raw").write_text(text)
    with pytest.raises(MeasureError):
        noise_bench.noise_output(tmp_path / "noise.raw")


def test_missing_noise_plot_fails(tmp_path):
    with pytest.raises(MeasureError, match="not found"):
        noise_bench.noise_output(tmp_path / "absent.raw")


@pytest.mark.parametrize("scale, expected_db", [(2.0, 3.0103), (0.5, -3.0103)])
def test_band_ratio_sign_and_size(scale, expected_db):
    reference_hz = np.linspace(10e6, 400e6, 40)
    reference = 1e-17 * (1 + reference_hz / 1e9)
    frequency = np.arange(0, 1e9, 0.5e6)
    rng = np.random.default_rng(4)
    transient = scale * 1e-17 * (1 + frequency / 1e9) * rng.exponential(1.0, frequency.size)
    difference, error = noise_bench.band_ratio(frequency, transient, reference_hz, reference, (20e6, 300e6))
    assert difference == pytest.approx(expected_db, abs=3 * error)
    assert 0.1 < error < 0.3


def test_band_ratio_outside_the_noise_run_fails():
    frequency = np.arange(0, 1e9, 0.5e6)
    with pytest.raises(NoiseBenchError, match="does not span"):
        noise_bench.band_ratio(frequency, np.ones_like(frequency), np.array([50e6, 400e6]), np.ones(2), (20e6, 300e6))


def test_band_ratio_needs_bins():
    frequency = np.arange(0, 1e9, 50e6)
    with pytest.raises(NoiseBenchError, match="bins"):
        noise_bench.band_ratio(frequency, np.ones_like(frequency), np.array([0, 1e9]), np.ones(2), (20e6, 300e6))


# DECKS

def test_localise_swaps_the_cell_and_the_iq_fixture(tmp_path):
    template = tmp_path / "deck.sp"
    template.write_text("Test deck\n.include cells/oshmix.sp\n.include benches/noise_fixture.sp\n"
                        ".include benches/tank_wire_loads.sp\n.end\n")
    single = noise_bench.localise(template, ["/h.spice", "/n.spice"], "oshmix").splitlines()
    assert single[1:3] == [".include /h.spice", ".include /n.spice"]
    assert single[3].endswith("/benches/noise_fixture.sp") and single[3].startswith(".include /")
    iq = noise_bench.localise(template, ["/h.spice", "/n.spice"], "oshmix_iq").splitlines()
    assert iq[3].endswith("/benches/noise_fixture_iq.sp") and iq[4].endswith("/benches/tank_wire_loads_iq.sp")


def test_localise_needs_the_cell_line(tmp_path):
    template = tmp_path / "deck.sp"
    template.write_text("Test deck\n.include cells/quad.sp\n.end\n")
    with pytest.raises(NoiseBenchError, match="no '.include cells/oshmix.sp' line"):
        noise_bench.localise(template, [], "oshmix")


def test_setup_sets_mode_and_lo(tmp_path):
    noise_bench.setup(tmp_path, "lp", 0, ["Rtest a 0 1"], {"ts": "1e-12"})
    text = (tmp_path / "noise_setup.sp").read_text()
    assert ".param hl=0\n" in text and ".param lo_on=0\n" in text
    assert "Rtest a 0 1\n" in text and "set ts = 1e-12\n" in text
    noise_bench.setup(tmp_path, "hl", 1)
    text = (tmp_path / "noise_setup.sp").read_text()
    assert ".param hl=1\n" in text and ".control" not in text


# COMMAND

def test_outside_signoff_fails(monkeypatch, capsys):
    for name in ("DIR", "HEADER", "NETLIST"):
        monkeypatch.delenv(f"SIGNOFF_{name}", raising=False)
    assert noise_bench.main([]) == 1
    assert "not a signoff run" in capsys.readouterr().err


def test_unknown_mode_fails(monkeypatch, capsys, tmp_path):
    for name in ("HEADER", "NETLIST"):
        (tmp_path / name).write_text("* empty\n")
        monkeypatch.setenv(f"SIGNOFF_{name}", str(tmp_path / name))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert noise_bench.main(["--modes", "lp,xx"]) == 1
    assert "unknown mode xx" in capsys.readouterr().err
