"""Pushing shares: which mechanism moves the carrier with VDD (a diagnostic, not a bench).

Push bench conditions (mirto_analog, codes 0 and 15, Vtune 0.6 V, both bands): one short run
at 1.2 V of the design as drawn, then runs at 1.08 and 1.32 V of the design as drawn and of
diagnostic copies, each holding one mechanism at its 1.2 V value with an ideal source:

  tail       the core's tail legs MT1, MT2 replaced by dc currents (their 1.2 V means; MT2
             in the high band only, the low band's leg 2 being off)
  bank_sd    the bank switches' S/D bias (the rppd's far end, swb) from 1.2 V or 0 V sources
  bank_gate  the bank switches' gates (sw) likewise (code 15 only: at code 0 they are at 0 V)
  bsg_ct     the band switch's gate (and the leg-2 gate's NAND) at ct + its 1.2 V bsg - ct
  buf        the buffer's input bias (the gate resistors' far end) and its tail gate

A share is the slope (f(1.32) - f(1.08)) / 0.24 V of the design less that of the copy. The
copies are measurements: the ideal sources stand for a mechanism held still, not for a design.

usage: python -m mirto.push_shares [--cells FILE] [--band 0|1] CORNER [FOLDER] [MECHANISM ...]   (CORNER: tt, ss_cold, ff_hot;
       MECHANISM: 'none' for the design's runs alone, or some of the mechanisms above; default all)
Prints one line a (mechanism, band, code) and the run's points; exits non-zero when a run fails.
"""
import os
import re
import sys
from pathlib import Path

import numpy as np

from . import vco

ROOT = vco.ROOT
KIT = "/opt/pdk/ihp-sg13g2/libs.tech/ngspice/models"
STDCELL = "/opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
CELLS = ["mirto_core", "mirto_bias", "mirto_buf", "mirto_bsw_drv", "mirto_drv"]
CORNERS = {   # as signoff writes them (process, res/cap/hbt, diode, temperature, supply)
    "tt": ("mos_tt", "typ", "dio_tt", 27, 1.2),
    "ss_cold": ("mos_ss", "wcs", "dio_ss", -20, 1.08),
    "ff_hot": ("mos_ff", "bcs", "dio_ff", 85, 1.32),
}
SUPPLIES = (1.08, 1.2, 1.32)
MECHANISMS = ("tail", "bank_sd", "bank_gate", "bsg_ct", "buf")


def header(corner):
    mos, rc, dio, temp, vdd = CORNERS[corner]
    res = "typ" if rc == "typ" else rc
    return (f"* {corner}\n.lib {KIT}/cornerMOSlv.lib {mos}\n.lib {KIT}/cornerMOShv.lib {mos}\n"
            f".lib {KIT}/cornerRES.lib res_{res}\n.lib {KIT}/cornerCAP.lib cap_{res}\n"
            f".lib {KIT}/cornerHBT.lib hbt_{res}\n.lib {KIT}/cornerDIO.lib {dio}\n"
            f".include {KIT}/sg13g2_bondpad.lib\n.option seed=1 method=gear reltol=1e-4\n"
            f".temp {temp}\n.param vdd={vdd}\n")


def subckt(text, name):
    """(start, end) of subcircuit name's body in text; raises RunError when absent."""
    m = re.search(rf"(?ims)^\.subckt\s+{name}\b[^\n]*\n(.*?)^\.ends", text)
    if not m:
        raise vco.RunError(f"no .subckt {name} in the cells' netlist")
    return m.start(1), m.end(1)


def edit(text, name, fn):
    """Apply fn to the body of subcircuit name."""
    a, b = subckt(text, name)
    return text[:a] + fn(text[a:b]) + text[b:]


def sub_line(body, instance, pattern, repl):
    """Replace pattern in the line of one instance (exactly one such line must exist)."""
    lines = body.split("\n")
    hits = [i for i, ln in enumerate(lines) if ln.split()[:1] and ln.split()[0].lower() == instance.lower()]
    if len(hits) != 1:
        raise vco.RunError(f"expected one instance {instance}, found {len(hits)}")
    new, n = re.subn(pattern, repl, lines[hits[0]], count=1)
    if n != 1:
        raise vco.RunError(f"{instance}: '{pattern}' not found in '{lines[hits[0]]}'")
    lines[hits[0]] = new
    return "\n".join(lines)


def metered(text):
    """The cells with a 0 V ammeter in each tail leg's drain (VMT1, VMT2 in mirto_core)."""
    def fn(body):
        body = sub_line(body, "XMT1", r"^(\S+)\s+ct\b", r"\1 ct_m1")
        body = sub_line(body, "XMT2", r"^(\S+)\s+d2\b", r"\1 d2_m2")
        return body + "VMT1 ct_m1 ct 0\nVMT2 d2_m2 d2 0\n"
    return edit(text, "mirto_core", fn)


def held(text, mechanism, band, code, ref):
    """The cells with one mechanism held at its 1.2 V value (ref: the 1.2 V run's figures)."""
    level = vco.word(band, code)
    if mechanism == "tail":
        def fn(body):
            body = re.sub(r"(?im)^XMT1\s.*$", f"IMT1 vdd ct_m1 dc {ref['i_mt1']:.6e}", body)
            if band == 1:   # low band: leg 2 is off behind its switch; a held current there has no path
                body = re.sub(r"(?im)^XMT2\s.*$", f"IMT2 vdd d2_m2 dc {ref['i_mt2']:.6e}", body)
            return body
        return edit(text, "mirto_core", fn)
    if mechanism in ("bank_sd", "bank_gate"):
        pin = "swb" if mechanism == "bank_sd" else "sw"
        def fn(body):
            for k in range(4):
                if pin == "swb":
                    for side in "AB":
                        body = sub_line(body, f"XRB{k}{side}", rf"\b{pin}{k}\b", f"h{pin}{k}")
                else:
                    body = sub_line(body, f"XMS{k}", rf"\b{pin}{k}\b", f"h{pin}{k}")
                body += f"VH{pin.upper()}{k} h{pin}{k} vss dc {1.2 * level[f'l_{pin}{k}']}\n"
            return body
        return edit(text, "mirto_core", fn)
    if mechanism == "bsg_ct":
        def fn(body):
            for inst in ("XMBS", "XMPB", "XMNB"):
                body = sub_line(body, inst, r"\bbsg\b", "hbsg")
            return body + f"VHB0 hb0 vss dc {ref['bsg_ct']:.6f}\nEHBSG hbsg hb0 ct vss 1\n"
        return edit(text, "mirto_core", fn)
    if mechanism == "buf":
        def fn(body):
            body = sub_line(body, "XRGP", r"\bvbb\b", "vbbh")
            body = sub_line(body, "XRGN", r"\bvbb\b", "vbbh")
            body = sub_line(body, "XMT", r"\bvbn\b", "vbnh")
            return body + f"VHBB vbbh vss dc {ref['vbb']:.6f}\nVHBN vbnh vss dc {ref['vbn']:.6f}\n"
        return edit(text, "mirto_buf", fn)
    raise ValueError(mechanism)


def run(head, cells, band, code, folder, hold_bsg=False):
    """One short run at the push bench's conditions, settled 10 ns, or 30 ns when the envelope
    or frequency still moved; returns (vco.Run, extra figures)."""
    try:
        return run_once(head, cells, band, code, folder, hold_bsg, 10e-9)
    except vco.RunError as error:
        if "still moves" not in str(error):
            raise
        return run_once(head, cells, band, code, folder, hold_bsg, 30e-9)


def run_once(head, cells, band, code, folder, hold_bsg, settle):
    folder = Path(folder)
    probes = ["xbuf.vbb", "vbn"] + (["xcore.hbsg"] if hold_bsg else [])
    state, vct = None, 0.53
    for attempt in range(2 if band == 1 else 1):
        if band == 1:
            state = vco.bsw_state(head, cells, vct, folder / f"bsw{attempt}")
        text = vco.deck(head, cells, band, code, 0.6, settle=settle, probes=probes, state=state)
        meters = "i(v.xdut.xcore.vmt1) i(v.xdut.xcore.vmt2)"
        text = text.replace("\nsave time ", f"\nsave time {meters} ").replace("\nwrdata run.txt ", f"\nwrdata run.txt {meters} ")
        data = vco.simulate(text, folder)
        settled = state["bsg"] - state["ct"] if state else None
        if hold_bsg:   # the core sees the held gate: guard that one
            data["v(xdut.bsg)"] = data["v(xdut.xcore.hbsg)"]
            settled = float(np.mean(data["v(xdut.bsg)"] - data["v(xdut.ct)"]))
        try:
            r = vco.measure(data, band, settle=settle, settled=settled)
            break
        except vco.DriveError as error:
            if attempt == 1 or band == 0:
                raise
            vct = error.vct_v
    w = data["time"] >= settle
    extra = {"i_mt1": float(np.mean(data["i(v.xdut.xcore.vmt1)"][w])),
             "i_mt2": float(np.mean(data["i(v.xdut.xcore.vmt2)"][w])),
             "vbb": float(np.mean(data["v(xdut.xbuf.vbb)"][w])),
             "vbn": float(np.mean(data["v(xdut.vbn)"][w])),
             "bsg_ct": r.bsg_ct_v}
    return r, extra


def main(argv=None):
    argv = list(sys.argv[1:] if argv is None else argv)
    cells_file, bands = None, (0, 1)
    if "--band" in argv:    # one band only
        k = argv.index("--band")
        bands = (int(argv[k + 1]),)
        del argv[k:k + 2]
    if "--cells" in argv:   # a cells' netlist of another build (e.g. signoff's cells.spice)
        k = argv.index("--cells")
        cells_file = Path(argv[k + 1])
        del argv[k:k + 2]
    if not argv or argv[0] not in CORNERS or any(m not in MECHANISMS + ("none",) for m in argv[2:]):
        print("\n".join(__doc__.strip().splitlines()[-4:-1]), file=sys.stderr)
        return 2
    mechanisms = [m for m in argv[2:] if m != "none"] if len(argv) > 2 else list(MECHANISMS)
    corner = argv[0]
    os.environ.setdefault("SPICE_USERINIT_DIR", str(ROOT / "sim"))   # the kit's OSDI models
    top = Path(argv[1] if len(argv) > 1 else ROOT / "build" / "push_shares" / corner).resolve()
    top.mkdir(parents=True, exist_ok=True)
    parts = []
    for cell in CELLS:
        path = ROOT / "build" / "xschem" / f"{cell}.spice"
        if not path.is_file():
            print(f"{path}: missing (make netlists)", file=sys.stderr)
            return 1
        parts.append(path.read_text())
    try:
        base = metered(cells_file.read_text() if cells_file else f".include {STDCELL}\n" + "\n".join(parts))
    except (OSError, vco.RunError) as error:
        print(f"push_shares failed: {error}", file=sys.stderr)
        return 1
    heads = {}
    for vdd in SUPPLIES:
        path = top / f"header_{vdd}.spice"
        path.write_text(re.sub(r"(?m)^\.param vdd=\S+", f".param vdd={vdd}", header(corner)))
        heads[vdd] = str(path)
    (top / "cells.spice").write_text(base)
    points, failed = 0, 0
    try:
        for band in bands:
            for code in (0, 15):
                tag = f"b{band}_c{code}"
                f, ref, amp, vct, itail = {}, None, {}, {}, {}
                for vdd in SUPPLIES:
                    r, extra = run(heads[vdd], str(top / "cells.spice"), band, code, top / f"{tag}_{vdd}")
                    points += r.points
                    f[vdd], amp[vdd], vct[vdd] = r.f_hz, r.tank_v, r.vct_v
                    itail[vdd] = extra["i_mt1"] + extra["i_mt2"]
                    if vdd == 1.2:
                        ref = extra
                    print(f"{tag} design vdd={vdd}: f={r.f_hz / 1e6:.2f} MHz tank={r.tank_v * 1e3:.1f} mV "
                          f"vct={r.vct_v * 1e3:.1f} mV itail={(extra['i_mt1'] + extra['i_mt2']) * 1e3:.4f} mA "
                          f"bsg-ct={extra['bsg_ct'] * 1e3:.1f} mV vbb={extra['vbb'] * 1e3:.1f} vbn={extra['vbn'] * 1e3:.1f} mV", flush=True)
                slope = (f[1.32] - f[1.08]) / 0.24
                worst = max(abs(f[1.2] - f[1.08]), abs(f[1.32] - f[1.2])) / 0.12
                move = (max(itail.values()) - min(itail.values())) / itail[1.2]
                print(f"{tag} design: {slope / 1e6:+.2f} MHz/V over 1.08-1.32 V, worst neighbouring "
                      f"{worst / 1e6:.2f} MHz/V; tail current moves {move * 100:.2f}%", flush=True)
                for mech in mechanisms:
                    if (mech == "bank_gate" and code == 0) or (mech == "bsg_ct" and band == 0):
                        continue
                    fh = {1.2: f[1.2]}
                    try:
                        for vdd in (1.08, 1.32):
                            cells = top / f"cells_{tag}_{mech}.spice"
                            cells.write_text(held(base, mech, band, code, ref))
                            r, extra = run(heads[vdd], str(cells), band, code, top / f"{tag}_{mech}_{vdd}", hold_bsg=mech == "bsg_ct")
                            points += r.points
                            fh[vdd] = r.f_hz
                            print(f"{tag} {mech} held vdd={vdd}: f={r.f_hz / 1e6:.2f} MHz tank={r.tank_v * 1e3:.1f} mV "
                                  f"vct={r.vct_v * 1e3:.1f} mV itail={(extra['i_mt1'] + extra['i_mt2']) * 1e3:.4f} mA", flush=True)
                    except vco.RunError as error:   # one share lost; the others still measured
                        print(f"{tag} {mech}: failed: {error}", flush=True)
                        failed += 1
                        continue
                    hs = (fh[1.32] - fh[1.08]) / 0.24
                    print(f"{tag} {mech}: held {hs / 1e6:+.2f} MHz/V, share {(slope - hs) / 1e6:+.2f} MHz/V", flush=True)
    except vco.RunError as error:
        print(f"push_shares failed: {error}", file=sys.stderr)
        return 1
    print(f"points = {points}")
    if failed:
        print(f"push_shares: {failed} share(s) failed", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
