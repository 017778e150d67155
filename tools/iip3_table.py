#!/usr/bin/env python3
import argparse
import sys
from pathlib import Path

from figure_table import RecordError, read_post

ROOT = Path(__file__).resolve().parents[1]
TRANSISTOR = ROOT / "build" / "signoff" / "twotone.sim.twotone" / "spec" / "twotone" / "tt" / "post.log"
MODEL = ROOT / "build" / "signoff" / "oshmix.sim.model" / "spec" / "model" / "tt" / "command.log"
TRANSISTOR_NAMES = ("iip3_low_dbm", "iip3_high_dbm", "im3_slope", "fund_slope")
MODEL_NAMES = ("iip3_hl_dbm", "iip3_hl_cubic_dbm")


def figures(path, names):
    if not path.is_file():
        raise RecordError(f"{path}: missing")
    values = read_post(path)
    missing = [name for name in names if name not in values]
    if missing:
        raise RecordError(f"{path}: no {', '.join(missing)}")
    return {name: values[name] for name in names}


def compare(transistor, model):
    """Model IIP3 less the transistors' at the low level, where both sit on the slope-3 line."""
    return model["iip3_hl_dbm"] - transistor["iip3_low_dbm"]


def main(argv=None):
    parser = argparse.ArgumentParser(description="IIP3 of the extracted transistors beside the model's, HL, tt")
    parser.add_argument("--transistor", type=Path, default=TRANSISTOR, help="post.log of the two-tone bench")
    parser.add_argument("--model", type=Path, default=MODEL, help="command.log of the model bench")
    options = parser.parse_args(argv)
    try:
        transistor = figures(options.transistor, TRANSISTOR_NAMES)
        model = figures(options.model, MODEL_NAMES)
    except RecordError as error:
        print(f"iip3_table: error: {error}", file=sys.stderr)
        return 1
    print("| figure | extracted transistors | model |")
    print("|---|---|---|")
    print(f"| IIP3, -34 dBm a tone | {transistor['iip3_low_dbm']:.2f} dBm | {model['iip3_hl_dbm']:.2f} dBm |")
    print(f"| IIP3, -28 dBm a tone | {transistor['iip3_high_dbm']:.2f} dBm | |")
    print(f"| IIP3 of the fitted cubic alone | | {model['iip3_hl_cubic_dbm']:.2f} dBm |")
    print(f"| IM3 slope | {transistor['im3_slope']:.2f} dB/dB | |")
    print(f"model minus transistors: {compare(transistor, model):+.2f} dB")
    return 0


if __name__ == "__main__":
    sys.exit(main())
