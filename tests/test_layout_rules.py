"""scripts/layout_rules.py on layouts drawn here: LU.b distance and wide-line space."""
import os
import subprocess
import sys
import xml.etree.ElementTree as ET
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "scripts" / "layout_rules.py"
LYP = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"

# GDS numbers of the kit's layer table, typed in: a wrong map in the script misses these
ACTIV, PSD, NWELL, PWB, IND = (1, 0), (14, 0), (31, 0), (46, 21), (27, 0)
M1, M2, M5, TM2 = (8, 0), (10, 0), (67, 0), (134, 0)


def draw(path, shapes, top="top"):
    """shapes: (layer, (x1, y1, x2, y2) in um) pairs, in the order given."""
    ly = db.Layout()
    ly.dbu = 0.001
    cell = ly.create_cell(top)
    for (layer, box) in shapes:
        cell.shapes(ly.layer(*layer)).insert(db.DBox(*box))
    ly.write(str(path))
    return path


def run(gds, top="top", lyp=LYP):
    r = subprocess.run([sys.executable, str(SCRIPT), str(gds), top, "--lyp", str(lyp)],
                       capture_output=True, text=True)
    fig = {}
    for line in r.stdout.splitlines():
        key, value, *rest = line.split()
        fig[key] = (value, rest[-1])
    return r.returncode, fig, r.stderr


def tie(x, y=0.0):
    return [(ACTIV, (x, y, x + 1, y + 1)), (PSD, (x - 0.2, y - 0.2, x + 1.2, y + 1.2))]


def nplus(x, y=0.0):
    """N+ 0.3 um wide whose far edge is at x + 0.3."""
    return [(ACTIV, (x, y, x + 0.3, y + 1))]


# ---- LU.b

def test_lu_b_25um_fails(tmp_path):
    # far edge of the N+ 25.0 um beyond the tie's edge at x = 1
    rc, fig, _ = run(draw(tmp_path / "a.gds", tie(0) + nplus(25.7)))
    assert fig["lu_b_worst_um"] == ("25.0", "fail") and rc == 1


def test_lu_b_10um_passes(tmp_path):
    rc, fig, _ = run(draw(tmp_path / "a.gds", tie(0) + nplus(10.7)))
    assert fig["lu_b_worst_um"] == ("10.0", "pass") and rc == 0


def test_lu_b_diagonal(tmp_path):
    # far corner (16, 13) from the tie's corner (1, 1): 15 across, 12 up -> 19.21 um
    rc, fig, _ = run(draw(tmp_path / "a.gds", tie(0) + [(ACTIV, (15.7, 12.7, 16, 13))]))
    assert float(fig["lu_b_worst_um"][0]) == pytest.approx(19.21, abs=0.15)
    assert fig["lu_b_worst_um"][1] == "pass"


@pytest.mark.parametrize("order", [0, 1])
def test_lu_b_worst_of_two_both_orders(tmp_path, order):
    near = tie(0) + nplus(10.7)                  # 10 um from its tie
    far = tie(200) + nplus(225.7)                # 25 um from its tie
    if order:
        near = tie(0) + nplus(25.7)
        far = tie(200) + nplus(210.7)
    shapes = near + far if order == 0 else far + near
    rc, fig, _ = run(draw(tmp_path / "a.gds", shapes))
    assert fig["lu_b_worst_um"] == ("25.0", "fail")


def test_lu_b_wells(tmp_path):
    # P+ in NWell is no tie (4 um away); the real tie is 15 um away; N+ in NWell or under
    # PWell.block is no N+ area in PWell
    shapes = (tie(0) + nplus(15.7) + tie(20) + [(NWELL, (19, -1, 22, 2))]
              + nplus(60) + [(NWELL, (59, -1, 61, 2))] + nplus(80) + [(PWB, (79, -1, 81, 2))])
    rc, fig, _ = run(draw(tmp_path / "a.gds", shapes))
    assert fig["lu_b_worst_um"] == ("15.0", "pass")


def test_lu_b_no_tie_fails(tmp_path):
    rc, fig, _ = run(draw(tmp_path / "a.gds", nplus(0) + [(M1, (0, 0, 1, 1))]))
    assert fig["lu_b_worst_um"] == ("inf", "fail") and rc == 1


# ---- wide-line space

def pair(layer, x, gap, run_len, width=0.5, length=20.0):
    """A line length x width and a second one of the same width, run_len long, gap above."""
    return [(layer, (x, 0, x + length, width)),
            (layer, (x + 5, width + gap, x + 5 + run_len, 2 * width + gap))]


def test_m2_wide_pair_020(tmp_path):
    rc, fig, _ = run(draw(tmp_path / "a.gds", pair(M2, 0, 0.20, 2.0)))
    assert fig["m2_wide_space_min_um"] == ("0.200", "fail") and rc == 1
    assert fig["m1_wide_space_min_um"][0] == "none"
    assert fig["m3_wide_space_min_um"][0] == "none"
    assert fig["m2_wide10_space_min_um"][0] == "none"


def test_m2_short_run_not_counted(tmp_path):
    rc, fig, _ = run(draw(tmp_path / "a.gds", pair(M2, 0, 0.20, 0.5)))
    assert fig["m2_wide_space_min_um"] == (">0.960", "pass") and rc == 0


@pytest.mark.parametrize("order", [0, 1])
def test_m5_least_of_two_both_orders(tmp_path, order):
    a, b = pair(M5, 0, 0.20, 2.0), pair(M5, 100, 0.30, 2.0)
    if order:
        a, b = pair(M5, 0, 0.30, 2.0), pair(M5, 100, 0.20, 2.0)
    shapes = a + b if order == 0 else b + a
    rc, fig, _ = run(draw(tmp_path / "a.gds", shapes))
    assert fig["m5_wide_space_min_um"] == ("0.200", "fail")


def test_m2_passing_space(tmp_path):
    rc, fig, _ = run(draw(tmp_path / "a.gds", pair(M2, 0, 0.30, 2.0)))
    assert fig["m2_wide_space_min_um"] == ("0.300", "pass") and rc == 0


def test_width_class_by_layer(tmp_path):
    # 0.35 um lines: wide on Metal1 (> 0.3), not on Metal2 (> 0.39)
    shapes = pair(M1, 0, 0.20, 2.0, width=0.35) + pair(M2, 0, 0.20, 2.0, width=0.35)
    rc, fig, _ = run(draw(tmp_path / "a.gds", shapes))
    assert fig["m1_wide_space_min_um"] == ("0.200", "fail")
    assert fig["m2_wide_space_min_um"] == ("none", "none")


def test_m2_10um_class(tmp_path):
    # 12 um lines at 0.5 um: the 10 um class over a 12 um run; 9 um run is not counted
    rc, fig, _ = run(draw(tmp_path / "a.gds", pair(M2, 0, 0.5, 12.0, width=12.0, length=30)))
    assert fig["m2_wide10_space_min_um"] == ("0.500", "fail")
    assert fig["m2_wide_space_min_um"] == ("0.500", "pass")
    rc, fig, _ = run(draw(tmp_path / "b.gds", pair(M2, 0, 0.5, 9.0, width=12.0, length=30)))
    assert fig["m2_wide10_space_min_um"] == (">2.400", "pass")


def test_tm2_and_inductor(tmp_path):
    shapes = pair(TM2, 0, 4.0, 60.0, width=6.0, length=100)
    rc, fig, _ = run(draw(tmp_path / "a.gds", shapes))
    assert fig["tm2_wide_space_min_um"] == ("4.000", "fail") and rc == 1
    rc, fig, _ = run(draw(tmp_path / "b.gds", shapes + [(IND, (-10, -10, 110, 30))]))
    assert fig["tm2_wide_space_min_um"] == ("none", "none") and rc == 0
    assert fig["tm2_wide_in_ind_space_min_um"] == ("4.000", "exempt")
    # a wide line outside the inductor beside one inside it counts
    rc, fig, _ = run(draw(tmp_path / "c.gds", shapes + [(IND, (-10, 9, 110, 30))]))
    assert fig["tm2_wide_space_min_um"] == ("4.000", "fail")


@pytest.mark.parametrize("width, run_len, counted", [(0.30, 2.0, False), (0.31, 2.0, True),
                                                      (0.5, 1.0, False), (0.5, 1.01, True)])
def test_m1_class_edges(tmp_path, width, run_len, counted):
    # wider than 0.3 um, over a run above 1 um
    rc, fig, _ = run(draw(tmp_path / "a.gds", pair(M1, 0, 0.20, run_len, width=width)))
    assert (fig["m1_wide_space_min_um"][0] == "0.200") == counted


# ---- inputs that can't be measured

def test_missing_file(tmp_path):
    rc, fig, err = run(tmp_path / "none.gds")
    assert rc == 2 and not fig and "no file" in err


def test_garbled_file(tmp_path):
    p = tmp_path / "bad.gds"
    p.write_bytes(b"\x00\x06\x00\x02garbled" * 10)
    rc, fig, _ = run(p)
    assert rc == 2 and not fig


def test_missing_cell(tmp_path):
    rc, fig, err = run(draw(tmp_path / "a.gds", tie(0)), top="other")
    assert rc == 2 and "no cell other" in err


def test_layer_missing_from_table(tmp_path):
    tree = ET.parse(LYP)
    root = tree.getroot()
    for parent in root.iter():
        for p in list(parent.findall("properties")):
            if p.findtext("name") == "Metal3.drawing":
                parent.remove(p)
    lyp = tmp_path / "short.lyp"
    tree.write(lyp)
    rc, fig, err = run(draw(tmp_path / "a.gds", tie(0)), lyp=lyp)
    assert rc == 2 and "Metal3.drawing" in err
    rc, fig, err = run(draw(tmp_path / "a.gds", tie(0)), lyp=tmp_path / "none.lyp")
    assert rc == 2
