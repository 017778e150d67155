#!/usr/bin/env python3
import argparse
import math
import sys
from pathlib import Path

from figure_table import RecordError, read_run

GROUPS = ("source", "coils", "pair_cascodes", "quad_sinks", "switches", "if_loads", "followers")
DB_TO_SHARE = math.log(10.0) / 10.0  # a small error in dB over this is a relative error
AGREEMENT = 2.0  # standard errors between the groups' sum and the all-generator run


def factor(folder, mode):
    """Noise factor (linear) of one run and its standard error."""
    try:
        figures = read_run(folder)
    except (OSError, ValueError):
        raise RecordError(f"{folder}: unreadable figures")
    if figures is None:
        raise RecordError(f"{folder}: no figures")
    names = (f"nf_dsb_{mode}_db", f"nf_error_{mode}_db")
    missing = [name for name in names if name not in figures]
    if missing:
        raise RecordError(f"{folder}: no {', '.join(missing)}")
    value_db, error_db = (figures[name] for name in names)
    if not (math.isfinite(value_db) and math.isfinite(error_db)) or error_db < 0:
        raise RecordError(f"{folder}: {value_db} dB with an error of {error_db} dB")
    value = 10 ** (value_db / 10)
    return value, value * error_db * DB_TO_SHARE


def table(runs, total_run, corner, mode, group_prefix):
    total, total_error = factor(total_run, mode)
    rows = [(group, *factor(runs / f"{group_prefix}{group}" / corner, mode)) for group in GROUPS]
    added = sum(row[1] for row in rows)
    added_error = math.sqrt(sum(row[2] ** 2 for row in rows))
    return total, total_error, rows, added, added_error


def main(argv=None):
    parser = argparse.ArgumentParser(description="each generator group's share of the noise factor")
    parser.add_argument("--runs", type=Path, required=True, help="spec folder of the groups' signoff sim")
    parser.add_argument("--total", type=Path, required=True, help="run folder of the all-generator run")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--mode", default="lp")
    parser.add_argument("--prefix", default="noise_group_", help="prefix of each group's bench")
    options = parser.parse_args(argv)
    try:
        total, total_error, rows, added, added_error = table(options.runs, options.total, options.corner,
                                                             options.mode, options.prefix)
    except RecordError as error:
        print(f"noise_contributors: error: {error}", file=sys.stderr)
        return 1

    print(f"{'group':<16}{'F share':>10}{'error':>9}{'of total':>10}")
    for group, value, error in sorted(rows, key=lambda row: -row[1]):
        print(f"{group:<16}{value:>10.4f}{error:>9.4f}{100 * value / total:>9.1f}%")
    print(f"{'sum of groups':<16}{added:>10.4f}{added_error:>9.4f}")
    print(f"{'all generators':<16}{total:>10.4f}{total_error:>9.4f}   ({10 * math.log10(total):.2f} dB)")
    combined = math.hypot(total_error, added_error)
    apart = abs(added - total) / combined
    print(f"sum minus all: {added - total:+.4f}, {apart:.2f} standard errors (limit {AGREEMENT:g})")
    if apart > AGREEMENT:
        print(f"noise_contributors: error: the groups add to {added:.4f}, the all-generator run gives "
              f"{total:.4f}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
