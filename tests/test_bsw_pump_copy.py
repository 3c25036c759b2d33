"""tb/blocks/bsw_pump.sp holds a copy of mirto_bsw_drv's clock and doubler (the pump's output vp
is an inner node); the copy must match the schematic's netlist device for device."""
from pathlib import Path

import pytest

import netlist_copy

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "build" / "xschem" / "mirto_bsw_drv.spice"
DECK = ROOT / "tb" / "blocks" / "bsw_pump.sp"

NAMES = (["MEN_P", "MEN_N", "MR0C", "MR0D", "MR0A", "MR0B", "MR0S"]
         + [f"MR{i}{s}" for i in range(1, 5) for s in "PNS"]
         + ["MB1P", "MB1N", "MB2P", "MB2N", "MDAP", "MDAN", "MDBP", "MDBN", "MPS", "MFA", "MFB",
            "MNA", "MNB", "DISO", "MPA", "MPB", "CA", "CB", "CR",
            "CW0", "CW1", "CW2", "CW3", "CW4", "CWCA", "CWCB", "CWFA", "CWFB", "CWVP"])
# nets of the block -> the copy's: supplies, reference and enable from the deck, the rest prefixed
FIXED = {"vss": "0", "vdd": "vdd", "vref_bsw": "vref", "bsw_on": "on"}


def mismatches(netlist_text, deck_text):
    """The differences between the schematic's pump and the deck's copy (empty: equal)."""
    return netlist_copy.mismatches(netlist_text, deck_text, {n: f"xp{n.lower()}" for n in NAMES}, "xp", FIXED, "p")


@pytest.fixture(scope="module")
def texts():
    if not NETLIST.exists():
        pytest.fail(f"{NETLIST} is missing: run `make netlists` first")
    return NETLIST.read_text(), DECK.read_text()


def test_copy_matches_schematic(texts):
    assert mismatches(*texts) == []


def test_a_changed_size_is_caught(texts):
    netlist, deck = texts
    changed = deck.replace("xpmpa pvp pfb pfa pvp sg13_lv_pmos w=3u", "xpmpa pvp pfb pfa pvp sg13_lv_pmos w=4u")
    assert changed != deck
    assert any(p.startswith("MPA:") for p in mismatches(netlist, changed))


def test_a_changed_node_is_caught(texts):
    netlist, deck = texts
    changed = netlist.replace("XMNA fa fb vin vin", "XMNA fa fb vin vss")
    assert changed != netlist
    assert any(p.startswith("MNA:") for p in mismatches(changed, deck))


def test_a_missing_device_is_caught(texts):
    netlist, deck = texts
    changed = "\n".join(ln for ln in deck.splitlines() if not ln.startswith("xpcb "))
    assert any(p.startswith("CB:") for p in mismatches(netlist, changed))


def test_garbled_netlist_fails(texts):
    _, deck = texts
    assert mismatches("* nothing here\n", deck) != []
