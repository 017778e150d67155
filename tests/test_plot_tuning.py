import sys
from pathlib import Path

import pytest

from synthetic import IF_HZ, NS, tone, uneven_time, write

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import plot_tuning  # noqa: E402
from figure_table import RecordError  # noqa: E402
from measure import tuning  # noqa: E402

TOP_DB = {"lp": 12.0, "hl": 13.0}


def gain_db(mode, mhz, peak_mhz):
    return TOP_DB[mode] - ((mhz - peak_mhz) / 300.0) ** 2


def runs(folder, peaks, skip=None, header="* oshmix, extracted by Magic"):
    # Records start at 28 ns like the deck's, which keeps the test short.
    run = folder / "tuning" / "tt"
    run.mkdir(parents=True)
    time = 28 * NS + uneven_time(22 * NS, mean_step=5e-12)
    for mode in plot_tuning.MODES:
        for mhz in tuning.FREQUENCIES_MHZ:
            if (mode, mhz) == skip:
                continue
            rf_hz = mhz * 1e6
            gain = 10 ** (gain_db(mode, mhz, peaks[mode]) / 20)
            vrf = tone(time, 0.01, rf_hz, 0.4)
            vif = tone(time, 0.01 * gain, IF_HZ, -0.7) + tone(time, 0.005, rf_hz - IF_HZ) + 0.02
            write(run / f"tuning_{mode}_{mhz}.txt", time, vrf=vrf, vif=vif)
    (run / "cells.spice").write_text(f"* The cells of bench tuning\n{header}\n")
    return folder


@pytest.mark.parametrize("peak_lp, peak_hl", [(2430, 2310), (2310, 2430)])
def test_peaks_and_gains_by_mode(tmp_path, peak_lp, peak_hl):
    curves = plot_tuning.collect(runs(tmp_path, {"lp": peak_lp, "hl": peak_hl}))
    assert curves["lp"]["peak_mhz"] == pytest.approx(peak_lp, abs=3)
    assert curves["hl"]["peak_mhz"] == pytest.approx(peak_hl, abs=3)
    assert curves["lp"]["peak_db"] == pytest.approx(12.0, abs=0.05)
    assert curves["hl"]["peak_db"] == pytest.approx(13.0, abs=0.05)
    assert curves["lp"]["operating_db"] == pytest.approx(gain_db("lp", 2400, peak_lp), abs=0.05)
    assert curves["hl"]["gains"][0] == pytest.approx(gain_db("hl", 2000, peak_hl), abs=0.05)
    assert curves["lp"]["gains"][-1] == pytest.approx(gain_db("lp", 2800, peak_lp), abs=0.05)


def test_missing_record_fails(tmp_path):
    with pytest.raises(RecordError, match="tuning_hl_2550.txt"):
        plot_tuning.collect(runs(tmp_path, {"lp": 2400, "hl": 2400}, skip=("hl", 2550)))


def test_garbled_record_fails(tmp_path, capsys):
    runs(tmp_path, {"lp": 2400, "hl": 2400})
    record = tmp_path / "tuning" / "tt" / "tuning_lp_2400.txt"
    lines = record.read_text().splitlines()[:50]
    record.write_text("\n".join(lines) + "\n3.1e-08 0.01\n")
    assert plot_tuning.main(["--runs", str(tmp_path), "--output", str(tmp_path / "tuning.png")]) == 1
    assert "tuning_lp_2400.txt:51: 2 fields" in capsys.readouterr().err
    assert not (tmp_path / "tuning.png").exists()


def test_peak_at_the_sweep_edge_fails(tmp_path):
    with pytest.raises(RecordError, match="edge of the sweep"):
        plot_tuning.collect(runs(tmp_path, {"lp": 2400, "hl": 1900}))


def test_missing_runs_fail(tmp_path):
    with pytest.raises(RecordError, match="no tuning run"):
        plot_tuning.collect(tmp_path / "absent")


def test_source_from_the_run(tmp_path):
    peaks = {"lp": 2400, "hl": 2400}
    assert plot_tuning.netlist_source(runs(tmp_path / "layout", peaks)) == "extracted layout"
    assert plot_tuning.netlist_source(runs(tmp_path / "schematic", peaks, header="* oshmix")) == "schematic"


def test_plot_written(tmp_path, capsys):
    output = tmp_path / "tuning.png"
    runs(tmp_path / "spec", {"lp": 2380, "hl": 2450})
    assert plot_tuning.main(["--runs", str(tmp_path / "spec"), "--output", str(output)]) == 0
    assert 0 < output.stat().st_size < 100_000
    assert "extracted layout" in capsys.readouterr().out
