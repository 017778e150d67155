import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import abs_max_table  # noqa: E402

LEVELS = {"tt": -8.0, "slow": -9.0, "fast": -7.0}


def run(spec, bench, corner, hl, level, device=13):
    folder = spec / bench / f"{corner}_hl_{hl:.1f}"
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text("* deck\n")
    record = "abs_max.txt" if bench == "abs_max" else "iq_abs_max.txt"
    (folder / record).write_text("time\n")
    if level is None:
        (folder / "post.log").write_text("measure.abs_max: error: no device passed 1.95 V up to 9.50 dBm\n")
        return
    (folder / "post.log").write_text(
        f"abs_max_dbm = {level}\nabs_max_device = {device}\nabs_max_vgs = 0\nabs_max_step_v = 2.1\n"
        "peak_first_v = 1.8\npeak_last_v = 3.7\npower_first_dbm = -26.5\npower_last_dbm = 9.5\n")


def every_run(spec, lowest=None):
    for bench in abs_max_table.BENCHES:
        for corner, level in LEVELS.items():
            for hl in (0, 1):
                low = lowest if (bench, corner, hl) == ("iq_abs_max", "slow", 1) else None
                run(spec, bench, corner, hl, low if low is not None else level + hl)


def test_table_names_the_lowest(tmp_path, capsys):
    every_run(tmp_path, lowest=-11.25)
    assert abs_max_table.main([str(tmp_path)]) == 0
    output = capsys.readouterr().out
    assert "xgm.XMcas_p1" in output
    assert output.splitlines()[-1] == ("absolute maximum RF input = -11.25 dBm at the pins "
                                      "(oshmix_iq, HL, slow, xgm.XMcas_p1 vds)")
    assert len(output.splitlines()) == 14


def test_failed_run_is_shown_and_fails(tmp_path, capsys):
    every_run(tmp_path)
    folder = tmp_path / "abs_max" / "fast_hl_0.0"
    for path in folder.iterdir():
        path.unlink()
    folder.rmdir()
    run(tmp_path, "abs_max", "fast", 0, None)
    assert abs_max_table.main([str(tmp_path)]) == 1
    captured = capsys.readouterr()
    assert "no device passed 1.95 V" in captured.out
    assert "1 runs gave no level" in captured.err


def test_missing_run_fails(tmp_path, capsys):
    every_run(tmp_path)
    folder = tmp_path / "iq_abs_max" / "tt_hl_1.0"
    for path in folder.iterdir():
        path.unlink()
    folder.rmdir()
    assert abs_max_table.main([str(tmp_path)]) == 1
    assert "no run of iq_abs_max HL tt" in capsys.readouterr().err
