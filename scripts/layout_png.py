#!/usr/bin/env python3
"""A small PNG of a GDS's top cell in the kit's layer colours.

Usage: scripts/layout_png.py GDS TOPCELL PNG [--width PX] [--lyp LAYER_TABLE]
Draws the whole hierarchy fitted to the picture (height from the cell's aspect ratio), on a
white background. Exits 1 when the file, the cell or the layer table can't be read, or the
PNG comes out empty.
"""
import argparse
import os
import sys

import klayout.db as db
import klayout.lay as lay


def render(gds, top, png, width, lyp):
    for path in (gds, lyp):
        if not os.path.isfile(path):
            raise RuntimeError(f"no file {path}")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds, True)           # a layout that won't read raises here
    ly = view.cellview(0).layout()
    cell = ly.cell(top)
    if cell is None:
        raise RuntimeError(f"{gds} has no cell {top}")
    view.cellview(0).cell = cell
    view.load_layer_props(lyp)
    view.max_hier()
    box = cell.dbbox()
    if box.empty() or box.width() <= 0:
        raise RuntimeError(f"cell {top} is empty")
    height = max(1, min(width, round(width * box.height() / box.width())))
    margin = 0.02 * max(box.width(), box.height())
    view.save_image_with_options(png, width, height, 0, 2, 0, box.enlarged(margin, margin), False)
    if not os.path.isfile(png) or os.path.getsize(png) == 0:
        raise RuntimeError(f"no image written to {png}")


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("gds")
    ap.add_argument("top")
    ap.add_argument("png")
    ap.add_argument("--width", type=int, default=800)
    ap.add_argument("--lyp", default=os.path.join(os.environ.get("PDK_ROOT", ""), "ihp-sg13g2",
                                                  "libs.tech", "klayout", "tech", "sg13g2.lyp"))
    a = ap.parse_args(argv)
    try:
        render(a.gds, a.top, a.png, a.width, a.lyp)
    except RuntimeError as e:
        print(f"Error: {e}", file=sys.stderr)
        return 1
    print(f"{a.png}: {a.width} px wide, {os.path.getsize(a.png)} bytes")
    return 0


if __name__ == "__main__":
    sys.exit(main())
