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


def read_run(folder):
    """Figures of one run: a deck's post script prints them to post.log, a command bench to
    command.log."""
    for name in ("post.log", "command.log"):
        path = folder / name
        if path.is_file() and path.stat().st_size:
            return read_post(path)
    return None


def read_samples(bench, corner):
    """Each figure's values over the mismatch samples of one corner, or None if any run gave none."""
    pattern = re.compile(rf"^{re.escape(corner)}_(.+_)?sample_\d+$")
    folders = sorted(folder for folder in bench.iterdir() if folder.is_dir() and pattern.match(folder.name))
    if not folders:
        return None
    values = {}
    for folder in folders:
        figures = read_run(folder)
        if figures is None:
            return None
        for name, value in figures.items():
            values.setdefault(name, []).append(value)
    return values


def cell(value, digits):
    """One figure, or the range of a figure over mismatch samples."""
    if isinstance(value, list):
        if len(value) == 1:
            return f"{value[0]:.{digits}g}"
        return f"{min(value):.{digits}g}..{max(value):.{digits}g} ({len(value)} samples)"
    return f"{value:.{digits}g}"


def collect(spec, corners, expected=(), more=()):
    """Figures by bench, figure name and corner. A run without figures is None, and a bench run
    over mismatch samples gives each figure's list of values. The benches of one core may come
    from more than one signoff sim call: `more` names the further spec folders, and a bench
    found in two of them is an error."""
    benches = []
    for folder in (spec, *more):
        if not folder.is_dir():
            raise RecordError(f"{folder}: no run folder")
        found = sorted(bench for bench in folder.iterdir() if bench.is_dir())
        if not found:
            raise RecordError(f"{folder}: no bench runs")
        benches += found
    names = [bench.name for bench in benches]
    twice = sorted({name for name in names if names.count(name) > 1})
    if twice:
        raise RecordError(f"{spec}: {', '.join(twice)} run in more than one folder")
    benches.sort(key=lambda bench: bench.name)
    table = {}
    missing = sorted(set(expected) - set(names))
    if missing:
        raise RecordError(f"{spec}: no run of {', '.join(missing)}")
    for bench in benches:
        results = {}
        for corner in corners:
            if (bench / corner).is_dir():
                results[corner] = read_run(bench / corner)
            else:
                results[corner] = read_samples(bench, corner)
        names = sorted({name for figures in results.values() if figures for name in figures})
        table[bench.name] = (names, results)
    return table


def beside(table, label, spec, corner):
    """Add another core's runs at one corner as the column label. Its benches must be the
    table's, under the same names."""
    if not spec.is_dir():
        raise RecordError(f"{spec}: no run folder")
    found = sorted(bench.name for bench in spec.iterdir() if bench.is_dir())
    if found != sorted(table):
        raise RecordError(f"{spec}: benches {', '.join(found) or 'none'}, where the table has {', '.join(sorted(table))}")
    for name, (names, results) in table.items():
        bench = spec / name
        results[label] = read_run(bench / corner) if (bench / corner).is_dir() else read_samples(bench, corner)
        table[name] = (sorted({*names, *(results[label] or {})}), results)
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
                    lines.append(f"     - {cell(figures[name], digits)}")
                else:
                    lines.append("     - not printed")
        if not names:
            lines.append(f"   * - {bench}")
            lines += ["     - run failed" for _ in corners]
    return "\n".join(lines) + "\n", failed


def text(table, corners, digits=4):
    """Plain columns for a terminal: one line a figure, one column a corner."""
    rows = [("figure", *corners)]
    failed = 0
    for bench, (names, results) in table.items():
        failed += sum(results[corner] is None for corner in corners)
        if not names:
            rows.append((bench, *["run failed" for _ in corners]))
        for name in names:
            cells = []
            for corner in corners:
                figures = results[corner]
                if figures is None:
                    cells.append("run failed")
                elif name in figures:
                    cells.append(cell(figures[name], digits))
                else:
                    cells.append("not printed")
            rows.append((f"{bench}.{name}", *cells))
    widths = [max(len(row[column]) for row in rows) for column in range(len(rows[0]))]
    lines = ["  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip() for row in rows]
    return "\n".join(lines) + "\n", failed


def main(argv=None):
    parser = argparse.ArgumentParser(description="every figure of a signoff sim run, as an RST table")
    parser.add_argument("spec", type=Path, help="the run's spec folder")
    parser.add_argument("corners", nargs="+")
    parser.add_argument("--text", action="store_true", help="plain columns in place of RST")
    parser.add_argument("--benches", nargs="+", default=[], metavar="BENCH",
                        help="benches that must have a run folder")
    parser.add_argument("--more", type=Path, action="append", default=[], metavar="SPEC",
                        help="a further spec folder of the same core, from another signoff sim call")
    parser.add_argument("--beside", nargs=3, action="append", default=[], metavar=("LABEL", "SPEC", "CORNER"),
                        help="another core's runs at one corner, as a further column headed LABEL")
    options = parser.parse_args(argv)
    layout = text if options.text else rst
    try:
        table = collect(options.spec, options.corners, options.benches, options.more)
        for label, spec, corner in options.beside:
            beside(table, label, Path(spec), corner)
        output, failed = layout(table, [*options.corners, *(label for label, _, _ in options.beside)])
    except RecordError as error:
        print(f"figure_table: error: {error}", file=sys.stderr)
        return 1
    sys.stdout.write(output)
    if failed:
        print(f"figure_table: {failed} runs gave no figures", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
