"""Add to Magic's GDS of mirto_core what the kit's KLayout decks need and Magic does not write:
EXTBlock (111/0) over each rppd body (its PolyRes marker, 128/0), and the TEXT (63/0) 'SVaricap'
on each varicap's active, as the kit's own PCell places it.  Usage: fix_gds.py IN.gds OUT.gds"""
import sys

import klayout.db as db

EXTBLOCK, POLYRES, TEXT = (111, 0), (128, 0), (63, 0)
ACTIV, THICKOX, NBULAY = (1, 0), (44, 0), (32, 0)


def region(layout, cell, layer):
    return db.Region(cell.begin_shapes_rec(layout.layer(*layer)))


def main(source, target):
    layout = db.Layout()
    layout.read(source)
    top = layout.top_cell()
    polyres = region(layout, top, POLYRES)
    if polyres.is_empty():
        sys.exit("fix_gds: no rppd (PolyRes) found")
    top.shapes(layout.layer(*EXTBLOCK)).insert(polyres.merged())
    varicaps = (region(layout, top, THICKOX) & region(layout, top, NBULAY)).merged()
    active = region(layout, top, ACTIV).merged()
    placed = 0
    for area in varicaps.each():
        inside = active & db.Region(area)
        if inside.is_empty():
            continue
        biggest = max(inside.each(), key=lambda polygon: polygon.area())
        box = biggest.bbox()
        point = box.center() if biggest.inside(box.center()) else next(biggest.each_point_hull())
        top.shapes(layout.layer(*TEXT)).insert(db.Text("SVaricap", point.x, point.y))
        placed += 1
    if placed == 0:
        sys.exit("fix_gds: no varicap found")
    layout.write(target)
    print(f"fix_gds: EXTBlock on {polyres.merged().count()} rppd, SVaricap text on {placed} varicaps")


if __name__ == "__main__":
    main(*sys.argv[1:3])
