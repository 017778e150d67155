#!/usr/bin/env python3
import argparse
import re
import sys
from pathlib import Path

FIGURE = re.compile(r"^(\w+) = (\S+)$")


class RecordError(Exception):
    pass


def read_post(path):
    figures = {}
    for line in path.read_text().splitlines():
        match = FIGURE.match(line.strip())
        if not match:
            raise RecordError(f"{path}: unparsed line '{line.strip()[:60]}'")
        figures[match.group(1)] = float(match.group(2))
    return figures


def collect(spec, corners):
    """Figures by bench, figure name and corner. A run without figures is None."""
    if not spec.is_dir():
        raise RecordError(f"{spec}: no run folder")
    table = {}
    benches = sorted(folder for folder in spec.iterdir() if folder.is_dir())
    if not benches:
        raise RecordError(f"{spec}: no bench runs")
    for bench in benches:
        results = {}
        for corner in corners:
            post = bench / corner / "post.log"
            results[corner] = read_post(post) if post.is_file() and post.stat().st_size else None
        names = sorted({name for figures in results.values() if figures for name in figures})
        table[bench.name] = (names, results)
    return table


def rst(table, corners, digits=4):
    lines = [".. list-table::", "   :header-rows: 1", "", "   * - Figure"]
    lines += [f"     - {corner}" for corner in corners]
    failed = 0
    for bench, (names, results) in table.items():
        missing = [corner for corner in corners if results[corner] is None]
        failed += len(missing)
        for name in names:
            lines.append(f"   * - {bench}.{name}")
            for corner in corners:
                figures = results[corner]
                if figures is None:
                    lines.append("     - run failed")
                elif name in figures:
                    lines.append(f"     - {figures[name]:.{digits}g}")
                else:
                    lines.append("     - not printed")
        if not names:
            lines.append(f"   * - {bench}")
            lines += ["     - run failed" for _ in corners]
    return "\n".join(lines) + "\n", failed


def main(argv=None):
    parser = argparse.ArgumentParser(description="every figure of a signoff sim run, as an RST table")
    parser.add_argument("spec", type=Path, help="the run's spec folder")
    parser.add_argument("corners", nargs="+")
    options = parser.parse_args(argv)
    try:
        text, failed = rst(collect(options.spec, options.corners), options.corners)
    except RecordError as error:
        print(f"figure_table: error: {error}", file=sys.stderr)
        return 1
    sys.stdout.write(text)
    if failed:
        print(f"figure_table: {failed} runs gave no figures", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
