from pathlib import Path

from figure_table import RecordError


def netlist_source(runs, pattern="*/*/cells.spice"):
    """What every run simulated, read from the header signoff writes into its cells.spice."""
    sources = set()
    for cells in sorted(Path(runs).glob(pattern)):
        sources.add("extracted layout" if "extracted by Magic" in cells.read_text()[:2000] else "schematic")
    if len(sources) != 1:
        raise RecordError(f"{runs}: " + ("no cells.spice in the runs" if not sources else "runs mix schematic and layout"))
    return sources.pop()


def finish(figure, command, output):
    """The run's command in the footer, then the PNG."""
    import matplotlib.pyplot as plt

    figure.text(0.01, 0.01, command, fontsize=7, color="gray")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    output.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(output)
    plt.close(figure)
