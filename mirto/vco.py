"""Short oscillating runs of the MIRTO analog top (mirto_analog) at a static control word.

A run starts the tank already oscillating (.ic without uic on the tank, the band-switch gate
and the tail filter at their settled values), settles, then measures two windows of whole
periods at >= 80 points a period. It fails (RunError) when ngspice fails, when the band-switch
gate drive ends more than 10 mV off the value that the driver settles at (bsw_state), or when the
frequency lies on the wrong side of 4.3 GHz, the gap between the bands (a wrong-band or dead
run, design review R8). A run whose envelope or frequency still moves by more than 0.2 %
between the two windows (and, where the push bench asks, whose band-switch drive still moves
by more than 1 mV) has not settled: it is run on from where it stands (a paused ngspice run,
Session) to a longer settling time and measured on its last windows (twice, at most), never
accepted unsettled. Benches that use it: cover, push, swing, power, hop's trim.

The deck is built from the corner's header ($SIGNOFF_HEADER: models, .temp, .param vdd) and
the cells' netlist ($SIGNOFF_NETLIST), and runs in its own folder.
"""
import dataclasses
import os
import re
import subprocess
from pathlib import Path

import numpy as np

from . import wave

ROOT = Path(__file__).resolve().parent.parent
BANDS = {0: (3.76e9, 3.86e9), 1: (4.8e9, 4.967e9)}
F_NOMINAL = {0: 3.81e9, 1: 4.8835e9}
V_TRIM = 0.65          # tuning curve's electrical centre at tt (README, 'Trim procedure')
BSG_CT = 1.2           # regulated band-switch gate drive, bsg - ct, volts
GAP_HZ = 4.3e9         # between the bands: a low-band run lies below it, a high-band run above
SETTLE_S = (10e-9, 30e-9, 70e-9)   # settling before the windows: first try, then longer ones
WINDOW = 2 * 25        # periods measured after the settling, in two halves compared with each other
BSW_FIRST_S, BSW_SETTLED_V = 150e-9, 0.3e-3   # the driver's settling run: first look, and its bound
DRIVE_DRIFT_V = 1e-3   # the push bench's bound on the drive's move between the two windows
ERROR_LINE = re.compile(r"^\s*(Error|ERROR)\b|Timestep too small|aborted")   # an ngspice log line that voids a run
MARK = "@@mirto-pause@@"   # what a paused run (Session) echoes once it has written its waveforms


class RunError(RuntimeError):
    """A run that failed or whose result can't be trusted."""


class DriftError(RunError):
    """The envelope or the frequency still moved between the two windows: run longer."""


def band_check(f_hz, band):
    """Raise RunError unless f lies on its band's side of the gap between the bands."""
    if (f_hz > GAP_HZ) != (band == 1):
        side = "above" if f_hz > GAP_HZ else "below"
        raise RunError(f"f = {f_hz / 1e9:.4f} GHz lies {side} {GAP_HZ / 1e9:.1f} GHz: not band {band}")


class DriveError(RunError):
    """The band-switch drive ended off its settled value; vct_v is the centre tap the run found,
    moving whether the run had not settled (its envelope or frequency moved by more than 0.2 %,
    or its drive by more than 1 mV, between the two windows)."""

    def __init__(self, message, vct_v, moving=False):
        super().__init__(message)
        self.vct_v = vct_v
        self.moving = moving


@dataclasses.dataclass
class Run:
    f_hz: float          # carrier, from interpolated zero crossings of v(p) - v(n)
    tank_v: float        # differential peak on the tank
    swing_v: float       # differential peak at the divider input (outp - outn)
    bsg_ct_v: float      # band-switch gate drive at the end (0 in the low band)
    idd_a: float         # mean supply current over the windows
    vct_v: float         # centre-tap DC voltage
    points: int          # simulated time points
    settle_s: float      # the settling time before the windows, of the run measured


def corner_header(path, vdd=None, temp=None):
    """The corner's header text, with its supply and temperature replaced where asked."""
    text = Path(path).read_text()
    if vdd is not None:
        text, n = re.subn(r"(?m)^\.param vdd=\S+", f".param vdd={vdd}", text)
        if n != 1:
            raise RunError(f"{path}: expected one '.param vdd=' line, found {n}")
    if temp is not None:
        text, n = re.subn(r"(?m)^\.temp \S+", f".temp {temp}", text)
        if n != 1:
            raise RunError(f"{path}: expected one '.temp' line, found {n}")
    return text


def word(band, code, on=True):
    """Driver inputs (l_*) for a band and a code: the logic's outputs when enabled."""
    if not 0 <= code <= 15 or band not in (0, 1):
        raise ValueError(f"band {band}, code {code}")
    bits = [(code >> k) & 1 for k in (3, 2, 1, 0)] if on else [0, 0, 0, 0]
    levels = {f"l_sw{k}": b for k, b in zip((3, 2, 1, 0), bits)}
    levels |= {f"l_swb{k}": 1 - b for k, b in zip((3, 2, 1, 0), bits)}
    levels |= {"l_tail_on": int(on), "l_tail_hi": int(on and band == 1), "l_bsw_on": int(on and band == 1)}
    return levels


VARACTORS = ("xcore.xcv1", "xcore.xcv2")   # every sg13_hv_svaricap of mirto_core


def varactor_update(prefix):
    """altermod lines that give each varactor's well diode the linear temperature update
    (tlevc = 1): the kit's default drives its vj = 0.1 V through zero near 55 C and stops every
    run above ~60 C; with tlevc = 1 its junction potential and capacitance (on vtune only) keep
    their 27 C values (doc/failures.md 8). prefix: the path of mirto_core's parent, e.g. 'xdut.'."""
    return "\n".join(f"altermod @{prefix}{name}:dsubw[tlevc]=1" for name in VARACTORS)


def deck(header, netlist, band, code, vtune, settle=10e-9, window=WINDOW, steps_per_period=80, probes=(), state=None,
         tmax=None):
    """A short run's deck text. window: periods measured (two halves compared); probes: more
    node voltages to write (names inside mirto_analog, e.g. xcore.a3); tmax: a largest step of
    the caller's, in place of 80 points a period (a whole-circuit bench's reference run)."""
    f = F_NOMINAL[band]
    t_meas = window / f
    if tmax is None:
        tmax = 1 / (f * 1.15) / steps_per_period      # 80 points a period even 15 % above the band
    t_stop = settle + t_meas
    ctrl = "\n".join(f"v{name} {name}s 0 dc {{{level}*vdd}}\nr{name} {name}s {name} 1k"
                     for name, level in word(band, code).items())
    more = " ".join(f"v(xdut.{node})" for node in probes)
    if band == 1 and state:
        bsg_ic = " ".join(f"v(xdut.xbsw.{node})={volts:.6g}" for node, volts in state.items() if node not in ("bsg", "ct"))
        # the centre tap too, where the oscillating core puts it, so that bsg - ct starts settled
        bsg_ic += f" v(xdut.bsg)={state['bsg']:.6g} v(xdut.ct)={state['ct']:.6g}"
    else:
        bsg_ic = f"v(xdut.bsg)={{0.55+{BSG_CT}}}" if band == 1 else "v(xdut.bsg)=0"
    return f"""* mirto short run: band {band} code {code} vtune {vtune}
.include {header}
.include {netlist}
.include {ROOT}/spice/mirto_analog.spice
.include {ROOT}/tb/cml_div2.spice
vdd vdd 0 dc {{vdd}}
* bias current from the bench: 50 uA through 1 Mohm || 1 pF
iib 0 ibias dc 50u
rib ibias 0 1meg
cib ibias 0 1p
* tuning voltage: 300 ohm and 1 pF (a short run settles in ns; see doc/design_review.rst)
vvt vts 0 dc {vtune}
rvt vts vtune 300
cvt vtune 0 1p
* control word at the driver inputs, through 1 kohm
{ctrl}
xdut vdd 0 ibias vtune outp outn l_sw3 l_sw2 l_sw1 l_sw0 l_swb3 l_swb2 l_swb1 l_swb0 l_tail_on l_tail_hi l_bsw_on mirto_analog
* the divider load has a supply of its own, so that i(vdd) is the macro's alone
vddl vddl 0 dc {{vdd}}
* the divider load's own bench current
iibd vddl ibd dc 100u
ribd ibd 0 1meg
cibd ibd 0 1p
xdiv vddl 0 ibd outp outn cml_div2
.ic v(xdut.p)=0.75 v(xdut.n)=0.35 {bsg_ic}
.tran {tmax:.4g} {t_stop:.6g} 0 {tmax:.4g}
.control
save time v(xdut.p) v(xdut.n) v(outp) v(outn) v(xdut.bsg) v(xdut.ct) i(vdd) {more}
{varactor_update("xdut.")}
run
set wr_singlescale
set wr_vecnames
wrdata run.txt v(xdut.p) v(xdut.n) v(outp) v(outn) v(xdut.bsg) v(xdut.ct) i(vdd) {more}
quit
.endc
.end
"""


def batch(text, folder, name="run"):
    """Run one deck, NAME.sp, in batch mode in folder (made if absent); return ngspice's log
    (kept as NAME.log). Raises RunError on a non-zero exit or an error line."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True,
                          env=os.environ | {"OPENBLAS_NUM_THREADS": "1"})
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    bad = [ln for ln in log.splitlines() if ERROR_LINE.search(ln)]
    if done.returncode != 0 or bad:
        where = folder if name == "run" else f"{folder}/{name}"
        raise RunError(f"ngspice failed in {where}: {(bad or ['exit code %d' % done.returncode])[0]}")
    return log


def simulate(text, folder):
    """Run one deck in folder (made if absent); return the waveforms of its run.txt. Raises RunError."""
    (Path(folder) / "run.txt").unlink(missing_ok=True)
    batch(text, folder)
    try:
        return wave.read_wrdata(Path(folder) / "run.txt")
    except ValueError as error:
        raise RunError(str(error)) from None



SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def spice_number(word):
    """A SPICE number with its scale letter ('600n', '2.31e-08', '1meg'); ValueError otherwise."""
    found = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?[a-z]*", word.strip().lower())
    if not found:
        raise ValueError(f"not a SPICE number: {word!r}")
    return float(found[1]) * SCALE.get(found[2], 1.0)

class Session:
    """One ngspice run that pauses and goes on: the deck runs in ngspice's pipe mode up to a
    first time (`stop when time > T`), writes its waveforms as in `simulate`, and waits; `go`
    runs it on to a later time (`resume`) and writes them again, so that a run found unsettled
    is run longer from where it stands, not again from its start. The deck's .tran line (step
    bound, end) is unchanged; ngspice halts at the first accepted time point past each stop
    time and starts again from it with a short step, a few more time points than the run in
    one go (tests/test_session.py: the same frequency to 1e-6 and amplitude to 1e-5). A resume
    that fails (seen twice in ~300 pauses of a CI run: 'Timestep too small' at the pause's own
    time point, doc/failures.md 77) is made again as a fresh run of the deck up to the new time,
    which fails the run only if it fails too. Use as a context manager."""

    def __init__(self, text, folder, t_first):
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        tran = re.search(r"(?m)^\.tran\s+\S+\s+(\S+)", text)
        writes = re.findall(r"(?m)^wrdata run\.txt .*$", text)
        if not tran or len(writes) != 1 or len(re.findall(r"(?m)^run$", text)) != 1 \
                or len(re.findall(r"(?m)^quit$", text)) != 1:
            raise RunError("paused run: the deck needs one .tran line, one 'run', one 'wrdata run.txt' and one 'quit'")
        self.t_stop = spice_number(tran[1])
        self.write = writes[0]
        # the deck's control block ends without quitting; ngspice then reads the pipe, whose first
        # line marks the pause (also when the deck failed to load and its block never ran)
        self.text = re.sub(r"(?m)^quit$", "* (paused: see mirto.vco.Session)", text)
        self.log, self.proc, self.fresh_runs, self.alters = [], None, 0, []
        self._start(t_first)

    def __enter__(self):
        return self

    def __exit__(self, *exc):
        self.close()

    def _start(self, t):
        """Start the deck in a fresh ngspice, paused past time t; raise RunError if it fails."""
        if self.proc is not None:
            self.close()
        self.fresh_runs += 1
        self.log.append(f"* {MARK} fresh run {self.fresh_runs}, to be paused past {t:.9g} s\n")
        text = re.sub(r"(?m)^run$", f"stop when time > {t:.9g}\nrun", self.text)
        (self.folder / "run.sp").write_text(text)
        (self.folder / "run.txt").unlink(missing_ok=True)
        self.t_end = 0.0
        self.proc = subprocess.Popen(["ngspice", "-p", "run.sp"], cwd=self.folder, stdin=subprocess.PIPE,
                                     stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                                     env=os.environ | {"OPENBLAS_NUM_THREADS": "1"})
        self.proc.stdin.write(f"echo {MARK}\n")
        self.proc.stdin.flush()
        why = self._wait()
        if why:
            self._fail(why)

    def _wait(self):
        """Read ngspice's output up to the pause mark and the waveforms; return why the run
        failed since the last pause (an error line, an exit, no waveforms), or None."""
        since = len(self.log)
        for line in self.proc.stdout:
            self.log.append(line)
            if line.strip() == MARK:
                break
        else:
            return f"ngspice ended before its pause (exit code {self.proc.wait()})"
        bad = [ln for ln in self.log[since:] if ERROR_LINE.search(ln)]
        if bad:
            return bad[0].strip()
        try:
            self.data = wave.read_wrdata(self.folder / "run.txt")
        except ValueError as error:
            return str(error)
        self.t_end = float(self.data["time"][-1])
        return None

    def _fail(self, why):
        self.close()
        raise RunError(f"ngspice failed in {self.folder}: {why}")

    def alter(self, line):
        """Change the paused circuit (an ngspice `alter` line, e.g. 'alter itk dc = 5e-05'): it
        holds from the pause on. A fresh run made after a failed resume makes the same changes
        at the same times."""
        if not line.startswith("alter "):
            raise RunError(f"paused run: not an alter line: {line!r}")
        self.alters.append((self.t_end, line))
        self.proc.stdin.write(line + "\n")
        self.proc.stdin.flush()

    def _resume(self, t):
        self.proc.stdin.write(f"delete all\nstop when time > {t:.9g}\nresume\n{self.write}\necho {MARK}\n")
        self.proc.stdin.flush()
        return self._wait()

    def go(self, t):
        """Run on past time t (to the deck's end at most); return the waveforms so far."""
        if t > self.t_end and self.t_end < self.t_stop * (1 - 1e-9):
            if self._resume(t):
                # the resume failed: the same deck again from its start, paused past t, with the
                # same changes made at the times they were made
                alters, self.alters = self.alters, []
                if not alters:
                    self._start(t)
                else:
                    self._start(alters[0][0])
                    for k, (t_at, line) in enumerate(alters):
                        if t_at > self.t_end and self._resume(t_at):
                            self._fail(f"a fresh run failed again before {t_at:.4g} s")
                        self.alter(line)
                    if self._resume(t):
                        self._fail(f"a fresh run failed again before {t:.4g} s")
        return self.data

    def close(self):
        if self.proc.poll() is None:
            try:
                self.proc.stdin.write("quit\n")
                self.proc.stdin.flush()
                self.log += self.proc.stdout.readlines()
            except (BrokenPipeError, ValueError):
                pass
            self.proc.wait()
        (self.folder / "run.log").write_text("".join(self.log))


def run_until(text, folder, settled, t_first, t_every):
    """Run a deck in a Session from t_first on in steps of t_every until settled(data) is true
    or the deck's .tran ends; return (data, whether settled held)."""
    with Session(text, folder, t_first) as run:
        t = t_first
        while True:
            data = run.go(t)
            if settled(data):
                return data, True
            if run.t_end >= run.t_stop * (1 - 1e-9):
                return data, False
            t = run.t_end + t_every


def measure(data, band, settle=10e-9, settled=None, drive_drift=None):
    """Figures of one short run, with its guards (R8, and the envelope and frequency drift).
    settled: the bsg - ct at which the driver settles alone (high band); drive_drift: the
    largest move of bsg - ct between the two windows of a settled run, where a bench asks."""
    t = data["time"]
    vd = data["v(xdut.p)"] - data["v(xdut.n)"]
    vo = data["v(outp)"] - data["v(outn)"]
    end = t[-1]
    mid = settle + (end - settle) / 2
    try:
        f1, _ = wave.frequency(t, vd, settle, mid)
        f2, _ = wave.frequency(t, vd, mid, end)
        a1 = wave.amplitude(t, vd, settle, mid)
        a2 = wave.amplitude(t, vd, mid, end)
        f, _ = wave.frequency(t, vd, settle, end)
        swing = wave.amplitude(t, vo, settle, end)
    except ValueError as error:
        raise RunError(f"no oscillation to measure: {error}") from None
    band_check(f, band)
    drive = data["v(xdut.bsg)"] - data["v(xdut.ct)"]
    first, last = float(np.mean(drive[(t >= settle) & (t < mid)])), float(np.mean(drive[t >= mid]))
    unsettled = (abs(a2 - a1) > 0.002 * a2 or abs(f2 - f1) > 0.002 * f2
                 or (band == 1 and abs(last - first) > DRIVE_DRIFT_V))
    target = BSG_CT if settled is None else settled
    if band == 1 and abs(last - target) > 0.010:
        # R8: a run fails if bsg - ct ends more than 10 mV off its settled value; checked first,
        # so that a driver settled at another centre tap is settled again before a longer run
        raise DriveError(f"band-switch drive bsg - ct = {first:.4f} V then {last:.4f} V, not {target:.4f} V settled",
                         float(np.mean(data["v(xdut.ct)"][t >= settle])), unsettled)
    if abs(a2 - a1) > 0.002 * a2:
        raise DriftError(f"envelope still moves: {a1:.4f} V then {a2:.4f} V")
    if abs(f2 - f1) > 0.002 * f2:
        raise DriftError(f"frequency still moves: {f1 / 1e9:.5f} GHz then {f2 / 1e9:.5f} GHz")
    if band == 1 and drive_drift is not None and abs(last - first) > drive_drift:
        # the high band's carrier moves ~0.5 MHz per mV of drive (R22): a run whose drive still
        # moves reads a carrier that is not the settled one
        raise DriftError(f"band-switch drive still moves: {first:.4f} V then {last:.4f} V")
    window = t >= settle
    idd = float(-np.trapezoid(data["i(vdd)"][window], t[window]) / (end - settle))
    vct = float(np.mean(data["v(xdut.ct)"][window]))
    return Run(f, (a1 + a2) / 2, swing, last, idd, vct, len(t), settle)


def bsw_nodes(netlist):
    """The inner nodes of mirto_bsw_drv in the cells' netlist (its ports and ground left out)."""
    text = Path(netlist).read_text()
    found = re.search(r"(?ims)^\.subckt\s+mirto_bsw_drv\s+([^\n]*)\n(.*?)^\.ends", text)
    if not found:
        raise RunError(f"{netlist} has no .subckt mirto_bsw_drv")
    ports = set(found[1].lower().split())
    nodes = []
    for line in found[2].replace("\n+", " ").splitlines():
        words = line.split()
        if not words or words[0][0] in "*.":
            continue
        model_at = next((i for i, w in enumerate(words) if "=" in w), len(words)) - 1
        for node in words[1:model_at]:
            if node.lower() not in ports | {"0", "gnd"} and node not in nodes:
                nodes.append(node)
    return nodes


_SETTLED = {}   # (header, netlist, vct): the driver's settled state, within one bench process
_STARTED = {}   # (header, netlist): the settled state that the last high-band run started from
                # and held its drive guard with, within one bench process
_LAST = {"vct": 0.53, "state": None}   # the centre tap of the last high-band run that held its
                                       # guard, and the last settled state, any header


def bsw_state(header, netlist, vct, folder, hint=None):
    """Settle the band-switch driver with the centre tap held at vct (from 150 ns on, until the
    drive's mean over 40 ns moves by less than 0.3 mV from the 40 ns before, 600 ns at most),
    and return the
    voltage of each of its inner nodes and of bsg at the end: the starting point of a short
    high-band run (second review, case 3: bsg and its filter start from a full settling run).
    The settling deck is the short run's own deck, so that a mismatch sample draws the same
    devices in the same order (the kit draws them as the netlist expands, doc/failures.md 70),
    with the tank held still (10 ohm across p-n) and ct held by a source; the driver sees
    neither code nor Vtune, so one bench process settles it once for each corner header and
    centre tap, and its later high-band runs start from that same state.
    hint: a driver state to start from (.ic, bsg moved with ct), as the whole deck's operating
    point is hard to find; a deck whose operating point fails starts again from the driver
    settled alone (doc/failures.md 63)."""
    key = (str(header), str(netlist), round(vct, 4))
    if key in _SETTLED:
        return dict(_SETTLED[key])
    nodes = bsw_nodes(netlist)
    probes = " ".join(f"v(xdut.xbsw.{node})" for node in nodes)

    def settle_deck(start):
        text = deck(header, netlist, 1, 8, 0.6)
        ic = ""
        if start:
            ic = "\n.ic " + " ".join(f"v(xdut.xbsw.{node})={start[node]:.6g}" for node in nodes)
            ic += f" v(xdut.bsg)={start['bsg'] - start['ct'] + vct:.6g}"
        swaps = [(re.search(r"(?m)^\.ic .*$", text)[0],
                  f"* the driver's settling: the tank held still, the centre tap held where the oscillating\n"
                  f"* core puts it\nrhold xdut.p xdut.n 10\nvhold xdut.ct 0 dc {vct:.4f}{ic}"),
                 (re.search(r"(?m)^xdiv .*$", text)[0], "* no divider load: it comes after xdut, so the draws stay"),
                 (re.search(r"(?m)^\.tran .*$", text)[0], ".tran 20p 600n 0 100p"),
                 (re.search(r"(?m)^save .*$", text)[0], f"save time v(xdut.bsg) {probes}"),
                 (re.search(r"(?m)^wrdata .*$", text)[0], f"wrdata run.txt v(xdut.bsg) {probes}")]
        for old, new in swaps:
            if text.count(old) != 1:
                raise RunError(f"short-run deck: expected one '{old}'")
            text = text.replace(old, new)
        return text

    def settled(data):
        # the drive's mean over the last 40 ns (about six pump periods) against the 40 ns before
        t, drive = data["time"], data["v(xdut.bsg)"]
        end = t[-1]
        if end < BSW_FIRST_S:
            return False
        last = np.mean(drive[t >= end - 40e-9])
        before = np.mean(drive[(t >= end - 80e-9) & (t < end - 40e-9)])
        return abs(last - before) < BSW_SETTLED_V

    try:
        data, _ = run_until(settle_deck(hint), folder, settled, BSW_FIRST_S, 50e-9)
    except RunError:
        # no operating point from that start (seen at ss with fast R/C): start from the driver
        # settled alone at this centre tap
        start = alone_state(header, netlist, vct, Path(folder) / "alone")
        data, _ = run_until(settle_deck(start), folder, settled, BSW_FIRST_S, 50e-9)
    # the last instant of the run, ring and pump nodes included: a consistent running state
    # (their means would put the ring at its balanced midpoint, from which it is slow to start)
    state = {node: float(data[f"v(xdut.xbsw.{node})"][-1]) for node in nodes}
    state["bsg"] = float(data["v(xdut.bsg)"][-1])
    state["ct"] = vct
    if state["bsg"] - vct < 0.8:
        # a pump that idles or a driver that never turned on (design review R8)
        raise RunError(f"band-switch driver settles at bsg - ct = {state['bsg'] - vct:.4f} V: not running")
    _SETTLED[key] = dict(state)
    _LAST["state"] = dict(state)
    return state


def alone_state(header, netlist, vct, folder):
    """The driver settled alone (bias block, driver, band switch; 600 ns, ct held at vct): a start
    for bsw_state's deck, not a state for a run (another draw of a mismatch sample)."""
    nodes = bsw_nodes(netlist)
    probes = " ".join(f"v(xbsw.{node})" for node in nodes)
    text = f"""* band-switch driver alone, settling at vct = {vct:.4f} V
.include {header}
.include {netlist}
vdd vdd 0 dc {{vdd}}
iib 0 ibias dc 50u
rib ibias 0 1meg
cib ibias 0 1p
* the bias block's tail_on and the driver's bsw_on, from sources through 1 kohm
von ons 0 dc {{vdd}}
ron ons on 1k
xbias vdd 0 ibias on on rdy vtg vbn vref_bsw mirto_bias
* the centre tap, held where the oscillating core puts it
vct ct 0 dc {vct:.4f}
xbsw vdd 0 on ct vref_bsw bsg rdy mirto_bsw_drv
* the band switch (mirto_core's MBS) as the load, its taps at the centre tap
xmbs ct bsg ct 0 sg13_lv_nmos w=700u l=0.13u ng=70 m=1
.tran 20p 600n 0 100p
.control
run
set wr_singlescale
set wr_vecnames
wrdata run.txt v(bsg) {probes}
quit
.endc
.end
"""
    data = simulate(text, folder)
    state = {node: float(data[f"v(xbsw.{node})"][-1]) for node in nodes}
    state["bsg"] = float(data["v(bsg)"][-1])
    state["ct"] = vct
    return state


def first_state(header, netlist, folder):
    """The driver state that a high-band run starts from: the one that the last high-band run of
    this bench process at the same header held its drive guard with, or else the driver settled
    (bsw_state) at the centre tap of the last run that held it (0.53 V before any)."""
    state = _STARTED.get((str(header), str(netlist)))
    return state if state is not None else bsw_state(header, netlist, _LAST["vct"], folder, _LAST["state"])


def held(header, netlist, state, vct):
    """Record a high-band run that held its drive guard, started from state, at centre tap vct."""
    _STARTED[(str(header), str(netlist))] = state
    _LAST["vct"] = vct


def oscillate(header, netlist, band, code, vtune, folder, probes=(), tmax=None, edit=None, settles=SETTLE_S,
              with_data=False, drive_drift=None, then=None):
    """One short run: deck, ngspice, figures; with probes (or with_data), also the waveforms;
    then: a function then(session, data, run) called on the paused run once it has been
    measured (more windows of the same run after a change, e.g. the model's slopes), whose
    result is returned after the run's.
    edit: a function that changes the deck's text (a bench's own copy); settles: the settling
    times, first try and longer ones; drive_drift: as in measure.

    The run is made in a Session up to the first settling time and its windows; one that has
    not settled (its envelope, frequency or, where asked, drive still moved) is run on from where
    it stands to the next settling time and measured again, on the same windows' length, never
    accepted unsettled. A high-band run starts from first_state; if the run then finds the drive
    off, it settles the driver again at the centre tap that the run found, and runs once more
    from the start; a drive still off after that fails the run, unless it still moved, which
    runs on."""
    folder = Path(folder)
    state, points, attempt = None, 0, 0
    t_meas = WINDOW / F_NOMINAL[band]
    while True:
        if band == 1 and state is None:
            state = (first_state(header, netlist, folder / "bsw0") if attempt == 0
                     else bsw_state(header, netlist, vct, folder / "bsw1", hint=last_state))
        text = deck(header, netlist, band, code, vtune, settle=settles[-1], probes=probes, state=state, tmax=tmax)
        resettle = False
        with Session(edit(text) if edit else text, folder, settles[0] + t_meas) as session:
            for k, settle in enumerate(settles):
                data = session.go(settle + t_meas)
                try:
                    run = measure(data, band, settle=settle, settled=state["bsg"] - state["ct"] if state else None,
                                  drive_drift=drive_drift)
                    if then is not None:
                        extra = then(session, data, run)
                        data = session.data
                    break
                except DriveError as error:
                    if band == 0:
                        raise
                    if attempt == 0:
                        # settle the driver again at the centre tap that the run found, once, from
                        # the state this run started from
                        attempt, vct, last_state, resettle = 1, error.vct_v, state, True
                        break
                    if not error.moving or k == len(settles) - 1:
                        raise
                except DriftError:
                    # not settled: run on to the next settling time (a fixed count of them)
                    if k == len(settles) - 1:
                        raise
        points += len(data["time"])
        if resettle:
            state = None
            continue
        break
    if band == 1:
        held(header, netlist, state, run.vct_v)
    run = dataclasses.replace(run, points=points)
    if then is not None:
        return run, extra
    return (run, data) if probes or with_data else run
