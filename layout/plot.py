# ----------------------------------------------------------------------
# plot.py   PNG of the drawn core through KLayout
# ----------------------------------------------------------------------
# Run with $PYTHON_EXE, which has the klayout module.

import argparse
import os
import sys
from pathlib import Path

import klayout.lay as lay

WIDTH_PX = 1000


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw a GDS cell into a PNG with the kit's layer colours.")
    parser.add_argument("gds", type=Path)
    parser.add_argument("png", type=Path)
    parser.add_argument("--cell", default=None, help="top cell, by default the layout's only top cell")
    args = parser.parse_args(argv)

    if not args.gds.is_file():
        print(f"plot: error: no layout {args.gds}; run make layout first", file=sys.stderr)
        return 1
    properties = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
    if not properties.is_file():
        print(f"plot: error: no layer properties {properties}", file=sys.stderr)
        return 1

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    index = view.load_layout(str(args.gds), True)
    layout = view.cellview(index).layout()
    tops = [cell for cell in layout.top_cells()]
    if args.cell:
        tops = [cell for cell in tops if cell.name == args.cell]
    if len(tops) != 1:
        print(f"plot: error: {len(tops)} matching top cells in {args.gds}", file=sys.stderr)
        return 1
    view.cellview(index).cell = tops[0]
    view.load_layer_props(str(properties))
    view.max_hier()
    view.zoom_fit()

    args.png.parent.mkdir(parents=True, exist_ok=True)
    box = tops[0].dbbox()
    height_px = max(100, round(WIDTH_PX * box.height() / box.width()))
    view.save_image(str(args.png), WIDTH_PX, height_px)
    print(f"{tops[0].name}: {box.width():.2f} x {box.height():.2f} um, written to {args.png}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
