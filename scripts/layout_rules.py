#!/usr/bin/env python3
"""Two of the kit's layout rules, measured as figures for the datasheet (not a DRC deck).

Usage: scripts/layout_rules.py GDS TOPCELL [--lyp LAYER_TABLE]
Layers come by name from the kit's layer table ($PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/
sg13g2.lyp unless --lyp). Prints one line a figure: name, value (um), the rule's figures and
pass / fail / none. LU.b: the worst distance from any part of N+ Activ (Activ not pSD) in
PWell (outside NWell and PWell.block) to the nearest substrate tie (Activ and pSD in PWell),
to 0.1 um; 'inf' without a tie. Wide-line space: the least space beside a line wider than the
class's width over a parallel run above the class's run, searched up to 4x the rule ('>' that
reach when nothing is nearer); 'none' where no line is that wide. TopMetal2's wide lines in
inductors (IND) are left out, as the kit's TM2.bR does, and given on a line of their own.
Exits 0 when every figure meets its rule, 1 when one misses, 2 when the check can't run
(file, cell or layer table unreadable, a needed layer missing from the table).
"""
import argparse
import math
import os
import re
import sys
import xml.etree.ElementTree as ET

import klayout.db as db

NEEDED = ["Activ.drawing", "pSD.drawing", "NWell.drawing", "PWell.block", "IND.drawing",
          "Metal1.drawing", "Metal2.drawing", "Metal3.drawing", "Metal4.drawing",
          "Metal5.drawing", "TopMetal2.drawing"]

LU_B_UM = 20.0          # LU.b: N+ in PWell within 20 um of a pSD-PWell tie
LU_B_STEP_UM = 0.1      # the worst distance's resolution
CIRCLE_POINTS = 64      # inscribed polygon: reach low by <= 0.12% off its vertices (pessimistic)

# (name, layer, width above, run above, least space), um: M1.e/f, Mn.e/f, TM2.bR
WIDE = [("m1_wide", "Metal1", 0.3, 1.0, 0.22), ("m1_wide10", "Metal1", 10.0, 10.0, 0.6)]
for _n in range(2, 6):
    WIDE += [(f"m{_n}_wide", f"Metal{_n}", 0.39, 1.0, 0.24),
             (f"m{_n}_wide10", f"Metal{_n}", 10.0, 10.0, 0.6)]
WIDE += [("tm2_wide", "TopMetal2", 5.0, 50.0, 5.0)]
SEARCH = 4.0            # search reach, in rules


class CantRun(Exception):
    pass


def layer_table(path):
    """Name -> (layer, datatype) from a KLayout .lyp."""
    try:
        root = ET.parse(path).getroot()
    except (OSError, ET.ParseError) as e:
        raise CantRun(f"layer table {path}: {e}")
    table = {}
    for p in root.iter("properties"):
        name, src = p.findtext("name"), p.findtext("source")
        m = re.match(r"\s*(\d+)/(\d+)", src or "")
        if name and m:
            table[name.strip()] = (int(m.group(1)), int(m.group(2)))
    missing = [n for n in NEEDED if n not in table]
    if missing:
        raise CantRun(f"layer table {path} lacks {', '.join(missing)}")
    return table


def read_layers(gds, top, table):
    if not os.path.isfile(gds):
        raise CantRun(f"no file {gds}")
    ly = db.Layout()
    try:
        ly.read(gds)
    except RuntimeError as e:
        raise CantRun(f"{gds}: {e}")
    cell = ly.cell(top)
    if cell is None:
        raise CantRun(f"{gds} has no cell {top}")
    regions = {}
    for name in NEEDED:
        idx = ly.find_layer(*table[name])
        r = db.Region(cell.begin_shapes_rec(idx)) if idx is not None else db.Region()
        regions[name.split(".drawing")[0]] = r.merged()
    return ly.dbu, regions


def disc(r):
    """Polygon inscribed in a circle of r (dbu), a vertex on each axis and diagonal."""
    pts = [db.Point(round(r * math.cos(2 * math.pi * i / CIRCLE_POINTS)),
                    round(r * math.sin(2 * math.pi * i / CIRCLE_POINTS)))
           for i in range(CIRCLE_POINTS)]
    return db.Polygon(pts)


def lu_b(L, dbu):
    """Worst distance (um) from N+ in PWell to a tie; None without N+, inf without a tie."""
    pwell = L["Activ"].bbox()  # the area beyond the layout is PWell too; bbox bounds Activ
    pwell = (db.Region(pwell) - L["NWell"] - L["PWell.block"])
    nplus = (L["Activ"] - L["pSD"]) & pwell
    tie = (L["Activ"] & L["pSD"]) & pwell
    if nplus.is_empty():
        return None
    if tie.is_empty():
        return math.inf
    step = round(LU_B_STEP_UM / dbu)

    def covered(k):
        return (nplus - tie.minkowski_sum(disc(k * step))).is_empty()

    box = (nplus + tie).bbox()
    kmax = math.ceil(math.hypot(box.width(), box.height()) / step) + 1
    lo, hi = 0, min(round(LU_B_UM / LU_B_STEP_UM), kmax)     # covered(lo) is False
    while not covered(hi):
        lo, hi = hi, min(2 * hi, kmax)
    while hi - lo > 1:
        mid = (lo + hi) // 2
        lo, hi = (lo, mid) if covered(mid) else (mid, hi)
    return hi * LU_B_STEP_UM


def wide_space(metal, width, run, reach, dbu, inside=None, outside=None):
    """Least space (um) to metal beside its parts wider than width over a run above run.

    Only the wide parts inside / outside a marker when given. None: no part that wide;
    inf: nothing within reach."""
    half = round(width / 2 / dbu)
    wide = metal.sized(-half).sized(half) & metal     # opening: the parts wider than width
    if inside is not None:
        wide &= inside
    if outside is not None:
        wide -= outside
    if wide.is_empty():
        return None
    pairs = metal.separation_check(wide, round(reach / dbu), False, db.Metrics.Projection,
                                   None, round(run / dbu) + 1, None, False)
    d = [p.distance() for p in pairs.each()]
    return min(d) * dbu if d else math.inf


def fmt(v, reach, digits):
    if v is None:
        return "none"
    if v == math.inf:
        return f">{reach:.{digits}f}" if reach is not None else "inf"
    return f"{v:.{digits}f}"


def measure(gds, top, lyp):
    dbu, L = read_layers(gds, top, layer_table(lyp))
    lines, ok = [], True
    w = lu_b(L, dbu)
    verdict = "none" if w is None else ("pass" if w <= LU_B_UM else "fail")
    ok &= verdict != "fail"
    lines.append(f"lu_b_worst_um {fmt(w, None, 1)} limit_um {LU_B_UM:g} {verdict}")
    for name, layer, width, run, rule in WIDE:
        reach = SEARCH * rule
        # the kit's TM2.bR leaves wide lines in inductors (IND) out
        s = wide_space(L[layer], width, run, reach, dbu,
                       outside=L["IND"] if layer == "TopMetal2" else None)
        verdict = "none" if s is None else ("pass" if s >= rule - dbu / 2 else "fail")
        ok &= verdict != "fail"
        lines.append(f"{name}_space_min_um {fmt(s, reach, 3)} rule_um {rule:g} "
                     f"width_gt_um {width:g} run_gt_um {run:g} {verdict}")
    name, layer, width, run, rule = WIDE[-1]
    s = wide_space(L[layer], width, run, SEARCH * rule, dbu, inside=L["IND"])
    lines.append(f"{name}_in_ind_space_min_um {fmt(s, SEARCH * rule, 3)} rule_um {rule:g} "
                 f"width_gt_um {width:g} run_gt_um {run:g} exempt")
    return lines, ok


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("gds")
    ap.add_argument("top")
    ap.add_argument("--lyp", default=os.path.join(os.environ.get("PDK_ROOT", ""), "ihp-sg13g2",
                                                  "libs.tech", "klayout", "tech", "sg13g2.lyp"))
    a = ap.parse_args(argv)
    try:
        lines, ok = measure(a.gds, a.top, a.lyp)
    except CantRun as e:
        print(f"Error: {e}", file=sys.stderr)
        return 2
    print("\n".join(lines))
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
