"""Render a drawn cell's GDS to a PNG"""

import argparse
import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay


def progress(message):
    print(f"layout_png: {message}", file=sys.stderr, flush=True)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("cell", help="cell name, read from build/gds/CELL.gds")
    parser.add_argument("--gds", help="GDS file (default build/gds/CELL.gds)")
    parser.add_argument("--out", help="PNG file (default doc/plots/CELL_layout.png)")
    parser.add_argument("--width", type=int, default=1400, help="image width in pixels")
    args = parser.parse_args()

    gds = Path(args.gds or f"build/gds/{args.cell}.gds")
    out = Path(args.out or f"doc/plots/{args.cell}_layout.png")
    if not gds.is_file():
        sys.exit(f"layout_png: {gds} is missing; run make layout first")

    # Load the cell with the kit's layer colours
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    layout = view.active_cellview().layout()
    if not layout.has_cell(args.cell):
        sys.exit(f"layout_png: {gds} holds no cell {args.cell}")
    view.active_cellview().cell = layout.cell(args.cell)
    properties = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
    view.load_layer_props(str(properties))
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")

    # Keep the cell's aspect ratio
    box = layout.cell(args.cell).dbbox()
    height = max(1, round(args.width * box.height() / box.width()))
    view.zoom_box(box.enlarged(1.0, 1.0))
    progress(f"{args.cell} is {box.width():.1f} by {box.height():.1f} um, writing {out}")
    view.save_image(str(out), args.width, height)


if __name__ == "__main__":
    main()
