#!/usr/bin/env python3
import argparse
import math
import sys
from pathlib import Path

from figure_table import RecordError, read_post

ROOT = Path(__file__).resolve().parents[1]
RUNS = ROOT / "build" / "signoff" / "iip2"
SCHEMATIC = RUNS / "nominal" / "spec" / "iip2" / "tt" / "post.log"
EXTRACTED = RUNS / "conversion" / "spec" / "conversion" / "tt" / "post.log"
LIMIT_DB = 0.3


def gain(path, name):
    if not path.is_file():
        raise RecordError(f"{path}: missing")
    try:
        figures = read_post(path)
    except ValueError:
        raise RecordError(f"{path}: a figure that is not a number")
    if name not in figures:
        raise RecordError(f"{path}: no {name}")
    if not math.isfinite(figures[name]):
        raise RecordError(f"{path}: {name} is not a number")
    return figures[name]


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="HL gain of the schematic with its tank wire loads beside the extracted core's, tt")
    parser.add_argument("--schematic", type=Path, default=SCHEMATIC,
                        help="post.log of the nominal intercept run (gain_db)")
    parser.add_argument("--extracted", type=Path, default=EXTRACTED,
                        help="post.log of the extracted conversion run (gain_hl_db)")
    parser.add_argument("--limit-db", type=float, default=LIMIT_DB, help="largest difference (default: %(default)s)")
    options = parser.parse_args(argv)
    try:
        schematic = gain(options.schematic, "gain_db")
        extracted = gain(options.extracted, "gain_hl_db")
    except RecordError as error:
        print(f"wire_load_gain: error: {error}", file=sys.stderr)
        return 1

    difference = schematic - extracted
    print(f"schematic with tank wire loads, nominal: {schematic:.3f} dB ({options.schematic})")
    print(f"extracted core:                          {extracted:.3f} dB ({options.extracted})")
    print(f"schematic minus extracted: {difference:+.3f} dB (limit {options.limit_db:g} dB)")
    if abs(difference) > options.limit_db:
        print(f"wire_load_gain: error: the gains differ by {abs(difference):.3f} dB, "
              f"more than {options.limit_db:g} dB", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
