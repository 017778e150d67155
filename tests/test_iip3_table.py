import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import iip3_table  # noqa: E402

TRANSISTOR = "iip3_low_dbm = -2.9\niip3_high_dbm = -2.8\nim3_slope = 3.0\nfund_slope = 1.0\n"
MODEL = "gain_lp_db = 12.5\niip3_hl_dbm = -1.4\niip3_hl_cubic_dbm = -1.3\n"


def write(folder, transistor=TRANSISTOR, model=MODEL):
    paths = folder / "post.log", folder / "command.log"
    paths[0].write_text(transistor)
    paths[1].write_text(model)
    return ["--transistor", str(paths[0]), "--model", str(paths[1])]


def test_difference_has_the_sign_of_model_minus_transistors(tmp_path, capsys):
    assert iip3_table.main(write(tmp_path)) == 0
    assert "model minus transistors: +1.50 dB" in capsys.readouterr().out


def test_swapped_inputs_give_the_opposite_sign():
    transistor = {"iip3_low_dbm": -1.4}
    assert iip3_table.compare(transistor, {"iip3_hl_dbm": -2.9}) == -1.5


def test_missing_file_fails(tmp_path, capsys):
    arguments = write(tmp_path)
    (tmp_path / "command.log").unlink()
    assert iip3_table.main(arguments) == 1
    assert "missing" in capsys.readouterr().err


def test_missing_figure_fails(tmp_path, capsys):
    assert iip3_table.main(write(tmp_path, model="gain_lp_db = 12.5\n")) == 1
    assert "no iip3_hl_dbm" in capsys.readouterr().err


def test_garbled_line_fails(tmp_path, capsys):
    assert iip3_table.main(write(tmp_path, transistor=TRANSISTOR + "iip3 is about -3\n")) == 1
    assert "unparsed line" in capsys.readouterr().err
