import argparse
import sys
from pathlib import Path

from figure_table import RecordError

# PATHS
# The plot scripts import this module ahead of measure and model, which are only found once
# the project root is on the path.
ROOT = Path(__file__).resolve().parents[1]
SIGNOFF = ROOT / "build" / "signoff"
DATASHEET = ROOT / "doc" / "datasheet"
sys.path.insert(0, str(ROOT))

from measure.waveform import MeasureError  # noqa: E402

FINE_GRID = {"linewidth": 0.4}


# READING

def netlist_source(runs, pattern="*/*/cells.spice"):
    """What every run simulated, read from the header signoff writes into its cells.spice."""
    sources = set()
    for cells in sorted(Path(runs).glob(pattern)):
        sources.add("extracted layout" if "extracted by Magic" in cells.read_text()[:2000] else "schematic")
    if len(sources) != 1:
        raise RecordError(f"{runs}: " + ("no cells.spice in the runs" if not sources else "runs mix schematic and layout"))
    return sources.pop()


# COMMAND LINE

def parse_options(argv, description, output, **folders):
    """Each folder option given as name=(default, help), listed before --output."""
    parser = argparse.ArgumentParser(description=description)
    for name, (default, text) in folders.items():
        parser.add_argument(f"--{name}", type=Path, default=default, help=text)
    parser.add_argument("--output", type=Path, default=output)
    return parser.parse_args(argv)


def fail(script, error):
    print(f"{script}: error: {error}", file=sys.stderr)
    return 1


def plot_runs(argv, script, description, runs, output, read, report, draw, runs_help="the run's spec folder"):
    """Read the run folder, print the figures, then draw; 1 and no plot if the runs do not read."""
    options = parse_options(argv, description, output, runs=(runs, runs_help))
    try:
        found, source = read(options.runs)
    except (MeasureError, RecordError) as error:
        return fail(script, error)
    report(found, source)
    draw(found, source, options.output)
    return 0


# FIGURE

def open_figure(rows=1, columns=1, **layout):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    return plt.subplots(rows, columns, figsize=(8, 5), dpi=100, **layout)


def dress(axes, title, xlabel, ylabel, legend=None, grid=FINE_GRID):
    axes.set_title(title, fontsize=10)
    axes.set_xlabel(xlabel)
    axes.set_ylabel(ylabel)
    axes.grid(True, **grid)
    axes.legend(**(legend or {}))


def finish(figure, command, output):
    """The run's command in the footer, then the PNG."""
    import matplotlib.pyplot as plt

    figure.text(0.01, 0.01, command, fontsize=7, color="gray")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    output.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(output)
    plt.close(figure)
