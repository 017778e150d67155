import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import figure_table  # noqa: E402


def post(spec, bench, corner, text):
    folder = spec / bench / corner
    folder.mkdir(parents=True)
    (folder / "post.log").write_text(text)


def test_figures_by_corner(tmp_path):
    post(tmp_path, "conversion", "tt", "gain_lp_db = 11.5\ngain_hl_db = 12.5\n")
    post(tmp_path, "conversion", "hot", "gain_lp_db = 8.25\ngain_hl_db = 9.5\n")
    text, failed = figure_table.rst(figure_table.collect(tmp_path, ["tt", "hot"]), ["tt", "hot"])
    assert failed == 0
    lines = text.splitlines()
    row = lines.index("   * - conversion.gain_lp_db")
    assert lines[row + 1:row + 3] == ["     - 11.5", "     - 8.25"]


def test_failed_run_is_recorded_and_counted(tmp_path):
    post(tmp_path, "headroom", "tt", "sink_margin_v = 0.3\n")
    (tmp_path / "headroom" / "cold").mkdir()
    text, failed = figure_table.rst(figure_table.collect(tmp_path, ["tt", "cold"]), ["tt", "cold"])
    assert failed == 1
    assert "     - run failed" in text
    assert figure_table.main([str(tmp_path), "tt", "cold"]) == 1


def test_garbled_post_fails(tmp_path):
    post(tmp_path, "power", "tt", "power_hl_mw = 22.7\nTraceback (most recent call last):\n")
    with pytest.raises(figure_table.RecordError, match="unparsed line"):
        figure_table.collect(tmp_path, ["tt"])


def test_missing_run_folder_fails(tmp_path):
    assert figure_table.main([str(tmp_path / "absent"), "tt"]) == 1


def test_text_columns(tmp_path):
    post(tmp_path, "power", "tt", "power_hl_mw = 22.51\npower_lp_mw = 18.44\n")
    post(tmp_path, "conversion", "tt", "gain_lp_db = 12.54\n")
    output, failed = figure_table.text(figure_table.collect(tmp_path, ["tt"]), ["tt"])
    assert failed == 0
    lines = output.splitlines()
    assert lines[0].split() == ["figure", "tt"]
    assert lines[1].split() == ["conversion.gain_lp_db", "12.54"]
    assert lines[3].split() == ["power.power_lp_mw", "18.44"]


def test_text_counts_failed_runs(tmp_path):
    post(tmp_path, "power", "tt", "power_hl_mw = 22.51\n")
    (tmp_path / "mode" / "tt").mkdir(parents=True)
    output, failed = figure_table.text(figure_table.collect(tmp_path, ["tt"]), ["tt"])
    assert failed == 1
    assert output.splitlines()[1].split() == ["mode", "run", "failed"]
    assert figure_table.main(["--text", str(tmp_path), "tt"]) == 1


def samples(spec, bench, corner, values):
    for number, value in enumerate(values, start=1):
        post(spec, bench, f"{corner}_temp_-40_sample_{number}", f"offset_mv = {value}\n")


@pytest.mark.parametrize("values", [[6.5, 2.25, 4.0], [2.25, 4.0, 6.5]])
def test_samples_give_their_range_either_order(tmp_path, values):
    samples(tmp_path, "offset", "tt", values)
    output, failed = figure_table.text(figure_table.collect(tmp_path, ["tt"]), ["tt"])
    assert failed == 0
    assert output.splitlines()[1].split() == ["offset.offset_mv", "2.25..6.5", "(3", "samples)"]


def test_samples_of_another_corner_are_not_read(tmp_path):
    samples(tmp_path, "offset", "slow", [3.0])
    output, failed = figure_table.text(figure_table.collect(tmp_path, ["tt"]), ["tt"])
    assert failed == 1


def test_sample_without_figures_fails_the_corner(tmp_path):
    samples(tmp_path, "offset", "tt", [3.0, 4.0])
    (tmp_path / "offset" / "tt_temp_-40_sample_2" / "post.log").write_text("")
    output, failed = figure_table.text(figure_table.collect(tmp_path, ["tt"]), ["tt"])
    assert failed == 1


def test_garbled_sample_fails(tmp_path):
    samples(tmp_path, "offset", "tt", [3.0])
    (tmp_path / "offset" / "tt_temp_-40_sample_1" / "post.log").write_text("offset_mv = 3.0\nerror\n")
    assert figure_table.main(["--text", str(tmp_path), "tt"]) == 1


def test_missing_bench_fails(tmp_path):
    post(tmp_path, "power", "tt", "power_hl_mw = 22.51\n")
    assert figure_table.main(["--text", str(tmp_path), "tt", "--benches", "power", "mode"]) == 1
    assert figure_table.main(["--text", str(tmp_path), "tt", "--benches", "power"]) == 0


def test_command_bench_figures(tmp_path):
    folder = tmp_path / "model" / "tt"
    folder.mkdir(parents=True)
    (folder / "command.log").write_text("gain_error_lp_db = 0.16\ngain_lp_db = 12.58\n")
    output, failed = figure_table.text(figure_table.collect(tmp_path, ["tt"], ["model"]), ["tt"])
    assert failed == 0
    assert output.splitlines()[1].split() == ["model.gain_error_lp_db", "0.16"]


def test_garbled_command_log_fails(tmp_path):
    folder = tmp_path / "model" / "tt"
    folder.mkdir(parents=True)
    (folder / "command.log").write_text("gain_lp_db = 12.58\nTraceback (most recent call last):\n")
    assert figure_table.main(["--text", str(tmp_path), "tt"]) == 1


def test_two_spec_folders_make_one_table(tmp_path):
    nominal, samples = tmp_path / "nominal", tmp_path / "samples"
    post(nominal, "power", "tt", "power_hl_mw = 22.51\n")
    for sample, offset in ((1, "4.5"), (2, "-6.25")):
        post(samples, "offset", f"tt_temp_85_sample_{sample}", f"offset_mv = {offset}\n")
    argv = ["--text", str(nominal), "tt", "--more", str(samples), "--benches", "power", "offset"]
    assert figure_table.main(argv) == 0
    table = figure_table.collect(nominal, ["tt"], ["power", "offset"], [samples])
    output, failed = figure_table.text(table, ["tt"])
    assert failed == 0
    assert output.splitlines()[1].split() == ["offset.offset_mv", "-6.25..4.5", "(2", "samples)"]
    assert output.splitlines()[2].split() == ["power.power_hl_mw", "22.51"]


def test_bench_in_two_spec_folders_fails(tmp_path):
    post(tmp_path / "a", "power", "tt", "power_hl_mw = 22.51\n")
    post(tmp_path / "b", "power", "tt", "power_hl_mw = 11.25\n")
    with pytest.raises(figure_table.RecordError, match="more than one folder"):
        figure_table.collect(tmp_path / "a", ["tt"], more=[tmp_path / "b"])


def test_missing_further_spec_folder_fails(tmp_path):
    post(tmp_path / "a", "power", "tt", "power_hl_mw = 22.51\n")
    assert figure_table.main(["--text", str(tmp_path / "a"), "tt", "--more", str(tmp_path / "absent")]) == 1


def test_other_core_beside(tmp_path):
    single, iq = tmp_path / "single", tmp_path / "iq"
    post(single, "mixed", "tt", "gain_hg_db = 12.5\n")
    post(single, "mixed", "slow", "gain_hg_db = 14.25\n")
    post(iq, "mixed", "tt", "gain_hg_db = 11.75\ngain_vif_i_hg_db = 11.8\n")
    argv = ["--text", str(single), "tt", "slow", "--beside", "iq_tt", str(iq), "tt"]
    assert figure_table.main(argv) == 0
    table = figure_table.beside(figure_table.collect(single, ["tt", "slow"]), "iq_tt", iq, "tt")
    lines = figure_table.text(table, ["tt", "slow", "iq_tt"])[0].splitlines()
    assert lines[0].split() == ["figure", "tt", "slow", "iq_tt"]
    assert lines[1].split() == ["mixed.gain_hg_db", "12.5", "14.25", "11.75"]
    assert lines[2].split() == ["mixed.gain_vif_i_hg_db", "not", "printed", "not", "printed", "11.8"]


def test_other_core_without_the_bench_fails(tmp_path):
    post(tmp_path / "single", "mixed", "tt", "gain_hg_db = 12.5\n")
    post(tmp_path / "iq", "iq_mixed", "tt", "gain_hg_db = 11.75\n")
    argv = ["--text", str(tmp_path / "single"), "tt", "--beside", "iq_tt", str(tmp_path / "iq"), "tt"]
    assert figure_table.main(argv) == 1


def test_failed_run_beside_is_counted(tmp_path):
    post(tmp_path / "single", "mixed", "tt", "gain_hg_db = 12.5\n")
    (tmp_path / "iq" / "mixed" / "tt").mkdir(parents=True)
    argv = ["--text", str(tmp_path / "single"), "tt", "--beside", "iq_tt", str(tmp_path / "iq"), "tt"]
    assert figure_table.main(argv) == 1
