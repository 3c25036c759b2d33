"""Benches `tail`, `tailloop` and `tailmm` (command benches of signoff/mirto.toml): the
replica-regulated tail.

  move   short oscillating runs of mirto_analog (code 8, Vtune 0.6 V) at VDD 1.08, 1.2, 1.32 V,
         with mirto_core on a supply source of its own, so that its current is the tail's
         alone: the largest spread of the tail's mean current over the supplies, relative to its
         1.2 V value, per band and the worse, move_pct (architecture, 'Centre tap and tail')
  loop   AC of the replica loop at the corner's supply (bias block, core and coil at their
         operating point, high band): the loop is broken between vtg and the replicas' gates
         (MPA, MPU) with a series source, T = -v(vtg)/v(replica gates); loop_pm_deg (phase margin
         at |T| = 1), loop_ugf_mhz, loop_dc_db
  start  tail_on rising (100 ps edge through 1 kohm) at the corner's supply, high band: the core's
         current from its own supply; start_settle_ns from the edge until it stays within 1% of
         its final value (mean of the last 50 ns), start_overshoot_pct, start_final_ma

usage: python -m mirto.bench_tail move|loop [high]    ('move' prints the move figures, 'loop' the loop
       and start figures; 'high': the move of the high band only)
Exits non-zero when a run fails or a figure can't be found.
"""
import os
import re
import sys
from pathlib import Path

import numpy as np

from . import vco, wave

ROOT = vco.ROOT
SUPPLIES = (1.08, 1.2, 1.32)
CODE, VTUNE = 8, 0.6


def analog_copy(folder):
    """mirto_analog with mirto_core on a port of its own, vddc (subcircuit mirto_analog_vc)."""
    text = (ROOT / "spice" / "mirto_analog.spice").read_text()
    text, n1 = re.subn(r"(?m)^\.subckt mirto_analog vdd vss", ".subckt mirto_analog_vc vddc vdd vss", text)
    text, n2 = re.subn(r"(?m)^xcore vdd ", "xcore vddc ", text)
    text, n3 = re.subn(r"(?m)^\.ends mirto_analog\b", ".ends mirto_analog_vc", text)
    text, n4 = re.subn(r"(?m)^\.include mirto_coil\.spice", f".include {ROOT}/spice/mirto_coil.spice", text)
    if (n1, n2, n3, n4) != (1, 1, 1, 1):
        raise vco.RunError(f"spice/mirto_analog.spice: can't give the core its own supply ({n1}, {n2}, {n3}, {n4})")
    path = Path(folder) / "mirto_analog_vc.spice"
    path.write_text(text)
    return path


SETTLES = (10e-9, 30e-9, 60e-9)   # a run whose envelope, frequency or drive still moves is run longer


def move_run(header, netlist, analog, band, folder):
    """One short run (mirto.vco, its guards and reruns) with the core on its own supply;
    returns (vco.Run, mean core current)."""
    swaps = [(f".include {ROOT}/spice/mirto_analog.spice", f".include {analog}"),
             ("\nxdut vdd 0 ", "\nxdut vddc vdd 0 "), (" mirto_analog\n", " mirto_analog_vc\n"),
             ("\nvdd vdd 0 dc {vdd}\n", "\nvdd vdd 0 dc {vdd}\n* the core's own supply: its current is the tail's\nvddc vddc 0 dc {vdd}\n"),
             ("\nsave time ", "\nsave time i(vddc) "), ("\nwrdata run.txt ", "\nwrdata run.txt i(vddc) ")]

    def edit(text):
        for old, new in swaps:
            if text.count(old) != 1:
                raise vco.RunError(f"short-run deck: expected one '{old.strip()}'")
            text = text.replace(old, new)
        return text

    run, data = vco.oscillate(header, netlist, band, CODE, VTUNE, folder, edit=edit, settles=SETTLES, with_data=True)
    t = data["time"]
    w = t >= run.settle_s
    itail = float(-np.trapezoid(data["i(vddc)"][w], t[w]) / (t[-1] - t[w][0]))
    if not itail > 0:
        raise vco.RunError(f"{folder}: no tail current ({itail:.3g} A)")
    return run, itail


def move(header, netlist, folder, bands):
    analog = analog_copy(folder)
    points, worst = 0, 0.0
    for band in bands:
        name = ("low", "high")[band]
        itail = {}
        for vdd in SUPPLIES:
            path = folder / f"header_{vdd}.spice"
            path.write_text(vco.corner_header(header, vdd=vdd))
            run, itail[vdd] = move_run(str(path), netlist, analog, band, folder / f"move_b{band}_{vdd}")
            points += run.points
            print(f"{name}_itail_{int(round(vdd * 100))}_ma = {itail[vdd] * 1e3:.4f}")
        spread = (max(itail.values()) - min(itail.values())) / itail[1.2] * 100
        print(f"{name}_move_pct = {spread:.3f}")
        worst = max(worst, spread)
    print(f"move_pct = {worst:.3f}")
    return points


def block_deck(header, netlist, analysis, tail_on, loop_break):
    """Bias block, core, coil and buffer, high band, from bench sources: the core on its own supply
    vddc, tail_on through 1 kohm, bsg at ct + 1.2 V (the band-switch drive's regulated value)."""
    cells = Path(netlist).read_text()
    if loop_break:
        m = re.search(r"(?ims)^\.subckt\s+mirto_bias\b.*?^\.ends", cells)
        if not m:
            raise vco.RunError(f"{netlist}: no .subckt mirto_bias")
        body = m.group(0)
        new, n = re.subn(r"(?im)^(X?MP[AU]\s+\S+\s+)vtg\b", r"\1vtgr", body)
        if n != 2:
            raise vco.RunError("mirto_bias: expected the two replica units MPA, MPU on vtg")
        new = new.replace("\n.ends", "\n* loop break: series source between vtg and the replicas' gates\nVLB vtgr vtg dc 0 ac 1\n.ends", 1)
        cells = cells.replace(body, new)
    path = Path(netlist).parent / ("cells_loop.spice" if loop_break else "cells_block.spice")
    path.write_text(cells)
    return f"""* tail bench: bias, core and coil (high band)
.include {header}
.include {path}
.include {ROOT}/spice/mirto_coil.spice
vdd vdd 0 dc {{vdd}}
vddc vddc 0 dc {{vdd}}
iib 0 ibias dc 50u
rib ibias 0 1meg
cib ibias 0 1p
{tail_on}
rton tons tail_on 1k
xbias vdd 0 ibias tail_on vtg vbn vref_bsw mirto_bias
vhi his 0 dc {{vdd}}
rhi his tail_hi 1k
vsw sws 0 dc {{vdd}}
rsw sws swon 1k
vswb swbs 0 dc 0
rswb swbs swoff 1k
* the band-switch driver's ready flag, up (high band, drive settled): leg 2 conducts
vrdy rdys 0 dc {{vdd}}
rrdy rdys bsw_rdy 1k
* code 8: sw3 on, the others off
xcore vddc 0 p n ct t1 t2 vtg tail_hi vtunes swon swoff swoff swoff swoff swon swon swon bsg bsw_rdy mirto_core
xcoil p n ct t1 t2 mirto_coil
vvt vtunes 0 dc {VTUNE}
vbo bo 0 dc 1.2
ebsg bsg bo ct 0 1
* the buffer on the tank and on vbn, its outputs loaded by the divider's ~40 fF a side
xbuf vdd 0 p n vbn outp outn mirto_buf
cop outp 0 40f
con outn 0 40f
{analysis}
.end
"""


def loop(header, netlist, folder):
    folder.mkdir(parents=True, exist_ok=True)
    analysis = f""".control
{vco.varactor_update("")}
ac dec 40 1k 10g
let t = -v(vtg)/v(xbias.vtgr)
let mag = db(t)
let ph = 180/pi*cph(t)
set wr_singlescale
set wr_vecnames
wrdata loop.txt mag ph
quit
.endc"""
    text = block_deck(header, netlist, analysis, "vton tons 0 dc {vdd}", loop_break=True)
    (folder / "loop.sp").write_text(text)
    log = run_ngspice(folder, "loop.sp")
    data = wave.read_wrdata(folder / "loop.txt") if (folder / "loop.txt").is_file() else None
    if data is None:
        raise vco.RunError(f"loop: no AC output ({log})")
    f, mag, ph = data["frequency"], data["mag"], data["ph"]
    pm, ugf, dc = loop_figures(f, mag, ph)
    print(f"loop_dc_db = {dc:.2f}")
    print(f"loop_ugf_mhz = {ugf / 1e6:.3f}")
    print(f"loop_pm_deg = {pm:.2f}")
    return len(f)


def loop_figures(f, mag_db, phase_deg):
    """(phase margin, unity-gain frequency, DC gain in dB) of a loop gain T given as dB and
    unwrapped phase in degrees; a phase margin at the first downward crossing of 0 dB.
    Raises RunError when |T| never crosses 1 from above."""
    f, mag_db, phase_deg = (np.asarray(x, dtype=float) for x in (f, mag_db, phase_deg))
    if len(f) < 2 or mag_db[0] <= 0:
        raise vco.RunError(f"loop gain {mag_db[0] if len(f) else float('nan'):.2f} dB at the lowest frequency: no crossover")
    down = np.nonzero((mag_db[:-1] > 0) & (mag_db[1:] <= 0))[0]
    if not down.size:
        raise vco.RunError("loop gain never falls through 0 dB")
    i = down[0]
    x = mag_db[i] / (mag_db[i] - mag_db[i + 1])
    ugf = float(np.exp(np.log(f[i]) + x * (np.log(f[i + 1]) - np.log(f[i]))))
    ph = np.unwrap(np.radians(phase_deg))
    ph = np.degrees(ph - 2 * np.pi * np.round(ph[0] / (2 * np.pi)))   # T's phase starts near 0 at DC
    p = ph[i] + x * (ph[i + 1] - ph[i])
    return float(180 + p), ugf, float(mag_db[0])


def start(header, netlist, folder):
    folder.mkdir(parents=True, exist_ok=True)
    t_on = 20e-9
    analysis = f""".tran 50p 420n 0 100p
.control
save time i(vddc) v(vtg) v(tail_on)
{vco.varactor_update("")}
run
set wr_singlescale
set wr_vecnames
wrdata start.txt i(vddc) v(vtg)
quit
.endc"""
    edge = f"vton tons 0 pwl 0 0 {t_on} 0 {t_on + 100e-12:.4g} {{vdd}}"
    text = block_deck(header, netlist, analysis, edge, loop_break=False)
    (folder / "start.sp").write_text(text)
    run_ngspice(folder, "start.sp")
    data = wave.read_wrdata(folder / "start.txt")
    settle, over, final = start_figures(data["time"], -data["i(vddc)"], t_on)
    print(f"start_final_ma = {final * 1e3:.4f}")
    print(f"start_settle_ns = {settle * 1e9:.2f}")
    print(f"start_overshoot_pct = {over:.3f}")
    return len(data["time"])


def start_figures(t, i, t_on, band=0.01, tail=50e-9, least=1e-3):
    """(settling time from t_on to within band of the final value, overshoot in %, final value)
    of a current that rises from 0 at t_on; the final value is the mean of the last `tail`
    seconds. Raises RunError when the current never reaches `least` amperes (no start) or is
    still outside the band over the last `tail` seconds (not settled)."""
    t, i = np.asarray(t, dtype=float), np.asarray(i, dtype=float)
    if len(t) < 3 or t[-1] - t_on < 2 * tail:
        raise vco.RunError("start-up run too short")
    last = t >= t[-1] - tail
    final = float(np.mean(i[last]))
    if not final >= least:
        raise vco.RunError(f"the tail did not start: {final * 1e3:.4f} mA at the end")
    out = np.abs(i - final) > band * final
    if np.any(out[last]):
        raise vco.RunError("the tail current is still outside its 1% band at the end of the run")
    after = t >= t_on
    outside = np.nonzero(out & after)[0]
    settle = float(t[outside[-1] + 1] - t_on) if outside.size else 0.0
    over = float(max(0.0, (np.max(i[after]) - final) / final * 100))
    return settle, over, final


def run_ngspice(folder, deck):
    import subprocess
    done = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True,
                          env=os.environ | {"OPENBLAS_NUM_THREADS": "1"})
    log = done.stdout + done.stderr
    (folder / (deck + ".log")).write_text(log)
    bad = [ln for ln in log.splitlines() if re.search(r"^\s*(Error|ERROR)\b|Timestep too small|aborted", ln)]
    if done.returncode != 0 or bad:
        raise vco.RunError(f"ngspice failed in {folder}/{deck}: {(bad or ['exit code %d' % done.returncode])[0]}")
    return log


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    what = argv[0] if argv else ""
    bands = (1,) if "high" in argv[1:] else (0, 1)
    if what not in ("move", "loop") or any(a != "high" for a in argv[1:]):
        print(__doc__.strip().splitlines()[-2], file=sys.stderr)
        return 2
    try:
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        folder = Path(os.environ["SIGNOFF_DIR"])
        if what == "move":
            points = move(header, netlist, folder, bands)
        else:
            points = loop(header, netlist, folder / "loop") + start(header, netlist, folder / "start")
        print(f"points = {points}")
    except (vco.RunError, ValueError, KeyError) as error:
        print(f"tail failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
