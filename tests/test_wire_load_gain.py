import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import wire_load_gain  # noqa: E402


def write(folder, schematic=13.39, extracted=13.47, schematic_post=None, extracted_post=None):
    nominal = folder / "hl" / "spec" / "iip2" / "tt"
    nominal.mkdir(parents=True)
    if schematic_post is None:
        schematic_post = f"gain_db = {schematic}\niip2_at_least_dbm = 92.5\nlo_rf_db = 170.1\n"
    (nominal / "post.log").write_text(schematic_post)
    conversion = folder / "conversion" / "spec" / "conversion" / "tt"
    conversion.mkdir(parents=True)
    if extracted_post is None:
        extracted_post = f"gain_lp_db = 9.546\ngain_hl_db = {extracted}\ngain_min_db = 9.546\n"
    (conversion / "post.log").write_text(extracted_post)
    return ["--schematic", str(nominal / "post.log"), "--extracted", str(conversion / "post.log")]


def failed(code, capsys, *words):
    captured = capsys.readouterr()
    assert code != 0
    for word in words:
        assert word in captured.err


def test_difference_is_schematic_minus_extracted(tmp_path, capsys):
    assert wire_load_gain.main(write(tmp_path, 13.39, 13.47)) == 0
    output = capsys.readouterr().out
    assert "-0.080 dB" in output and "+0.080 dB" not in output
    assert "13.390 dB" in output and "13.470 dB" in output


@pytest.mark.parametrize("schematic, extracted", [(13.80, 13.47), (13.47, 13.80)])
def test_more_than_the_limit_fails_either_way(tmp_path, capsys, schematic, extracted):
    failed(wire_load_gain.main(write(tmp_path, schematic, extracted)), capsys, "differ by 0.330 dB")


def test_just_inside_the_limit_passes(tmp_path):
    assert wire_load_gain.main(write(tmp_path, 13.75, 13.47)) == 0


def test_missing_schematic_figure_fails(tmp_path, capsys):
    arguments = write(tmp_path, schematic_post="iip2_at_least_dbm = 92.5\n")
    failed(wire_load_gain.main(arguments), capsys, "no gain_db")


def test_missing_extracted_figure_fails(tmp_path, capsys):
    arguments = write(tmp_path, extracted_post="gain_lp_db = 9.546\ngain_min_db = 9.546\n")
    failed(wire_load_gain.main(arguments), capsys, "no gain_hl_db")


@pytest.mark.parametrize("side", [1, 3])
def test_missing_run_fails(tmp_path, capsys, side):
    arguments = write(tmp_path)
    Path(arguments[side]).unlink()
    failed(wire_load_gain.main(arguments), capsys, "post.log: missing")


def test_garbled_post_log_fails(tmp_path, capsys):
    arguments = write(tmp_path, extracted_post="gain_hl_db = 13.47\ngain_hl_db 13.5\n")
    failed(wire_load_gain.main(arguments), capsys, "unparsed line")


@pytest.mark.parametrize("value", ["nan3", "nan"])
def test_figure_not_a_number_fails(tmp_path, capsys, value):
    arguments = write(tmp_path, schematic_post=f"gain_db = {value}\n")
    failed(wire_load_gain.main(arguments), capsys, "not a number")


@pytest.mark.parametrize("rf, image, failing", [(9.10, 8.50, "gain_image_lp_db"), (9.40, 8.20, "gain_rf_lp_db")])
def test_every_named_figure_is_compared(tmp_path, capsys, rf, image, failing):
    nominal, extracted = tmp_path / "schematic.log", tmp_path / "extracted.log"
    nominal.write_text(f"gain_rf_lp_db = {rf}\ngain_image_lp_db = {image}\n")
    extracted.write_text("gain_rf_lp_db = 9.0\ngain_image_lp_db = 8.1\n")
    arguments = ["--schematic", str(nominal), "--extracted", str(extracted),
                 "--figure", "gain_rf_lp_db", "--figure", "gain_image_lp_db"]
    code = wire_load_gain.main(arguments)
    captured = capsys.readouterr()
    assert code == 1
    assert f"{failing}: the gains differ" in captured.err
    assert captured.err.count("the gains differ") == 1
