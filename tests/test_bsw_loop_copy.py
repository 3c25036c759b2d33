"""tb/bsw_loop.sp holds a copy of mirto_bsw_drv's regulator for its AC loop gain (a switching
pump has no operating point); the copy must match the schematic's netlist device for device."""
from pathlib import Path

import pytest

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


def devices(text, prefix):
    """name -> (nodes, model and parameters) for every line whose name starts with prefix."""
    found = {}
    for line in text.replace("\n+", " ").splitlines():
        words = line.split()
        if not words or not words[0].lower().startswith(prefix):
            continue
        first_param = next((i for i, w in enumerate(words) if "=" in w), len(words))
        found[words[0].lower()] = (words[1:first_param - 1], words[first_param - 1:])
    return found


def mismatches(netlist_text, bench_text):
    """The differences between the schematic's regulator and the bench's copy (empty: equal)."""
    sch = devices(netlist_text, "x")
    copy = devices(bench_text, "xa")
    problems = []
    for name, copy_name in DEVICES.items():
        if f"x{name.lower()}" not in sch:
            problems.append(f"{name}: not in the schematic's netlist")
            continue
        if copy_name not in copy:
            problems.append(f"{name}: no {copy_name} in the bench")
            continue
        nodes, params = sch[f"x{name.lower()}"]
        want = [BREAK.get((name, k), FIXED.get(n, f"a{n}")) for k, n in enumerate(nodes)]
        got_nodes, got_params = copy[copy_name]
        if got_nodes != want:
            problems.append(f"{name}: nodes {got_nodes} in the bench, {want} from the schematic")
        if sorted(p.lower() for p in got_params) != sorted(p.lower() for p in params):
            problems.append(f"{name}: {got_params} in the bench, {params} in the schematic")
    return problems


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
