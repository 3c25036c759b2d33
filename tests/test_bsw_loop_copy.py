"""tb/bsw_loop.sp holds a copy of mirto_bsw_drv's regulator for its AC loop gain (a switching
pump has no operating point); the copy must match the schematic's netlist device for device."""
from pathlib import Path

import pytest

import netlist_copy

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "build" / "xschem" / "mirto_bsw_drv.spice"
BENCH = ROOT / "tb" / "bsw_loop.sp"

# schematic device -> its name in the copy
DEVICES = {name: f"xa{name.lower()}" for name in
           ("CR", "RF1", "CM", "RF2", "RG", "MPD2", "MPD", "M3", "M4", "MOU", "MPG", "MCL", "MQ", "MQL",
            "MSL", "M1", "M2", "MST", "MSS", "RZ", "CC", "MSH", "RREF", "RREFB", "CBP", "MSR",
            "RCT", "CCT", "MND", "MSN", "MTH", "MTHE")}
DEVICES |= {"CWVP": "xawvp", "CWBI": "xawbi", "CWX": "xawx", "CWG": "xawg", "CWO": "xawo", "CWND": "xawnd"}
# nets of the enabled driver in the copy: bsw_on at VDD, en_b at 0, the loop broken at M1's gate
FIXED = {"vss": "0", "vdd": "vdd", "vref_bsw": "vref", "bsw_on": "vdd", "en_b": "0", "ct": "act"}
BREAK = {("M1", 1): "axb"}


def mismatches(netlist_text, bench_text):
    """The differences between the schematic's regulator and the bench's copy (empty: equal)."""
    return netlist_copy.mismatches(netlist_text, bench_text, DEVICES, "xa", FIXED, "a", BREAK)


@pytest.fixture(scope="module")
def texts():
    if not NETLIST.exists():
        pytest.fail(f"{NETLIST} is missing: run `make netlists` first")
    return NETLIST.read_text(), BENCH.read_text()


def test_copy_matches_schematic(texts):
    assert mismatches(*texts) == []


def test_a_changed_size_is_caught(texts):
    netlist, bench = texts
    changed = bench.replace("xamq ag ao1 vdd vdd sg13_lv_pmos w=16u", "xamq ag ao1 vdd vdd sg13_lv_pmos w=15u")
    assert changed != bench
    assert any(p.startswith("MQ:") for p in mismatches(netlist, changed))


def test_a_changed_node_is_caught(texts):
    netlist, bench = texts
    changed = netlist.replace("XMSH nd g bi bi", "XMSH nd g bi vdd")
    assert changed != netlist
    assert any(p.startswith("MSH:") for p in mismatches(changed, bench))


def test_a_missing_device_is_caught(texts):
    netlist, bench = texts
    changed = "\n".join(ln for ln in bench.splitlines() if not ln.startswith("xacct "))
    assert any(p.startswith("CCT:") for p in mismatches(netlist, changed))


def test_garbled_netlist_fails(texts):
    _, bench = texts
    assert mismatches("* nothing here\n", bench) != []
