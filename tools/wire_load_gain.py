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
        description="gains of the schematic with its tank wire loads beside the extracted core's, tt")
    parser.add_argument("--schematic", type=Path, default=SCHEMATIC,
                        help="post.log of the schematic run (default: the nominal intercept run)")
    parser.add_argument("--extracted", type=Path, default=EXTRACTED,
                        help="post.log of the extracted run (default: the conversion run)")
    parser.add_argument("--figure", action="append", metavar="SCHEMATIC[=EXTRACTED]",
                        help="figure names to compare, repeatable (default: gain_db=gain_hl_db)")
    parser.add_argument("--limit-db", type=float, default=LIMIT_DB, help="largest difference (default: %(default)s)")
    options = parser.parse_args(argv)
    pairs = [tuple(pair.split("=", 1)) if "=" in pair else (pair, pair)
             for pair in options.figure or ["gain_db=gain_hl_db"]]
    try:
        rows = [(schematic, gain(options.schematic, schematic), gain(options.extracted, extracted))
                for schematic, extracted in pairs]
    except RecordError as error:
        print(f"wire_load_gain: error: {error}", file=sys.stderr)
        return 1

    print(f"schematic with tank wire loads: {options.schematic}")
    print(f"extracted core:                 {options.extracted}")
    print(f"{'figure':<22}{'schematic':>11}{'extracted':>11}{'difference':>12}")
    status = 0
    for name, schematic, extracted in rows:
        difference = schematic - extracted
        print(f"{name:<22}{schematic:>9.3f} dB{extracted:>9.3f} dB{difference:>+9.3f} dB")
        if abs(difference) > options.limit_db:
            print(f"wire_load_gain: error: {name}: the gains differ by {abs(difference):.3f} dB, "
                  f"more than {options.limit_db:g} dB", file=sys.stderr)
            status = 1
    return status


if __name__ == "__main__":
    sys.exit(main())
