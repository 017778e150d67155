import subprocess
import sys
from pathlib import Path

import pytest

CELLS = Path(__file__).resolve().parents[1] / "cells"

GENERATED = [
    ("quad.py", ["--rows", "2"], "quad.sp"),
    ("quad.py", ["--rows", "1"], "quad_half.sp"),
    ("if_load.py", ["--scale", "1"], "if_load.sp"),
    ("if_load.py", ["--scale", "2"], "if_load_double.sp"),
    ("if_buffer.py", ["--sink-fingers", "24"], "if_buffer.sp"),
    ("if_buffer.py", ["--sink-fingers", "18"], "if_buffer_iq.sp"),
]


def typed_out(script, options):
    result = subprocess.run([sys.executable, script, *options], cwd=CELLS, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    return result.stdout


@pytest.mark.parametrize("script, options, netlist", GENERATED)
def test_committed_netlist_equals_its_script(script, options, netlist):
    assert (CELLS / netlist).read_text() == typed_out(script, options)


def test_half_quad_halves_the_sinks_and_switches():
    full = typed_out("quad.py", ["--rows", "2"])
    half = typed_out("quad.py", ["--rows", "1"])
    assert full.count("XMsw_") == 8 and half.count("XMsw_") == 4
    assert "W=240 nf=24" in full and "W=120 nf=12" in half
    assert full.count("XCrf_") == 4 and half.count("XCrf_") == 2


def test_unknown_variant_is_refused():
    result = subprocess.run([sys.executable, "quad.py", "--rows", "3"], cwd=CELLS, capture_output=True)
    assert result.returncode != 0
