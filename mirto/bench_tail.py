"""Benches `tail`, `tailloop` and `tailmm` (command benches of signoff/mirto.toml): the
replica-regulated tail and its gate filter. In mirto_bias the loop holds its own node vreg; the
replicas' gates (vrep) follow vreg through CR and vtg at DC through RR; the core's tail gate vtg
takes vreg through the filter RF, CF to VDD, whose bypass switches (MSN/MSP, MRN/MRP) a one-shot
closes from tail_on's rise and from each change of tail_hi AND bsw_rdy while the loop settles.

  move   short oscillating runs of mirto_analog (code 8, Vtune 0.6 V) at VDD 1.08, 1.2, 1.32 V,
         with mirto_core on a supply source of its own, so that its current is the tail's
         alone: the largest spread of the tail's mean current over the supplies, relative to its
         1.2 V value, per band and the worse, move_pct (architecture, 'Centre tap and tail')
  loop   AC of the replica loop at the corner's supply (bias block, core and coil at their
         operating point, high band), broken between vrep and the replicas' gates (MPA, MPU) by
         a series source, T = -v(vrep)/v(replica gates); once with the bypass open (as it runs:
         the filter outside the loop at the offsets) and once with the bypass held closed (vtg's
         capacitance inside the loop, as while it settles): loop_open_pm_deg, loop_bypass_pm_deg
         and loop_pm_deg, the smaller; loop_ugf_mhz, loop_dc_db, loop_low_min_db (the least |T|
         a decade and more below the crossover) of the open run; filter_corner_khz, where |v(vtg)/v(vreg)| of the
         open run has fallen 3 dB
  start  tail_on rising (100 ps edge through 1 kohm) at the corner's supply, high band (the tank
         damped by 20 ohm, not oscillating): the core's current from its own supply;
         start_settle_ns from the edge until it stays within 1% of its final value (mean of
         the last 50 ns, after the bypass has opened), start_overshoot_pct, start_final_ma;
         start_bypass_ns, how long after the edge the bypass stays closed
  hop    the same block on and settled, leg 2 entering (bsw_rdy rising, tail_hi up) and 500 ns
         later leaving (tail_hi falling): hop_up_* and hop_down_* settling (to 1% of the new
         current), overshoot (the peak beyond it in the step's direction: mostly MT2's gate
         charge as the core's leg switch moves, before the bypass has closed), final current
         and bypass time
  noise  .noise of the core's current (a current-controlled source on the core's own supply, no
         noise of its own; bias block, core and coil at their DC operating point, code 8):
         noise_low_na at 6.4 MHz in the low band (leg 1), noise_high_na at 2.5 MHz in the high
         band (both legs), nA/rtHz (design review R24)

usage: python -m mirto.bench_tail move|loop [high]    ('move' prints the move figures, 'loop' the loop,
       start, hop and noise figures; 'high': the move of the high band only)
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


BIAS_PORTS = "vdd 0 ibias tail_on tail_hi bsw_rdy vtg vbn vref_bsw"   # mirto_bias's ports, bench nets


def bias_edit(cells, subs):
    """cells with mirto_bias's body edited: subs is a list of (pattern, replacement, count) applied
    with re.subn in its .subckt; each must match exactly count times (else RunError)."""
    m = re.search(r"(?ims)^\.subckt\s+mirto_bias\b.*?^\.ends", cells)
    if not m:
        raise vco.RunError("no .subckt mirto_bias in the cells' netlist")
    body = m.group(0)
    for pattern, repl, count in subs:
        body, n = re.subn(pattern, repl, body)
        if n != count:
            raise vco.RunError(f"mirto_bias: expected {count} match(es) of {pattern!r}, found {n}")
    return cells.replace(m.group(0), body)


# the loop broken at the replicas' gates: on a node of their own, fed from vrep by a series source
LOOP_BREAK = [(r"(?im)^(X?MP[AU]\s+\S+\s+)vrep\b", r"\1vrepr", 2),
              (r"(?i)\n\.ends", "\n* loop break: series source between vrep and the replicas' gates\n"
                               "VLB vrepr vrep dc 0 ac 1\n.ends", 1)]
# the bypass held closed: the NMOS switches' gates (MSN across RF, MRN across RR) at VDD, the
# PMOS switches' (MSP, MRP) at ground
BYPASS_CLOSED = [(rf"(?im)^(X?{name}\s+\S+\s+)\S+", rf"\1{rail}", 1)
                 for name, rail in (("MSN", "vdd"), ("MRN", "vdd"), ("MSP", "vss"), ("MRP", "vss"))]


def block_deck(header, netlist, analysis, tail_on, name="block", subs=(), band="1", ready=None, ac="", damp=False):
    """Bias block, core, coil and buffer from bench sources: the core on its own supply vddc,
    tail_on through 1 kohm, band "1" (high: tail_hi up, bsg at ct + 1.2 V, the band-switch
    drive's regulated value) or "0" (low: tail_hi down, bsg at 0) or a parameter's name (a
    0/1 parameter of the deck); ready: the source of bsw_rdy (default: up with the band).
    subs: edits of mirto_bias (bias_edit); ac: an AC part for the bias current source; damp:
    20 ohm across p-n (transient runs: the tank must not start oscillating from the pair's
    balanced point, a beat at the run's 100 ps step that hides the tail's own current)."""
    cells = Path(netlist).read_text()
    if subs:
        cells = bias_edit(cells, subs)
    path = Path(netlist).parent / f"cells_{name}.spice"
    path.write_text(cells)
    hi = f"{{{band}}}"
    ready = ready or f"vrdy rdys 0 dc {{{band}*vdd}}"
    return f"""* tail bench: bias, core and coil
.include {header}
.include {path}
.include {ROOT}/spice/mirto_coil.spice
vdd vdd 0 dc {{vdd}}
vddc vddc 0 dc {{vdd}}
iib 0 ibias dc 50u{ac}
rib ibias 0 1meg
cib ibias 0 1p
{tail_on}
rton tons tail_on 1k
xbias {BIAS_PORTS} mirto_bias
vhi his 0 dc {{{band}*vdd}}
rhi his tail_hi 1k
vsw sws 0 dc {{vdd}}
rsw sws swon 1k
vswb swbs 0 dc 0
rswb swbs swoff 1k
* the band-switch driver's ready flag (up: high band, drive settled; leg 2 conducts)
{ready}
rrdy rdys bsw_rdy 1k
* code 8: sw3 on, the others off
xcore vddc 0 p n ct t1 t2 vtg tail_hi vtunes swon swoff swoff swoff swoff swon swon swon bsg bsw_rdy mirto_core
xcoil p n ct t1 t2 mirto_coil
{"* the tank held from oscillating (the pair's -2/gm is ~ -60 ohm)" + chr(10) + "rdamp p n 20" if damp else ""}
vvt vtunes 0 dc {VTUNE}
vbo bo 0 dc {{1.2*{band}}}
ebsg bsg bo ct 0 {hi}
* the buffer on the tank and on vbn, its outputs loaded by the divider's ~40 fF a side
xbuf vdd 0 p n vbn outp outn mirto_buf
cop outp 0 40f
con outn 0 40f
{analysis}
.end
"""


def ac_loop(header, netlist, folder, name, subs):
    """One AC run of the broken loop: its wrdata columns (frequency, mag, ph, fmag)."""
    analysis = f""".control
{vco.varactor_update("")}
ac dec 40 1k 10g
let t = -v(xbias.vrep)/v(xbias.vrepr)
let mag = db(t)
let ph = 180/pi*cph(t)
let fmag = db(v(vtg)/v(xbias.vreg))
set wr_singlescale
set wr_vecnames
wrdata {name}.txt mag ph fmag
quit
.endc"""
    text = block_deck(header, netlist, analysis, "vton tons 0 dc {vdd}", name=name, subs=subs)
    (folder / f"{name}.sp").write_text(text)
    log = run_ngspice(folder, f"{name}.sp")
    if not (folder / f"{name}.txt").is_file():
        raise vco.RunError(f"{name}: no AC output ({log[-300:]})")
    return wave.read_wrdata(folder / f"{name}.txt")


def loop(header, netlist, folder):
    folder.mkdir(parents=True, exist_ok=True)
    opened = ac_loop(header, netlist, folder, "loop", LOOP_BREAK)
    closed = ac_loop(header, netlist, folder, "loop_bypass", LOOP_BREAK + BYPASS_CLOSED)
    for line in loop_lines(opened, closed):
        print(line)
    return len(opened["frequency"]) + len(closed["frequency"])


def corner_frequency(f, gain_db, drop_db=3.0):
    """The lowest frequency where a low-pass gain (dB) has fallen drop_db below its value at the
    lowest frequency (log-interpolated). Raises RunError when it never does."""
    f, g = np.asarray(f, dtype=float), np.asarray(gain_db, dtype=float)
    if len(f) < 2 or len(f) != len(g):
        raise vco.RunError("filter gain: fewer than 2 points")
    level = g[0] - drop_db
    below = np.nonzero((g[:-1] > level) & (g[1:] <= level))[0]
    if not below.size or np.any(g[: below[0] + 1] <= level):
        raise vco.RunError(f"filter gain never falls {drop_db} dB below its low-frequency value")
    i = below[0]
    x = (g[i] - level) / (g[i] - g[i + 1])
    return float(np.exp(np.log(f[i]) + x * (np.log(f[i + 1]) - np.log(f[i]))))


def loop_figures(f, mag_db, phase_deg):
    """(phase margin, unity-gain frequency, DC gain in dB) of a loop gain T given as dB and
    phase in degrees (unwrapped here): the unity-gain frequency is the last downward crossing of
    0 dB; the phase margin is the smallest over every crossing of 0 dB, so that a dip of |T|
    below 1 at low frequencies (the notch between RF's and RR's time constants) is judged too,
    not taken for the crossover. Raises RunError when |T| is not above 1 at the lowest frequency
    and below 1 at the highest."""
    f, mag_db, phase_deg = (np.asarray(x, dtype=float) for x in (f, mag_db, phase_deg))
    if len(f) < 2 or mag_db[0] <= 0:
        raise vco.RunError(f"loop gain {mag_db[0] if len(f) else float('nan'):.2f} dB at the lowest frequency: no crossover")
    if mag_db[-1] > 0:
        raise vco.RunError("loop gain never falls through 0 dB")
    ph = np.unwrap(np.radians(phase_deg))
    ph = np.degrees(ph - 2 * np.pi * np.round(ph[0] / (2 * np.pi)))   # T's phase starts near 0 at DC
    cross = np.nonzero((mag_db[:-1] > 0) != (mag_db[1:] > 0))[0]
    margins, ugf = [], None
    for i in cross:
        x = mag_db[i] / (mag_db[i] - mag_db[i + 1])
        margins.append(180 + ph[i] + x * (ph[i + 1] - ph[i]))
        if mag_db[i] > 0:
            ugf = float(np.exp(np.log(f[i]) + x * (np.log(f[i + 1]) - np.log(f[i]))))
    return float(min(margins)), ugf, float(mag_db[0])


def low_min_db(f, mag_db, ugf):
    """The loop gain's least value (dB) below a tenth of the unity-gain frequency, where the
    regulation should be strong: it shows the sag between RF's and RR's time constants."""
    f, mag_db = np.asarray(f, dtype=float), np.asarray(mag_db, dtype=float)
    below = f < ugf / 10
    if not below.any():
        raise vco.RunError("loop gain: no point a decade below the unity-gain frequency")
    return float(np.min(mag_db[below]))


def loop_lines(opened, closed):
    """The printed loop figures from the two AC records (bypass open, bypass held closed), each a
    dict of frequency, mag (dB), ph (deg) and, for the open one, fmag (dB of v(vtg)/v(vreg)):
    loop_pm_deg is the smaller phase margin of the two."""
    pm, ugf, dc = loop_figures(opened["frequency"], opened["mag"], opened["ph"])
    pm_c, ugf_c, _ = loop_figures(closed["frequency"], closed["mag"], closed["ph"])
    return [f"loop_dc_db = {dc:.2f}",
            f"loop_ugf_mhz = {ugf / 1e6:.3f}",
            f"loop_low_min_db = {low_min_db(opened['frequency'], opened['mag'], ugf):.2f}",
            f"loop_open_pm_deg = {pm:.2f}",
            f"loop_bypass_ugf_mhz = {ugf_c / 1e6:.3f}",
            f"loop_bypass_pm_deg = {pm_c:.2f}",
            f"loop_pm_deg = {min(pm, pm_c):.2f}",
            f"filter_corner_khz = {corner_frequency(opened['frequency'], opened['fmag']) / 1e3:.2f}"]


def transient(t_stop, t_max, out):
    """The control part of the start-up and hop runs: the core's supply current, vtg and the
    bypass's gate written to out."""
    return f""".tran 50p {t_stop:.4g} 0 {t_max:.4g}
.control
save time i(vddc) v(vtg) v(xbias.byp)
{vco.varactor_update("")}
run
set wr_singlescale
set wr_vecnames
wrdata {out} i(vddc) v(vtg) v(xbias.byp)
quit
.endc"""


def start(header, netlist, folder):
    folder.mkdir(parents=True, exist_ok=True)
    t_on = 20e-9
    analysis = transient(T_START, 100e-12, "start.txt")
    edge = f"vton tons 0 pwl 0 0 {t_on} 0 {t_on + 100e-12:.4g} {{vdd}}"
    text = block_deck(header, netlist, analysis, edge, name="start", damp=True)
    (folder / "start.sp").write_text(text)
    run_ngspice(folder, "start.sp")
    data = wave.read_wrdata(folder / "start.txt")
    vdd = supply(header)
    settle, over, final = start_figures(data["time"], -data["i(vddc)"], t_on)
    closed = bypass_time(data["time"], data["v(xbias.byp)"], t_on, vdd / 2, already=True)
    print(f"start_final_ma = {final * 1e3:.4f}")
    print(f"start_settle_ns = {settle * 1e9:.2f}")
    print(f"start_overshoot_pct = {over:.3f}")
    print(f"start_bypass_ns = {closed * 1e9:.2f}")
    return len(data["time"])


T_START = 600e-9              # start-up run: the bypass opens 215-350 ns after tail_on, then 50 ns final
T_UP, T_DOWN, T_HOP = 20e-9, 520e-9, 1020e-9   # hop run: leg 2 enters, leaves, end (500 ns each)


def hop(header, netlist, folder):
    """Leg 2 entering (bsw_rdy rising with tail_hi up) and leaving (tail_hi falling) with the
    block on and settled: the core's current and the bypass at each change."""
    folder.mkdir(parents=True, exist_ok=True)
    analysis = transient(T_HOP, 200e-12, "hop.txt")
    edge = 100e-12
    ready = f"vrdy rdys 0 pwl 0 0 {T_UP:.4g} 0 {T_UP + edge:.4g} {{vdd}}"
    text = block_deck(header, netlist, analysis, "vton tons 0 dc {vdd}", name="hop", ready=ready, damp=True)
    # tail_hi falls at T_DOWN (the band falls; bsw_rdy follows later, after the drive has fallen)
    text, n = re.subn(r"(?m)^vhi his 0 dc \{1\*vdd\}$",
                      f"vhi his 0 pwl 0 {{vdd}} {T_DOWN:.4g} {{vdd}} {T_DOWN + edge:.4g} 0", text)
    if n != 1:
        raise vco.RunError("hop deck: no tail_hi source to step")
    (folder / "hop.sp").write_text(text)
    run_ngspice(folder, "hop.sp")
    data = wave.read_wrdata(folder / "hop.txt")
    t, i, byp = data["time"], -data["i(vddc)"], data["v(xbias.byp)"]
    half = supply(header) / 2
    for name, t0, t1 in (("up", T_UP, T_DOWN), ("down", T_DOWN, T_HOP)):
        settle, over, final = step_figures(t, i, t0, t1)
        w = t <= t1
        closed = bypass_time(t[w], byp[w], t0, half)
        print(f"hop_{name}_final_ma = {final * 1e3:.4f}")
        print(f"hop_{name}_settle_ns = {settle * 1e9:.2f}")
        print(f"hop_{name}_overshoot_pct = {over:.3f}")
        print(f"hop_{name}_bypass_ns = {closed * 1e9:.2f}")
    return len(t)


def supply(header):
    """The corner's VDD from its header's '.param vdd=' line."""
    m = re.findall(r"(?m)^\.param vdd=(\S+)\s*$", Path(header).read_text())
    if len(m) != 1:
        raise vco.RunError(f"{header}: expected one '.param vdd=' line, found {len(m)}")
    return float(m[0])


def bypass_time(t, v, t_event, level, already=False, reach=20e-9):
    """How long after t_event the bypass control v stays above level (switch closed): to its
    first fall through level after t_event. It must be above level within `reach` of the event
    (or already at it, already=True: closed while the block was off) and below level from its fall to
    the end of the record. Raises RunError otherwise (a one-shot that never fires or never ends)."""
    t, v = np.asarray(t, dtype=float), np.asarray(v, dtype=float)
    after = t >= t_event
    if len(t) < 3 or not after.any():
        raise vco.RunError("bypass: no record after the event")
    ta, va = t[after], v[after]
    high = np.nonzero(va > level)[0]
    closed = va[0] > level if already else high.size and ta[high[0]] - t_event <= reach
    if not closed:
        raise vco.RunError("bypass: the switch was not closed at the event")
    falls = np.nonzero((va[:-1] > level) & (va[1:] <= level))[0]
    falls = falls[falls >= high[0]]
    if not falls.size or np.any(va[falls[0] + 1:] > level):
        raise vco.RunError("bypass: the switch did not open again (or closed again) before the end")
    k = falls[0]
    x = (va[k] - level) / (va[k] - va[k + 1])
    return float(ta[k] + x * (ta[k + 1] - ta[k]) - t_event)


def step_figures(t, i, t0, t1, band=0.01, tail=50e-9, before=5e-9):
    """(settling time, overshoot in %, final value) of a current stepped at t0, read up to (not
    including) t1:
    final is the mean over the last `tail` before t1, the start value the mean over `before`
    ahead of t0; settling lasts from t0 until i stays within band of final; the overshoot is the
    peak beyond final in the step's own direction. Raises RunError when the record does not
    cover the window, when the step is smaller than twice the band (nothing stepped), or when
    i is still outside the band over the last `tail`."""
    t, i = np.asarray(t, dtype=float), np.asarray(i, dtype=float)
    if len(t) < 3 or t[0] > t0 - before or t[-1] < t1 - 1e-12 or t1 - t0 < 2 * tail:
        raise vco.RunError("step: the record does not cover the step's window")
    w = (t >= t0) & (t < t1)          # up to the next step, which may start at t1
    last = w & (t >= t1 - tail)
    final = float(np.mean(i[last]))
    start = float(np.mean(i[(t >= t0 - before) & (t < t0)]))
    if not abs(final - start) > 2 * band * abs(final):
        raise vco.RunError(f"step: {start * 1e3:.4f} to {final * 1e3:.4f} mA, no step")
    out = np.abs(i - final) > band * abs(final)
    if np.any(out[last]):
        raise vco.RunError("step: the current is still outside its band at the end of the window")
    idx = np.nonzero(w)[0]
    outside = idx[out[idx]]
    settle = float(t[outside[-1] + 1] - t0) if outside.size else 0.0
    sign = 1.0 if final > start else -1.0
    peak = float(np.max(sign * i[w]))          # the farthest point in the step's direction
    over = max(0.0, (peak - sign * final) / abs(final) * 100)
    return settle, over, final


FM_LOW, FM_HIGH = 6.4e6, 2.5e6   # phase-noise offsets of the two bands (specification)


def noise(header, netlist, folder):
    """.noise of the core's current, low band (leg 1) at FM_LOW and high band (both legs) at
    FM_HIGH, in one ngspice run (the band a parameter)."""
    folder.mkdir(parents=True, exist_ok=True)
    runs = []
    for hi, fm, plot in ((0, FM_LOW, "noise1"), (1, FM_HIGH, "noise3")):
        runs.append(f"""alterparam hi={hi}
reset
{vco.varactor_update("")}
noise v(hout) iib lin 2 {fm:.6g} {fm * 1.01:.6g}
setplot {plot}
wrdata noise_{hi}.txt onoise_spectrum
setplot const""")
    analysis = """.param hi=0
* the core's current as a voltage: a controlled source adds no noise
hs hout 0 vddc 1
.control
set wr_singlescale
set wr_vecnames
""" + "\n".join(runs) + "\nquit\n.endc"
    text = block_deck(header, netlist, analysis, "vton tons 0 dc {vdd}", name="noise", band="hi", ac=" ac 1")
    (folder / "noise.sp").write_text(text)
    for hi in (0, 1):
        (folder / f"noise_{hi}.txt").unlink(missing_ok=True)
    run_ngspice(folder, "noise.sp")
    lines, points = noise_lines(folder)
    for line in lines:
        print(line)
    return points


def noise_lines(folder):
    """(printed lines, points) from the noise run's records in folder: noise_0.txt (low band,
    read at FM_LOW) and noise_1.txt (high band, at FM_HIGH), in nA/rtHz. A missing, truncated or
    garbled record raises ValueError (wave.read_wrdata), one that does not serve RunError."""
    lines, points = [], 0
    for hi, fm, name in ((0, FM_LOW, "low"), (1, FM_HIGH, "high")):
        data = wave.read_wrdata(Path(folder) / f"noise_{hi}.txt")
        lines.append(f"noise_{name}_na = {noise_at(data, fm) * 1e9:.5f}")
        points += len(data["frequency"])
    return lines, points


def noise_at(data, f):
    """The output noise density (onoise_spectrum, here A/rtHz through a 1 ohm transresistance)
    of a wrdata noise record at frequency f (linear interpolation). Raises RunError when the
    record lacks the columns, does not span f, or holds a density that is not positive."""
    try:
        fs, s = np.asarray(data["frequency"], dtype=float), np.asarray(data["onoise_spectrum"], dtype=float)
    except KeyError as error:
        raise vco.RunError(f"noise record without {error}") from None
    if len(fs) < 2 or not fs[0] <= f <= fs[-1] * (1 + 1e-9):
        raise vco.RunError(f"noise record does not span {f / 1e6:.4g} MHz")
    if not np.all(s > 0):
        raise vco.RunError("noise record holds a density that is not positive")
    return float(np.interp(f, fs, s))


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
            points = (loop(header, netlist, folder / "loop") + start(header, netlist, folder / "start")
                      + hop(header, netlist, folder / "hop") + noise(header, netlist, folder / "noise"))
        print(f"points = {points}")
    except (vco.RunError, ValueError, KeyError) as error:
        print(f"tail failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
