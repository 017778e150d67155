#!/usr/bin/env python3
import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tools"))

from figure_table import RecordError, read_post  # noqa: E402
from measure.abs_max import KINDS, read_table  # noqa: E402
from measure.waveform import MeasureError  # noqa: E402

# bench: core, device table, record
BENCHES = {
    "abs_max": ("oshmix", "benches/abs_max_devices.txt", "abs_max.txt"),
    "iq_abs_max": ("oshmix_iq", "benches/iq_abs_max_devices.txt", "iq_abs_max.txt"),
}
MODES = {0.0: "LP", 1.0: "HL"}
CORNERS = ("tt", "slow", "fast")


def runs(spec):
    """Run folders by (bench, mode, corner), from signoff sim ... --at hl=0,1, which names them
    CORNER_hl_0.0 and CORNER_hl_1.0."""
    found = {}
    for bench in BENCHES:
        for folder in sorted((spec / bench).glob("*_hl_*")):
            corner, _, value = folder.name.rpartition("_hl_")
            try:
                mode = MODES[float(value)]
            except (ValueError, KeyError):
                raise RecordError(f"{folder}: not a run of hl = 0 or 1")
            found[bench, mode, corner] = folder
    missing = [f"{bench} {mode} {corner}" for bench in BENCHES for corner in CORNERS for mode in MODES.values()
               if (bench, mode, corner) not in found]
    if missing:
        raise RecordError(f"{spec}: no run of {', '.join(missing)}")
    return {key: found[key] for key in sorted(found, key=lambda key: (
        list(BENCHES).index(key[0]), list(MODES.values()).index(key[1]), CORNERS.index(key[2])))}


def run_seconds(folder, record):
    """ngspice's time, from the deck signoff wrote to the record the deck wrote."""
    deck, written = folder / "run.sp", folder / record
    if not deck.is_file() or not written.is_file():
        return None
    return written.stat().st_mtime - deck.stat().st_mtime


def last_line(path):
    lines = path.read_text().strip().splitlines() if path.is_file() else []
    return lines[-1] if lines else "no post.log"


def rows(spec):
    tables = {bench: read_table(ROOT / table) for bench, (_, table, _) in BENCHES.items()}
    results = []
    for (bench, mode, corner), folder in runs(spec).items():
        core, _, record = BENCHES[bench]
        seconds = run_seconds(folder, record)
        row = {"core": core, "mode": mode, "corner": corner,
               "seconds": "" if seconds is None else f"{seconds:.0f}"}
        try:
            figures = read_post(folder / "post.log")
            device = tables[bench][int(figures["abs_max_device"]) - 1][0]
            row |= {"level": figures["abs_max_dbm"], "device": device,
                    "voltage": KINDS[int(figures["abs_max_vgs"])],
                    "past": f"{figures['abs_max_step_v']:.2f}", "last": f"{figures['peak_last_v']:.2f}"}
        except (RecordError, KeyError, IndexError, ValueError):
            row |= {"error": last_line(folder / "post.log")}
        results.append(row)
    return results


def layout(results):
    header = ("core", "mode", "corner", "over 1.95 V at", "device", "voltage", "step past", "last step", "run")
    lines = [header]
    for row in results:
        if "error" in row:
            lines.append((row["core"], row["mode"], row["corner"], "run failed", row["error"], "", "", "",
                          f"{row['seconds']} s"))
        else:
            lines.append((row["core"], row["mode"], row["corner"], f"{row['level']:.2f} dBm", row["device"],
                          row["voltage"], f"{row['past']} V", f"{row['last']} V", f"{row['seconds']} s"))
    widths = [max(len(line[column]) for line in lines) for column in range(len(header))]
    return "\n".join("  ".join(cell.ljust(width) for cell, width in zip(line, widths)).rstrip() for line in lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="the absolute maximum RF input of both cores, one table")
    parser.add_argument("spec", type=Path, help="spec folder of signoff sim sweeps/abs_max.toml")
    options = parser.parse_args(argv)
    try:
        results = rows(options.spec)
    except (RecordError, MeasureError) as error:
        print(f"abs_max_table: error: {error}", file=sys.stderr)
        return 1

    sys.stdout.write(layout(results))
    measured = [row for row in results if "error" not in row]
    if measured:
        lowest = min(measured, key=lambda row: row["level"])
        print(f"absolute maximum RF input = {lowest['level']:.2f} dBm at the pins "
              f"({lowest['core']}, {lowest['mode']}, {lowest['corner']}, {lowest['device']} {lowest['voltage']})")
    failed = len(results) - len(measured)
    if failed:
        print(f"abs_max_table: {failed} runs gave no level", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
