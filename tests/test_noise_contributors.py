import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import noise_contributors  # noqa: E402

GROUPS = noise_contributors.GROUPS


def write(folder, total_db, shares, error_db=0.1, mode="lp"):
    """Command logs of an all-generator run and of one run a group, each group's noise factor
    the given share of the total's."""
    total = folder / "corners" / "noise_long" / "tt"
    total.mkdir(parents=True)
    (total / "command.log").write_text(f"nf_dsb_{mode}_db = {total_db}\nnf_error_{mode}_db = {error_db}\n")
    factor = 10 ** (total_db / 10)
    for group, share in zip(GROUPS, shares):
        run = folder / "groups" / f"noise_group_{group}" / "tt"
        run.mkdir(parents=True)
        value_db = 10 * math.log10(share * factor)
        (run / "command.log").write_text(f"nf_dsb_{mode}_db = {value_db}\nnf_error_{mode}_db = {error_db}\n")
    return ["--runs", str(folder / "groups"), "--total", str(total)]


SHARES = [0.40, 0.05, 0.35, 0.06, 0.05, 0.06, 0.03]


def test_groups_that_add_up_pass(tmp_path, capsys):
    assert noise_contributors.main(write(tmp_path, 4.0, SHARES)) == 0
    output = capsys.readouterr().out
    lines = output.splitlines()
    assert lines[1].startswith("source") and lines[2].startswith("pair_cascodes")
    assert "40.0%" in lines[1] and "35.0%" in lines[2]


@pytest.mark.parametrize("scale", [2.0, 0.5])
def test_groups_off_by_a_factor_of_two_fail(tmp_path, capsys, scale):
    arguments = write(tmp_path, 4.0, [share * scale for share in SHARES], error_db=0.2)
    assert noise_contributors.main(arguments) == 1
    assert "the groups add to" in capsys.readouterr().err


@pytest.mark.parametrize("shares", [SHARES, SHARES[::-1]])
def test_largest_group_comes_first_in_either_order(tmp_path, capsys, shares):
    assert noise_contributors.main(write(tmp_path, 4.0, shares)) == 0
    first = capsys.readouterr().out.splitlines()[1].split()[0]
    assert first == GROUPS[shares.index(max(shares))]


def test_missing_group_fails(tmp_path, capsys):
    arguments = write(tmp_path, 4.0, SHARES)
    (tmp_path / "groups" / "noise_group_switches" / "tt" / "command.log").unlink()
    assert noise_contributors.main(arguments) == 1
    assert "noise_group_switches/tt: no figures" in capsys.readouterr().err


def test_garbled_log_fails(tmp_path, capsys):
    arguments = write(tmp_path, 4.0, SHARES)
    (tmp_path / "groups" / "noise_group_coils" / "tt" / "command.log").write_text("nf_dsb_lp_db 1.2\n")
    assert noise_contributors.main(arguments) == 1
    assert "unparsed line" in capsys.readouterr().err


def test_other_mode_fails(tmp_path, capsys):
    arguments = write(tmp_path, 4.0, SHARES, mode="hl")
    assert noise_contributors.main(arguments) == 1
    assert "no nf_dsb_lp_db" in capsys.readouterr().err
