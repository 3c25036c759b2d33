"""mirto.bench_flow: the figures of the OpenROAD flow's route log and the two timing logs."""
import subprocess
import sys
from pathlib import Path

import pytest

from mirto import bench_flow as bf

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
ROUTE = CASES / "flow_route.log"
SLOW = CASES / "flow_sta_slow.log"
FAST = CASES / "flow_sta_fast.log"


def edited(tmp_path, src, pairs, name=None):
    """A copy of a case with each (old, new) replaced once; fails if an old text is absent."""
    text = src.read_text()
    for old, new in pairs:
        assert old in text, old
        text = text.replace(old, new, 1)
    p = tmp_path / (name or src.name)
    p.write_text(text)
    return p


def cut(tmp_path, src, marker):
    """The case truncated just before the first line that holds marker."""
    text = src.read_text()
    p = tmp_path / src.name
    p.write_text(text[:text.index(marker)])
    return p


DRC_0, DRC_9 = "Number of violations = 0.", "Number of violations = 9."
PINS = "[INFO ANT-0001] Found 0 pin violations."


# --- known answers ---------------------------------------------------------------------------
def test_route_known():
    assert bf.violations(ROUTE) == 0


def test_slacks_known():
    assert bf.slacks(SLOW, "slow") == (1.3005, 0.4723)
    assert bf.slacks(FAST, "fast") == (0.5707, 0.1964)


def test_negative_slack_keeps_its_sign(tmp_path):
    p = edited(tmp_path, SLOW, [("worst slack max 1.3005", "worst slack max -0.1250"),
                                ("worst slack min 0.4723", "worst slack min -2.5000")])
    assert bf.slacks(p, "slow") == (-0.125, -2.5)


def test_drc_and_antenna_add(tmp_path):
    p = edited(tmp_path, ROUTE, [(DRC_0, "Number of violations = 3."),
                                 (PINS, "[INFO ANT-0001] Found 2 pin violations.")])
    assert bf.violations(p) == 5


# --- the last router pass counts, the worse of the antenna checks ------------------------------
def test_last_route_pass_counts_both_orders(tmp_path):
    # the first pass's 9 is repaired by the second: 0
    assert bf.violations(ROUTE) == 0
    # swapped: a clean first pass, 9 left by the last one
    p = edited(tmp_path, ROUTE, [(DRC_9, "Number of violations = 0!"), (DRC_0, DRC_9),
                                 ("Number of violations = 0!", DRC_0)])
    assert bf.violations(p) == 9


@pytest.mark.parametrize("first,second", [(0, 4), (4, 0)])
def test_worse_antenna_check_both_orders(tmp_path, first, second):
    text = ROUTE.read_text()
    head, tail = text.split("[INFO GRT-0012]", 1)
    tail = tail.replace(PINS, f"[INFO ANT-0001] Found {first} pin violations!", 1)
    tail = tail.replace(PINS, f"[INFO ANT-0001] Found {second} pin violations.", 1)
    tail = tail.replace("violations!", "violations.")
    p = tmp_path / "route.log"
    p.write_text(head + "[INFO GRT-0012]" + tail)
    assert bf.violations(p) == 4


# --- missing, truncated, garbled: each must fail -----------------------------------------------
def test_missing_files_fail(tmp_path):
    with pytest.raises(bf.FlowLogError):
        bf.violations(tmp_path / "none.log")
    with pytest.raises(bf.FlowLogError):
        bf.slacks(tmp_path / "none.log", "slow")
    (tmp_path / "empty.log").write_text("\n")
    with pytest.raises(bf.FlowLogError):
        bf.slacks(tmp_path / "empty.log", "slow")


@pytest.mark.parametrize("marker", ["[INFO DRT-0194]", "[INFO DRT-0198]", "[INFO GRT-0012]",
                                    "[INFO ANT-0001]", "Elapsed time:"])
def test_truncated_route_log_fails(tmp_path, marker):
    with pytest.raises(bf.FlowLogError):
        bf.violations(cut(tmp_path, ROUTE, marker))


@pytest.mark.parametrize("pairs", [
    [(DRC_0, "Number of violations = O.")],                      # the final count garbled
    [(PINS, "[INFO ANT-0001] Found one pin violations.")],       # an antenna count garbled
    [("[INFO ANT-0001] Found 0 pin violations.\n[INFO ANT-0002]", "[INFO ANT-0002]")],  # pin line lost
    [("Elapsed time:", "[ERROR DRT-0001] something failed\nElapsed time:")],
])
def test_garbled_route_log_fails(tmp_path, pairs):
    with pytest.raises(bf.FlowLogError):
        bf.violations(edited(tmp_path, ROUTE, pairs))


@pytest.mark.parametrize("marker", ["mirto_sta corner", "--- worst setup paths ---",
                                    "--- worst slack ---", "worst slack min", "--- end ---"])
def test_truncated_sta_log_fails(tmp_path, marker):
    with pytest.raises(bf.FlowLogError):
        bf.slacks(cut(tmp_path, SLOW, marker), "slow")


@pytest.mark.parametrize("pairs", [
    [("worst slack max 1.3005", "worst slack max 1.3O05")],          # not a number
    [("worst slack max 1.3005", "worst slack max INF")],             # nothing constrained
    [("worst slack min 0.4723", "worst slack min nan")],
    [("worst slack min 0.4723", "worst slack min 0.4723\nworst slack min 0.9")],   # twice
    [("worst slack min 0.4723", "worst slack: 0.4723")],             # unread line
    [("time_unit ns", "time_unit ps")],
    [("--- check_setup ---", "--- check_setup ---\nWarning: There are 2 unconstrained endpoints.")],
    [("--- end ---", "Error: sta.tcl, 12 STA-1000\n--- end ---")],
])
def test_garbled_sta_log_fails(tmp_path, pairs):
    with pytest.raises(bf.FlowLogError):
        bf.slacks(edited(tmp_path, SLOW, pairs), "slow")


def test_wrong_corner_fails():
    with pytest.raises(bf.FlowLogError):
        bf.slacks(SLOW, "fast")
    with pytest.raises(bf.FlowLogError):
        bf.figures(ROUTE, FAST, SLOW)


# --- the command ------------------------------------------------------------------------------
def run(*args):
    return subprocess.run([sys.executable, "-m", "mirto.bench_flow", *map(str, args)],
                          cwd=ROOT, capture_output=True, text=True)


def test_cli_prints_the_five_figures():
    r = run(ROUTE, SLOW, FAST)
    assert r.returncode == 0, r.stderr
    assert r.stdout.splitlines() == ["violations = 0", "setup_slack_slow_ns = 1.3005",
                                     "hold_slack_slow_ns = 0.4723", "setup_slack_fast_ns = 0.5707",
                                     "hold_slack_fast_ns = 0.1964"]


def test_cli_fails_without_figures(tmp_path):
    r = run(ROUTE, SLOW, tmp_path / "missing.log")
    assert r.returncode != 0 and r.stdout == ""
    r = run(ROUTE, SLOW)
    assert r.returncode != 0 and r.stdout == ""
