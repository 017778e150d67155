#!/usr/bin/env python3
import argparse
import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
KLAYOUT_TECH = "sky130A/libs.tech/klayout"


def layer_file():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise SystemExit("layout_png: PDK_ROOT is not set, so the sky130A layer file cannot be found")
    folder = Path(pdk_root) / KLAYOUT_TECH
    found = sorted(folder.rglob("*.lyp")) if folder.is_dir() else []
    if not found:
        raise SystemExit(f"layout_png: no KLayout layer file (.lyp) under {folder}")
    return found[0]


def render(gds, png, width, layers):
    view = lay.LayoutView()
    view.set_config("background-color", "#000000")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    try:
        index = view.load_layout(str(gds), False)
    except RuntimeError as error:
        raise SystemExit(f"layout_png: cannot read {gds}: {error}")

    layout = view.cellview(index).layout()
    tops = layout.top_cells()
    if not tops:
        raise SystemExit(f"layout_png: {gds} holds no cells")
    # several tops: draw the largest
    cell = max(tops, key=lambda top: top.bbox().area())

    view.select_cell(cell.cell_index(), index)
    view.load_layer_props(str(layers))
    view.max_hier()
    view.zoom_fit()

    box = cell.dbbox()
    height = max(1, round(width * box.height() / box.width()))
    png.parent.mkdir(parents=True, exist_ok=True)
    view.save_image_with_options(str(png), width, height, 0, 2, 0, db.DBox(), False)
    return cell.name, box, height


def main():
    parser = argparse.ArgumentParser(description="Render a GDS top cell to a PNG in the sky130A layer colours.")
    parser.add_argument("gds", nargs="?", type=Path, default=ROOT / "build/layout/oshmix.gds")
    parser.add_argument("-o", "--output", type=Path, default=ROOT / "doc/layout/oshmix.png")
    parser.add_argument("--width", type=int, default=800, help="image width in pixels")
    arguments = parser.parse_args()

    if not arguments.gds.is_file():
        raise SystemExit(f"layout_png: no GDS at {arguments.gds} (run make layout first)")
    layers = layer_file()

    name, box, height = render(arguments.gds, arguments.output, arguments.width, layers)
    size = arguments.output.stat().st_size
    print(f"{arguments.output}: {name}, {box.width():.1f} x {box.height():.1f} um, "
          f"{arguments.width} x {height} px, {size / 1024:.0f} kB")


if __name__ == "__main__":
    main()
