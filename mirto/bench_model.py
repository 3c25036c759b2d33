"""Bench `model` (a command bench of signoff/mirto.toml): the model (mirto.model) at the corner
that signoff gives, from block runs of the cells ($SIGNOFF_HEADER, $SIGNOFF_NETLIST: the drawn
core from its extraction), against short runs of the whole analog top.

For each band:
  1. Short runs of mirto_analog (mirto.vco, the design as drawn) at codes 0, 8 and 15, Vtune 0.6 V:
     the transistors' frequency for the agreement row, and the operating point (centre tap,
     band-switch drive) that the blocks are biased at. The code-8 run then goes on (the same
     paused run) with 1.5 % more current pushed into the centre tap (K_tail, Hz/A), and in the
     high band with the band switch's gate offset by +5 mV and then -5 mV from its drive (a
     current source across 10 ohm between the drive's node and the gate, in a copy of
     mirto_analog: K_bsg, Hz/V); the drive's ripple over the last 40 ns gives the pump spur.
  2. Tail block (mirto_bias and the core with p, n and ct held at the short run's centre tap):
     the tail's DC current into ct, and its noise at the offset (.noise through a
     current-controlled source on a 0 V sense).
  3. Coil block (mirto_coil with the core's band switch across t1-t2, its gate at the run's
     drive, or 0 V): Z across p-n from 3 to 6 GHz (.ac).
  4. Tank block (core, buffer and its divider load, the coil left out; p and n driven with
     sines about a common mode that floats on the tail's current): G_T and C_T at each code
     (0, 8, 15) and Vtune (0.15, 0.6, 1.05 V), at two drive amplitudes; the amplitude where
     G_T + Re Y_L = 0, C_T there, and f from Im Y_L + 2 pi f C_T = 0. The same at the tail's
     current + 1.5 % (the model's K_tail), with a current into the buffer's bias vbb (K_buf, per
     volt of its input gate's move) and with the off bank bits' bias lines 5 mV up (K_bank, codes
     0 and 8; code 15 has no switch off).
  5. Tank noise block (coil, core, buffer at the DC point with ct held at the block's common
     mode): S_i across p-n at f (.noise), for Leeson's tank term; and a bias noise block (bias,
     driver cells, coil, core, buffer): the noise of the buffer's input gate and of an off bank
     switch's node at the offset.
  6. High band: the band-switch regulator's noise, bsg - ct (.noise of the regulator copy of
     tb/bsw_loop.sp, loop closed, its pump's Thevenin source set where the copy's pump node sits
     at the short run's settled value).
Phase noise at each point: the tank term plus one FM term K^2 S / (2 fm^2) for each control node
that the carrier follows: the tail current, the buffer's input bias, the off bank switches' bias
(all their lines' noise taken as one node's: an upper bound) and, in the high band, bsg - ct.
K_tail and K_bsg are the model's at each point, raised to the short run's at code 8, Vtune 0.6 V
where that is steeper; K_buf and K_bank are the model's at Vtune 0.6 V (the FM terms at Vtune
0.15 and 1.05 V use the slopes at 0.6 V: an approximation, stated in the datasheet).

Prints: pn_low_dbc (worst at 6.4 MHz over codes 0, 8, 15 and Vtune 0.15, 0.6, 1.05 V), pn_high_dbc
(2.5 MHz), f_err_pct (largest |f_model - f_tr|/f_tr at codes 0, 8, 15, Vtune 0.6 V, both bands),
each term of the worst point, the tank term, FOM, the spread of f at code 8 and V_TRIM against
f_c, the pump spur, Vtune's slope, the blocks' parameters, and points. Every figure is from the
model, or from the short runs where named _tr. Exits non-zero when a run or a block fails.
"""
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from . import model, vco, wave

ROOT = vco.ROOT
CODES = (0, 8, 15)
VTUNES = (0.15, 0.6, 1.05)
V_REF = 0.6                      # the agreement row's Vtune and the short runs'
FM = {0: 6.4e6, 1: 2.5e6}        # offsets of the phase-noise rows
NAMES = {0: "low", 1: "high"}
DI_TAIL = {0: 35e-6, 1: 110e-6}  # ~1.5 % of each band's tail current, pushed into ct
F_ERR_STOP = 3.0                 # %: a model this far off the short runs estimates nothing more
DV_BSG_MODEL = 5e-3             # the model's own step of bsg - ct (coil block)
DV_BSG = 5e-3                    # the short run's drive offset, +-5 mV in series with the switch's gate
R_KB = 10.0                      # ohm: the offset's resistor between the drive and the gate
I_BUF = 0.4e-6                   # tank block: into the buffer's bias vbb (~13 kohm): ~5 mV at its input gates
DV_BANK = 5e-3                   # tank block: the off bank bits' bias lines (swb) moved by this
K_SETTLE_TAIL = 10e-9            # after a step of the tail current or the gate offset (the tank's and ct's own time)
AMP_RATIOS = (0.9, 1.1)          # tank block drives, about the short run's amplitude
F_GRID = (3.0e9, 6.0e9, 301)     # coil block sweep
PERIODS, MEASURED, STEPS = 10, 6, 100   # tank block: periods run, the last ones measured, points a period
T_RIPPLE = 40e-9                 # the drive's ripple is read over the run's last 40 ns


def read(folder, name, columns):
    """A wrdata file's columns (besides its scale); RunError when garbled or missing."""
    try:
        data = wave.read_wrdata(Path(folder) / name)
    except ValueError as error:
        raise vco.RunError(str(error)) from None
    missing = [c for c in columns if c not in data]
    if missing:
        raise vco.RunError(f"{name}: no column {missing}")
    return data


def printed(log, name):
    """The one value that ngspice printed as 'name = number'; RunError otherwise."""
    found = re.findall(rf"(?m)^{re.escape(name)}\s*=\s*(\S+)\s*$", log)
    if len(found) != 1:
        raise vco.RunError(f"expected one printed '{name} = ...', found {len(found)}")
    try:
        return float(found[0])
    except ValueError:
        raise vco.RunError(f"printed {name} = {found[0]!r}: not a number") from None


def points_in(log):
    return sum(int(m) for m in re.findall(r"No\. of Data Rows\s*:\s*(\d+)", log))


def bits(code):
    return {f"b{k}": (code >> k) & 1 for k in range(4)}


COMMON = """.include {header}
.include {netlist}
vdd vdd 0 dc {{vdd}}
vhi hi 0 dc {{vdd}}
vlo lo 0 dc 0
* bias current from the bench: 50 uA through 1 Mohm || 1 pF
iib 0 ibias dc 50u{ac}
rib ibias 0 1meg
cib ibias 0 1p
* the bias block on, in the band (its tail_hi and bsw_rdy inputs)
xbias vdd 0 ibias hi {band_hi} {band_hi} vtg vbn vref_bsw mirto_bias
"""

# dswb: the off bits' bias lines moved up (the tank block's bank slope; 0 elsewhere)
CONTROL_WORD = """vvt vtune 0 dc {vt}
vs3 sw3 0 dc {b3*vdd}
vs2 sw2 0 dc {b2*vdd}
vs1 sw1 0 dc {b1*vdd}
vs0 sw0 0 dc {b0*vdd}
vsb3 swb3 0 dc {(1-b3)*(vdd+dswb)}
vsb2 swb2 0 dc {(1-b2)*(vdd+dswb)}
vsb1 swb1 0 dc {(1-b1)*(vdd+dswb)}
vsb0 swb0 0 dc {(1-b0)*(vdd+dswb)}
"""

DIVIDER = """* the buffer's load: the divider as in every short run, on its own supply
vddl vddl 0 dc {vdd}
iibd vddl ibd dc 100u
ribd ibd 0 1meg
cibd ibd 0 1p
xdiv vddl 0 ibd outp outn cml_div2
"""


def varactors():
    return vco.varactor_update("")


def at_point(params):
    """Control lines that move a block deck to its next point: one alterparam a line (several on
    one line take only the first, doc/failures.md 79), a reset, and the varactors' temperature
    update again (the reset drops an altermod: every run at 85 C stopped without it)."""
    return "\n".join(f"alterparam {n}={v}" for n, v in params.items()) + f"\nreset\n{varactors()}"


# --- 1. short runs with their slopes --------------------------------------------------------

def tone(t, x, f_lo, f_hi):
    """(f, peak) of the largest tone of x between f_lo and f_hi (linear trend removed): the
    frequency from the zero-padded spectrum's peak, the peak from a least-squares fit there."""
    t = np.asarray(t, dtype=float)
    x = np.asarray(x, dtype=float)
    n = 4096
    tu = np.linspace(t[0], t[-1], n)
    xu = np.interp(tu, t, x)
    xu = xu - np.polyval(np.polyfit(tu, xu, 1), tu)
    spec = np.abs(np.fft.rfft(xu * np.hanning(n), 16 * n))
    freqs = np.fft.rfftfreq(16 * n, tu[1] - tu[0])
    band = (freqs >= f_lo) & (freqs <= f_hi)
    if not band.any():
        raise model.ModelError(f"tone: {t[-1] - t[0]:.3g} s resolves nothing in {f_lo:.3g}-{f_hi:.3g} Hz")
    f = float(freqs[band][np.argmax(spec[band])])
    if f * (t[-1] - t[0]) < 3:
        raise model.ModelError(f"tone: {f / 1e6:.1f} MHz shows fewer than 3 periods in the record")
    w = 2 * np.pi * f * tu
    m = np.column_stack([np.cos(w), np.sin(w), np.ones(n)])
    c, s, _ = np.linalg.lstsq(m, xu, rcond=None)[0]
    return f, float(math.hypot(c, s))


def window(session, band, settle, drive_v):
    """Measure the paused run on after a change: settle, then two windows of whole periods; a
    fixed count of longer settlings (a change that has not settled is measured later, never
    accepted unsettled). drive_v: the drive before the change; the window's own drive must lie
    within 10 mV of it (the drive moves a few mV by design here, R8's guard stands for the run)."""
    t_from = session.t_end
    t_meas = vco.WINDOW / vco.F_NOMINAL[band]
    for extra in (settle, 2 * settle, 4 * settle):
        data = session.go(t_from + extra + t_meas)
        try:
            return vco.measure(data, band, settle=t_from + extra, settled=drive_v,
                               drive_drift=vco.DRIVE_DRIFT_V if band == 1 else None)
        except vco.DriftError:
            continue
        except vco.DriveError as error:
            raise vco.RunError(f"after a slope's change: {error}") from None
    raise vco.RunError(f"not settled {4 * settle * 1e9:.0f} ns after a slope's change")


def step_slope(session, band, on, off, settle, base):
    """A slope from a step and back: the run with the change (on, an alter line), then without it
    (off); the change's effect against the mean of the windows before and after it, so that a
    slow drift of the run (the drive's and the tail filter's own settling) cancels to first
    order. Returns (the window with the change, the window after, the df it caused)."""
    drive = base.bsg_ct_v if band == 1 else None
    session.alter(on)
    r_on = window(session, band, settle, drive)
    session.alter(off)
    r_off = window(session, band, settle, r_on.bsg_ct_v if band == 1 else None)
    return r_on, r_off, r_on.f_hz - (base.f_hz + r_off.f_hz) / 2


def analog_offset_copy(folder):
    """mirto_analog with the band switch's gate (xcore's bsg pin) on a node of its own, bsgk,
    which the short run's deck holds at bsg plus the drive offset of the bsg - ct slope: it moves
    the gate at once, whatever the drive's filter."""
    text = (ROOT / "spice" / "mirto_analog.spice").read_text()
    text, n1 = re.subn(r"(?m)^(xcore .*) bsg bsw_rdy mirto_core$",
                       r"* the band switch's gate on a node of its own: the deck puts the model's drive offset\n"
                       r"* between bsg and bsgk\n\1 bsgk bsw_rdy mirto_core", text)
    text, n2 = re.subn(r"(?m)^\.include mirto_coil\.spice", f".include {ROOT}/spice/mirto_coil.spice", text)
    if (n1, n2) != (1, 1):
        raise vco.RunError(f"spice/mirto_analog.spice: can't put a source in series with the band switch's gate ({n1}, {n2})")
    path = Path(folder) / "mirto_analog_kb.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


def short_run(header, netlist, folder, band, code, slopes=False):
    """The short run at (band, code, V_REF); with slopes, its slope to the tail current from the
    same paused run, and in the high band the pump's ripple: (Run, {k_tail[, ripple_v,
    ripple_hz]}), else (Run, {})."""
    def edit(text):
        add = "* slope: current pushed into the centre tap\nitk vdd xdut.ct dc 0\n"
        line = re.search(r"(?m)^\.ic .*$", text)[0]
        text = text.replace(line, add + line)
        # room for the slope's windows after the run's own (a paused run goes only as far as asked)
        tran = re.search(r"(?m)^\.tran (\S+) (\S+) 0 (\S+)$", text)
        room = 8 * (4 * K_SETTLE_TAIL + vco.WINDOW / vco.F_NOMINAL[band])
        return text.replace(tran[0], f".tran {tran[1]} {vco.spice_number(tran[2]) + room:.6g} 0 {tran[3]}")

    def then(session, data, run):
        out = {}
        _, r_off, df = step_slope(session, band, f"alter itk dc = {DI_TAIL[band]:.6g}", "alter itk dc = 0",
                                  K_SETTLE_TAIL, run)
        out["k_tail"] = df / DI_TAIL[band]
        if band == 1:
            d = session.data
            t = d["time"]
            last = t >= t[-1] - T_RIPPLE
            try:
                out["ripple_hz"], out["ripple_v"] = tone(t[last], (d["v(xdut.bsg)"] - d["v(xdut.ct)"])[last],
                                                         30e6, 1e9)
            except model.ModelError as error:
                raise vco.RunError(str(error)) from None
        return out

    if not slopes:
        return vco.oscillate(header, netlist, band, code, V_REF, folder), {}
    return vco.oscillate(header, netlist, band, code, V_REF, folder, edit=edit, then=then)


def offset_run(header, netlist, folder, code, dv):
    """A short high-band run at (code, V_REF) with the band switch's gate held dv above its drive
    from the start: a current source across 10 ohm between the drive's node bsg and the gate
    bsgk (a copy of mirto_analog with the gate on a node of its own; no current leaves bsg). Two
    such runs, +5 and -5 mV, give K_bsg. (The same offset made in a paused run, in its windows,
    stopped the run at the resume after the second change, whatever the source: doc/failures.md
    91.)"""
    copy = analog_offset_copy(folder)

    def edit(text):
        inc = f".include {ROOT}/spice/mirto_analog.spice"
        if text.count(inc) != 1:
            raise vco.RunError(f"short-run deck: expected one '{inc}'")
        text = text.replace(inc, f".include {copy}")
        line = re.search(r"(?m)^\.ic .*$", text)[0]
        add = (f"* the drive offset: {dv * 1e3:+.1f} mV, i(ikbs) x 10 ohm between bsg and the switch's gate\n"
               f"rkb xdut.bsgk xdut.bsg {R_KB:g}\nikbs xdut.bsg xdut.bsgk dc {dv / R_KB:.6g}\n")
        return text.replace(line, add + line)

    return vco.oscillate(header, netlist, 1, code, V_REF, folder, edit=edit)


# --- 2. tail block -----------------------------------------------------------------------------

def tail_block(header, netlist, folder, band, vct, sweep=None):
    """(I_tail, S_tail at FM[band], points) with ct at vct: the tail's DC current and its noise
    (A^2/Hz); with sweep (an ngspice .noise sweep, e.g. 'dec 5 1e5 1e8'), S_tail is the pair
    of arrays (offsets, S) over it."""
    hi = "hi" if band == 1 else "lo"
    text = f"""* model: tail block, band {band}: the tail's current into ct held at {vct:.4f} V, and its noise
{COMMON.format(header=header, netlist=netlist, ac=' ac 1', band_hi='hi' if band == 1 else 'lo')}
* p, n and the band switch's taps at the centre tap (the coil is a short at the offsets)
vpn pn 0 dc {vct:.5f}
vsense ct ctq dc 0
vctq ctq 0 dc {vct:.5f}
* the sense current as a voltage (a controlled source adds no noise)
hs hout 0 vsense 1
xcore vdd 0 pn pn ct pn pn vtg {hi} lo lo lo lo lo hi hi hi hi lo {hi} mirto_core
.control
{varactors()}
op
print i(vsense)
set wr_singlescale
set wr_vecnames
noise v(hout) iib {sweep or f"lin 2 {FM[band]:.6g} {FM[band] * 1.01:.6g}"}
setplot noise1
wrdata noise.txt onoise_spectrum
quit
.endc
.end
"""
    # xcore's ports: vdd vss p n ct t1 t2 vtg tail_hi vtune sw3..sw0 swb3..swb0 bsg bsw_rdy; the
    # bank all off (its S/D to VDD), vtune 0, bsg 0: none of them carries the tail's current
    log = vco.batch(text, folder, "tail")
    nz = read(folder, "noise.txt", ["onoise_spectrum"])
    i_tail = printed(log, "i(vsense)")
    if not i_tail > 0:
        raise vco.RunError(f"tail block: {i_tail:.4g} A into ct")
    if sweep:
        return i_tail, (nz["frequency"], nz["onoise_spectrum"] ** 2), points_in(log)
    return i_tail, float(nz["onoise_spectrum"][0]) ** 2, points_in(log)


# --- 3. coil block -----------------------------------------------------------------------------

def coil_block(header, netlist, folder, band, vct, bsg_ct):
    """(freqs, Y_L): the coil with the core's band switch across t1-t2 (gate at ct + bsg_ct in
    the high band, at 0 V in the low band), Z across p-n by .ac."""
    gate = f"vbsg bsg 0 dc {vct + bsg_ct:.5f}" if band == 1 else "vbsg bsg 0 dc 0"
    f0, f1, n = F_GRID
    text = f"""* model: coil block, band {band}: the coil with the band switch across its inner-turn taps
{COMMON.format(header=header, netlist=netlist, ac='', band_hi='hi' if band == 1 else 'lo')}
.include {ROOT}/spice/mirto_coil.spice
xcoil p n ct t1 t2 mirto_coil
vct ct 0 dc {vct:.5f}
* the core meets the coil at its band switch's taps alone; its p, n and ct held at the centre tap
vcq cq 0 dc {vct:.5f}
{gate}
xcore vdd 0 cq cq cq t1 t2 vdd lo cq lo lo lo lo hi hi hi hi bsg lo mirto_core
* a current into n out of p: Z = (v(n) - v(p)) / 1 A
iin p n dc 0 ac 1
.control
{varactors()}
ac lin {n} {f0:.6g} {f1:.6g}
let zr = real(v(n) - v(p))
let zi = imag(v(n) - v(p))
set wr_singlescale
set wr_vecnames
wrdata coil.txt zr zi
quit
.endc
.end
"""
    log = vco.batch(text, folder, "coil")
    d = read(folder, "coil.txt", ["zr", "zi"])
    try:
        fs, y = model.coil_admittance(d["frequency"], d["zr"] + 1j * d["zi"])
    except (model.ModelError, KeyError) as error:
        raise vco.RunError(f"coil block: {error}") from None
    return fs, y, points_in(log)


# --- 4. tank block -----------------------------------------------------------------------------

def tank_block(header, netlist, folder, band, points, i_tail, vct0, bsg_ct):
    """Large-signal G_T, C_T, the common mode and the buffer's input gate bias at each of points
    [(code, vtune, amp[, i_tail[, i_buf, dv_bank]])]: p and n driven with sines of differential
    peak amp about a common mode fed with the tail's current (i_tail unless the point gives its
    own); i_buf pushed into the buffer's bias vbb, dv_bank added to the off bank bits' bias
    lines (0 unless the point gives them)."""
    fd = vco.F_NOMINAL[band]
    step = 1 / (fd * STEPS)
    t_stop = PERIODS / fd                 # the measured periods end here; the run goes a little further
    gate = "ebsg bsg cm vol={bsgct}" if band == 1 else "vbsg bsg 0 dc 0"
    runs = []
    points = [(tuple(p) + (i_tail, 0.0, 0.0)[len(p) - 3:]) for p in points]
    for k, (code, vt, amp, it, ib, dvb) in enumerate(points):
        params = bits(code) | {'vt': vt, 'amp': round(amp, 6), 'itail': f'{it:.6g}', 'ibuf': f'{ib:.6g}',
                               'dswb': f'{dvb:.6g}'}
        runs.append(f"{at_point(params)}\ntran {step:.4g} {t_stop + 0.1 / fd:.6g} 0 {step:.4g}\n"
                    f"wrdata tank_{k}.txt v(p) v(n) i(vp) i(vn) v(cm) v(xbuf.gp)\ndestroy all")
    first = bits(points[0][0]) | {"vt": points[0][1], "amp": round(points[0][2], 6), "ibuf": 0, "dswb": 0}
    text = f"""* model: tank block, band {band}: the tank without its coil, driven at the oscillation's amplitude
{COMMON.format(header=header, netlist=netlist, ac='', band_hi='hi' if band == 1 else 'lo')}
.include {ROOT}/tb/cml_div2.spice
.param itail={i_tail:.6g} fd={fd:.6g} bsgct={bsg_ct:.6g} {' '.join(f'{n}={v}' for n, v in first.items())}
* the common mode floats on the tail's current, which the pair draws through the drives
itl 0 cm dc {{itail}}
ccm cm 0 10p
vp p cm dc 0 sin(0 {{amp/2}} {{fd}} 0 0 0)
vn n cm dc 0 sin(0 {{-amp/2}} {{fd}} 0 0 0)
{gate}
{CONTROL_WORD}
* the core's tail off (its gate at VDD; the current source stands for it), taps at the common mode
xcore vdd 0 p n cm cm cm vdd lo vtune sw3 sw2 sw1 sw0 swb3 swb2 swb1 swb0 bsg lo mirto_core
xbuf vdd 0 p n vbn outp outn mirto_buf
* the buffer's bias slope: a current into its vbb
ibk 0 xbuf.vbb dc {{ibuf}}
{DIVIDER}
.ic v(cm)={vct0:.5f}
.control
set wr_singlescale
set wr_vecnames
{chr(10).join(runs)}
quit
.endc
.end
"""
    log = vco.batch(text, folder, "tank")
    out = []
    for k in range(len(points)):
        amp = points[k][2]
        d = read(folder, f"tank_{k}.txt", ["v(p)", "v(n)", "i(vp)", "i(vn)", "v(cm)", "v(xbuf.gp)"])
        t = d["time"]
        vd = d["v(p)"] - d["v(n)"]
        # the current the drives deliver into the tank: out of each source's + node
        i_d = (d["i(vn)"] - d["i(vp)"]) / 2
        try:
            g, c = model.tank_admittance(t, vd, i_d, fd, amp, t_stop - MEASURED / fd, t_stop)
        except model.ModelError as error:
            raise vco.RunError(f"tank block point {k}: {error}") from None
        last = t >= t_stop - MEASURED / fd
        out.append((g, c, float(np.mean(d["v(cm)"][last])), float(np.mean(d["v(xbuf.gp)"][last]))))
    return out, points_in(log)


# --- 5. tank noise -----------------------------------------------------------------------------

def tank_noise(header, netlist, folder, band, points, bsg_ct):
    """S_i (A^2/Hz) across p-n at each of points [(code, vtune, vcm, f0)]: the coil, core, buffer
    and divider at their DC point with ct held at vcm (an estimate from .noise: the pair sits at
    its balanced point, not switching)."""
    gate = "vbsg bsg 0 dc {vcm+bsgct}" if band == 1 else "vbsg bsg 0 dc 0"
    runs = []
    for k, (code, vt, vcm, f0) in enumerate(points):
        runs.append(f"{at_point(bits(code) | {'vt': vt, 'vcm': round(vcm, 5)})}\nnoise v(p,n) iin lin 2 {f0:.6g} {f0 * 1.001:.6g}\nsetplot noise1\n"
                    f"wrdata noise_{k}.txt inoise_spectrum\ndestroy all")
    first = bits(points[0][0]) | {"vt": points[0][1], "vcm": round(points[0][2], 5), "dswb": 0}
    text = f"""* model: tank noise block, band {band}: the noise current across p-n at the carrier
{COMMON.format(header=header, netlist=netlist, ac='', band_hi='hi' if band == 1 else 'lo')}
.include {ROOT}/spice/mirto_coil.spice
.include {ROOT}/tb/cml_div2.spice
.param bsgct={bsg_ct:.6g} {' '.join(f'{n}={v}' for n, v in first.items())}
xcoil p n ct t1 t2 mirto_coil
vct ct 0 dc {{vcm}}
{gate}
{CONTROL_WORD}
xcore vdd 0 p n ct t1 t2 vdd lo vtune sw3 sw2 sw1 sw0 swb3 swb2 swb1 swb0 bsg lo mirto_core
xbuf vdd 0 p n vbn outp outn mirto_buf
{DIVIDER}
iin p n dc 0 ac 1
.control
set wr_singlescale
set wr_vecnames
{chr(10).join(runs)}
quit
.endc
.end
"""
    log = vco.batch(text, folder, "tnoise")
    out = []
    for k in range(len(points)):
        d = read(folder, f"noise_{k}.txt", ["inoise_spectrum"])
        out.append(float(d["inoise_spectrum"][0]) ** 2)
    return out, points_in(log)


# --- 5b. the buffer's and the bank's bias noise -------------------------------------------------

def bias_noise(header, netlist, folder, band, code, vct, bsg_ct):
    """(S_buf, S_bank) in V^2/Hz at FM[band]: the noise of the buffer's input gate gp (its bias
    vbb through its rppd) and of the off bank switch's node a0 (its S/D bias through the rppd
    from the driver cell's output), with the bias block, the driver cells, coil, core, buffer and
    its load at the DC point, ct held at vct (.noise)."""
    b = bits(code)
    levels = {f"l_sw{k}": b[f"b{k}"] for k in (3, 2, 1, 0)} | {f"l_swb{k}": 1 - b[f"b{k}"] for k in (3, 2, 1, 0)}
    levels |= {"l_tail_on": 1, "l_tail_hi": band, "l_bsw_on": band}
    sources = "\n".join(f"v{n} {n} 0 dc {{{v}*vdd}}" for n, v in levels.items())
    outs = "sw3 sw2 sw1 sw0 swb3 swb2 swb1 swb0 tail_on tail_hi bsw_on"
    gate = f"vbsg bsg 0 dc {vct + bsg_ct:.5f}" if band == 1 else "vbsg bsg 0 dc 0"
    fm = FM[band]
    text = f"""* model: bias noise block, band {band}: the buffer's input bias and the bank's S/D bias at the offset
{COMMON.format(header=header, netlist=netlist, ac=' ac 1', band_hi='hi' if band == 1 else 'lo')}
.include {ROOT}/spice/mirto_coil.spice
.include {ROOT}/tb/cml_div2.spice
{sources}
xdrv vdd 0 {' '.join(levels)} {outs} mirto_drv
xcoil p n ct t1 t2 mirto_coil
vct ct 0 dc {vct:.5f}
{gate}
vvt vtune 0 dc {V_REF}
xcore vdd 0 p n ct t1 t2 vtg tail_hi vtune sw3 sw2 sw1 sw0 swb3 swb2 swb1 swb0 bsg lo mirto_core
xbuf vdd 0 p n vbn outp outn mirto_buf
{DIVIDER}
.control
{varactors()}
set wr_singlescale
set wr_vecnames
noise v(xbuf.gp) iib lin 2 {fm:.6g} {fm * 1.01:.6g}
setplot noise1
wrdata noise_buf.txt onoise_spectrum
destroy all
noise v(xcore.a0) iib lin 2 {fm:.6g} {fm * 1.01:.6g}
setplot noise1
wrdata noise_bank.txt onoise_spectrum
quit
.endc
.end
"""
    log = vco.batch(text, folder, "bias_noise")
    out = []
    for name in ("noise_buf.txt", "noise_bank.txt"):
        d = read(folder, name, ["onoise_spectrum"])
        v = float(d["onoise_spectrum"][0])
        if not v > 0:
            raise vco.RunError(f"bias noise block: {name} gives {v!r} V/rtHz")
        out.append(v ** 2)
    return out[0], out[1], points_in(log)


# --- 6. band-switch regulator noise ------------------------------------------------------------

def regulator_copy():
    """The regulator copy of tb/bsw_loop.sp (part 2), with its loop closed at M1's gate: the
    lines between its '**** 2.' heading and '.options'."""
    text = (ROOT / "tb" / "bsw_loop.sp").read_text()
    m = re.search(r"(?ms)^\*\*\*\* 2\..*?(?=^\.options)", text)
    if not m:
        raise vco.RunError("tb/bsw_loop.sp: no part 2 (regulator copy) before .options")
    body = m.group(0)
    swaps = [(r"(?m)^lbrk ax axb 1k$", "* the loop closed at M1's gate\nvbrk ax axb dc 0"),
             (r"(?m)^cbrk .*$", ""), (r"(?m)^vinj .*$", ""),
             (r"(?m)^vact actsrc 0 0\.6$", "vact actsrc 0 dc {vct}"),
             (r"(?m)^ract actsrc act 50$", "ract actsrc act 1"),
             (r"(?m)^vap avoc 0 \{voc\}$", "vap avoc 0 dc {voc} ac 1")]
    for pattern, new in swaps:
        body, n = re.subn(pattern, new, body)
        if n != 1:
            raise vco.RunError(f"tb/bsw_loop.sp part 2: expected one line '{pattern}', found {n}")
    return body


def bsg_noise(header, netlist, folder, vct, vp, sweep=None):
    """S of bsg - ct (V^2/Hz) at FM[1] (or, with sweep, (offsets, S) over it): the regulator
    copy, closed, its reference from mirto_bias, its pump's source set where the copy's pump
    node sits at vp."""
    body = regulator_copy()
    head = f"""{COMMON.format(header=header, netlist=netlist, ac='', band_hi='hi')}
* the copy's reference node on the bias block's
vlink vref vref_bsw dc 0
.param vct={vct:.5f} voc=2.2
{body}
"""
    dc_deck = f"""* model: band-switch regulator copy, its pump's source swept
{head}
.control
dc vap 1.4 3.6 0.01
set wr_singlescale
set wr_vecnames
wrdata sweep.txt v(avp)
quit
.endc
.end
"""
    log = vco.batch(dc_deck, folder, "bsw_sweep")
    d = read(folder, "sweep.txt", ["v(avp)"])
    v, src = d["v(avp)"], d[next(iter(d))]
    if not (v[0] < vp < v[-1]) or np.any(np.diff(v) <= 0):
        raise vco.RunError(f"regulator copy: its pump node spans {v[0]:.3f}-{v[-1]:.3f} V, not through {vp:.3f} V")
    voc = float(np.interp(vp, v, src))
    noise = f"""* model: band-switch regulator copy, closed: the noise of bsg - ct
{head.replace('voc=2.2', f'voc={voc:.5f}')}
.control
noise v(absg,act) vap {sweep or f"lin 2 {FM[1]:.6g} {FM[1] * 1.01:.6g}"}
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata noise.txt onoise_spectrum
quit
.endc
.end
"""
    log += vco.batch(noise, folder, "bsw_noise")
    nz = read(folder, "noise.txt", ["onoise_spectrum"])
    if sweep:
        return (nz["frequency"], nz["onoise_spectrum"] ** 2), voc, points_in(log)
    return float(nz["onoise_spectrum"][0]) ** 2, voc, points_in(log)


# --- the model at the corner -------------------------------------------------------------------

class Disagrees(Exception):
    """The model's frequency lies more than F_ERR_STOP % from a short run's."""

    def __init__(self, err_pct):
        super().__init__(f"{err_pct:.3f} %")
        self.err_pct = err_pct


def solve(fs, y, amps, runs, band):
    """The model at one point from its two tank-block runs [(G_T, C_T, cm)] at drives amps:
    (f, amplitude, C_T, common mode)."""
    f = vco.F_NOMINAL[band]
    for _ in range(2):      # the coil's loss at the frequency found (it moves with f)
        g_l = model.at(fs, y, f).real
        a = model.amplitude([(amps[i], runs[i][0]) for i in range(2)], g_l)
        c = model.interp_at([(amps[i], runs[i][1]) for i in range(2)], a)
        f = model.solve_frequency(fs, y, c)
    return f, a, c, model.interp_at([(amps[i], runs[i][2]) for i in range(2)], a)


def band_model(header, netlist, folder, band, say):
    """Every run of one band; returns the short runs, the model at each (code, vtune), the
    phase noise there, the blocks' figures and the points simulated."""
    name = NAMES[band]
    pts = 0
    shorts = {}
    for code in CODES:
        run, slopes = short_run(header, netlist, folder / f"short_b{band}_c{code}", band, code, slopes=code == 8)
        shorts[code] = (run, slopes)
        pts += run.points
        say(f"{name}_c{code}_f_tr_ghz", run.f_hz / 1e9, 5)
        say(f"{name}_c{code}_tank_tr_v", run.tank_v, 4)
        say(f"{name}_c{code}_vct_tr_v", run.vct_v, 4)
    ref, slopes = shorts[8]
    bsg_ct = ref.bsg_ct_v if band == 1 else 0.0
    if band == 1:
        r_p = offset_run(header, netlist, folder / "short_b1_c8_up", 8, DV_BSG)
        r_m = offset_run(header, netlist, folder / "short_b1_c8_down", 8, -DV_BSG)
        pts += r_p.points + r_m.points
        slopes["k_bsg"] = (r_p.f_hz - r_m.f_hz) / (2 * DV_BSG)
    i_tail, s_tail, p = tail_block(header, netlist, folder / f"tail_b{band}", band, ref.vct_v)
    pts += p
    say(f"{name}_itail_ma", i_tail * 1e3, 4)
    say(f"{name}_tail_noise_na", math.sqrt(s_tail) * 1e9, 4)
    fs, y, p = coil_block(header, netlist, folder / f"coil_b{band}", band, ref.vct_v, bsg_ct)
    pts += p
    if band == 1:
        fs2, y2, p = coil_block(header, netlist, folder / "coil_b1_kick", band, ref.vct_v, bsg_ct + DV_BSG_MODEL)
        pts += p
    # tank block: two drives about each code's short-run amplitude, at every Vtune, at the tail's
    # current and at DI_TAIL more (the model's own slope to the tail current)
    grid = [(code, vt) for code in CODES for vt in VTUNES]
    drives = [(code, vt, shorts[code][0].tank_v * r, i_tail + di)
              for code, vt in grid for di in (0.0, DI_TAIL[band]) for r in AMP_RATIOS]
    # and the model's slopes to the buffer's input bias (code 8) and to the off bank bits' bias
    # (codes 0 and 8; code 15 has none off), at V_REF
    extra = {("buf", 8): (I_BUF, 0.0), ("bank", 8): (0.0, DV_BANK), ("bank", 0): (0.0, DV_BANK)}
    for (term, code), (ib, dvb) in extra.items():
        drives += [(code, V_REF, shorts[code][0].tank_v * r, i_tail, ib, dvb) for r in AMP_RATIOS]
    tank, p = tank_block(header, netlist, folder / f"tank_b{band}", band, drives, i_tail, ref.vct_v, bsg_ct)
    pts += p
    solved = {}
    for j, (code, vt) in enumerate(grid):
        amps = [drives[4 * j + i][2] for i in range(2)]
        try:
            f, a, c, vcm = solve(fs, y, amps, tank[4 * j: 4 * j + 2], band)
            f_di, _, _, _ = solve(fs, y, amps, tank[4 * j + 2: 4 * j + 4], band)
            k_bsg = None
            if band == 1:
                k_bsg = (model.solve_frequency(fs2, y2, c) - f) / DV_BSG_MODEL
        except model.ModelError as error:
            raise vco.RunError(f"band {band} code {code} Vtune {vt}: {error}") from None
        solved[(code, vt)] = {"f": f, "amp": a, "c": c, "vcm": vcm, "c_eff": model.c_eff(fs, y, c, f),
                              "g_l": model.at(fs, y, f).real, "k_tail_model": (f_di - f) / DI_TAIL[band],
                              "k_bsg_model": k_bsg}
    bias_k = {}
    for j, ((term, code), _) in enumerate(extra.items()):
        at = 4 * len(grid) + 2 * j
        amps = [drives[at + i][2] for i in range(2)]
        base = solved[(code, V_REF)]
        j0 = 4 * grid.index((code, V_REF))
        try:
            f_x = solve(fs, y, amps, tank[at: at + 2], band)[0]
        except model.ModelError as error:
            raise vco.RunError(f"band {band} code {code}, {term} bias step: {error}") from None
        if term == "buf":
            dv = float(np.mean([tank[at + i][3] - tank[j0 + i][3] for i in range(2)]))
            if not 1e-3 <= abs(dv) <= 20e-3:
                raise vco.RunError(f"band {band}: the buffer's bias step moved its input gate {dv * 1e3:.3f} mV, not 1-20 mV")
        else:
            dv = DV_BANK
        bias_k[(term, code)] = (f_x - base["f"]) / dv
    # the frequency against the short runs: a model off by more than F_ERR_STOP builds no phase
    # noise (the bench prints its agreement figure and stops: the rows it leaves are not measured)
    for code in CODES:
        err = (solved[(code, V_REF)]["f"] - shorts[code][0].f_hz) / shorts[code][0].f_hz * 100
        say(f"{name}_c{code}_f_err_pct", err, 3)
        if abs(err) > F_ERR_STOP:
            raise Disagrees(abs(err))
    # the slopes: the model's at each point (a tank-block step of the tail current, a coil-block
    # step of bsg - ct), raised where the short run's at code 8, V_REF is steeper than the
    # model's there (never lowered: where the two differ the estimate takes the larger)
    anchor = solved[(8, V_REF)]

    def raise_to(k_tr, k_model):
        return max(1.0, abs(k_tr / k_model)) if k_model else math.inf

    scale = {"tail": raise_to(slopes["k_tail"], anchor["k_tail_model"])}
    say(f"{name}_k_tail_tr_mhz_per_ma", slopes["k_tail"] / 1e9, 3)
    say(f"{name}_k_tail_model_mhz_per_ma", anchor["k_tail_model"] / 1e9, 3)
    if band == 1:
        scale["bsg"] = raise_to(slopes["k_bsg"], anchor["k_bsg_model"])
        say(f"{name}_k_bsg_tr_mhz_per_mv", slopes["k_bsg"] / 1e9, 4)
        say(f"{name}_k_bsg_model_mhz_per_mv", anchor["k_bsg_model"] / 1e9, 4)
    for term, k in scale.items():
        if not math.isfinite(k):
            raise vco.RunError(f"band {band}: the model's {term} slope is zero at code 8")
        say(f"{name}_k_{term}_raise", k, 3)
    # the buffer's and the bank's bias: the model's slopes (tank block), at V_REF
    say(f"{name}_k_buf_model_mhz_per_v", bias_k[("buf", 8)] / 1e6, 2)
    say(f"{name}_k_bank_c0_model_mhz_per_v", bias_k[("bank", 0)] / 1e6, 2)
    say(f"{name}_k_bank_c8_model_mhz_per_v", bias_k[("bank", 8)] / 1e6, 2)
    s_buf, s_bank, p = bias_noise(header, netlist, folder / f"bnoise_b{band}", band, 8, ref.vct_v, bsg_ct)
    pts += p
    say(f"{name}_buf_bias_noise_nv", math.sqrt(s_buf) * 1e9, 3)
    say(f"{name}_bank_bias_noise_nv", math.sqrt(s_bank) * 1e9, 3)
    noise, p = tank_noise(header, netlist, folder / f"tnoise_b{band}", band,
                          [(code, vt, solved[(code, vt)]["vcm"], solved[(code, vt)]["f"]) for code, vt in grid], bsg_ct)
    pts += p
    s_bsg = None
    if band == 1:
        state = vco._LAST["state"]
        if not state or "vp" not in state:
            raise vco.RunError("no settled band-switch driver state with its pump node 'vp'")
        s_bsg, voc, p = bsg_noise(header, netlist, folder / "bsw_noise", ref.vct_v, state["vp"])
        pts += p
        say("bsg_noise_nv", math.sqrt(s_bsg) * 1e9, 4)
        say("bsg_pump_voc_v", voc, 4)
    fm = FM[band]
    pn = {}
    for j, (code, vt) in enumerate(grid):
        s = solved[(code, vt)]
        s["s_i"] = noise[j]
        s["k_tail"] = s["k_tail_model"] * scale["tail"]
        terms = {"tank": model.leeson_tank(noise[j], s["c_eff"], s["amp"], fm),
                 "tail": model.fm_term(s["k_tail"], s_tail, fm),
                 "buf": model.fm_term(bias_k[("buf", 8)], s_buf, fm)}
        if code < 15:
            # the off bank switches' junctions (none at code 15): all their bias lines' noise
            # taken as one node's (an upper bound: the resistors' noise is not correlated)
            terms["bank"] = model.fm_term(bias_k[("bank", code)], s_bank, fm)
        if band == 1:
            s["k_bsg"] = s["k_bsg_model"] * scale["bsg"]
            terms["bsg"] = model.fm_term(s["k_bsg"], s_bsg, fm)
        s["terms"] = terms
        s["pn"] = model.total(terms.values())
        pn[(code, vt)] = s["pn"]
        say(f"{name}_c{code}_v{vt:g}_f_ghz", s["f"] / 1e9, 5)
        say(f"{name}_c{code}_v{vt:g}_pn_dbc", s["pn"], 2)
    return shorts, solved, pn, {"i_tail": i_tail, "s_tail": s_tail, "s_bsg": s_bsg, "fs": fs, "y": y}, pts


def main():
    try:
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        folder = Path(os.environ["SIGNOFF_DIR"])
        vdd = float(os.environ["SIGNOFF_VDD"])
    except KeyError as error:
        print(f"model: {error} is not set (a command bench of signoff)", file=sys.stderr)
        return 2
    lines = []

    def say(name, value, digits):
        if not np.isfinite(value):
            raise vco.RunError(f"{name} is not a finite number: {value!r}")
        lines.append(f"{name} = {value:.{digits}f}")
        print(lines[-1], flush=True)

    points = 0
    errs = {}
    try:
        for band in (0, 1):
            name = NAMES[band]
            shorts, solved, pn, blk, p = band_model(header, netlist, folder, band, say)
            points += p
            for code in CODES:
                f_tr = shorts[code][0].f_hz
                errs[(band, code)] = abs(solved[(code, V_REF)]["f"] - f_tr) / f_tr * 100
            (code, vt), worst = model.worst(pn)
            s = solved[(code, vt)]
            say(f"pn_{name}_dbc", worst, 2)
            say(f"pn_{name}_worst_code", code, 0)
            say(f"pn_{name}_worst_vtune_v", vt, 2)
            for term, level in s["terms"].items():
                say(f"pn_{name}_{term}_dbc", level, 2)
            say(f"pn_{name}_amp_v", s["amp"], 4)
            say(f"pn_{name}_c_eff_ff", s["c_eff"] * 1e15, 1)
            say(f"pn_{name}_s_i_pa", math.sqrt(s["s_i"]) * 1e12, 3)
            # Leeson's figures at that point: Rp as the coil's parallel loss, F against it
            rp = 1 / s["g_l"]
            say(f"pn_{name}_q", 2 * math.pi * s["f"] * s["c_eff"] * rp, 2)
            say(f"pn_{name}_f_noise", s["s_i"] * rp / (4 * model.K_BOLTZMANN * (float(os.environ.get("SIGNOFF_TEMP", 27)) + 273.15)), 2)
            # FOM with the macro's supply power in the band (the short run at code 8)
            p_w = shorts[8][0].idd_a * vdd
            say(f"fom_{name}_dbc", model.fom(worst, s["f"], FM[band], p_w), 1)
            say(f"power_{name}_mw", p_w * 1e3, 3)
            # pre-trim spread: f at code 8 and V_TRIM (interpolated in Vtune) against f_c
            f8 = model.interp_at([(vt, solved[(8, vt)]["f"]) for vt in VTUNES], vco.V_TRIM)
            say(f"spread_{name}_pct", (f8 / vco.F_NOMINAL[band] - 1) * 100, 3)
            # Vtune's slope at code 8 (for the loop filter's design)
            say(f"kvt_{name}_mhz_per_v", (solved[(8, 1.05)]["f"] - solved[(8, 0.15)]["f"]) / 0.9 / 1e6, 1)
            if band == 1:
                sl = shorts[8][1]
                say("spur_pump_dbc", model.spur(sl["k_bsg"], sl["ripple_v"], sl["ripple_hz"]), 1)
                say("spur_pump_mhz", sl["ripple_hz"] / 1e6, 1)
                say("spur_ripple_mv", sl["ripple_v"] * 1e3, 3)
        say("f_err_pct", max(errs.values()), 3)
    except Disagrees as error:
        say("f_err_pct", error.err_pct, 3)
        print(f"model: its frequency lies {error.err_pct:.3f} % from a short run's (more than {F_ERR_STOP} %): "
              "no phase noise is estimated from it", file=sys.stderr)
        return 0
    except (vco.RunError, model.ModelError) as error:
        print(f"model failed: {error}", file=sys.stderr)
        return 1
    print(f"points = {points}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
