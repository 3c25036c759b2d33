"""Bench `startup`: high-band start-up time of the whole MIRTO circuit (command bench).

At the corner (its supply and temperature, `at` points included), for code 15 and Vtune 0.15 V:
  1. a settled short run of mirto_analog (mirto.vco, 80 points a period) gives the steady
     differential amplitude on the tank, v(p) - v(n), made by this bench at this point (design
     review R17, R19, R25);
  2. the whole circuit (mirto.whole) from a VDD ramp: band 1 and trim 15 on the pins from the
     ramp's end, en rising at T_EN, which writes code 15 for the high band and turns the core,
     its tail and the band-switch boost on; the only kick is noise across the tank for the
     first 500 ns after en, a PWL of Gaussian samples every 50 ps seeded by SIGNOFF_SEED, sized
     from the tank's .noise run (tb/blocks/tank_noise.sp: 1.16e-11 A/rtHz, so sigma 1.16 uA at
     50 ps), at the whole-circuit runs' integration (mirto.whole: trapezoidal, steps of 8 ps
     while oscillating). (trrandom's steps set a breakpoint every 50 ps for the whole run,
     which held the step near 2 ps and doubled the points.) The run pauses every 25 ns from
     en + 300 ns and ends once every period's peak of the tank over the last 300 ns lies within
     2% of the steady amplitude, or 1.4 us after en at the latest (architecture, Benches).
t90 counts from the en edge to 90% of the steady amplitude on the tank (mirto.startup.t90 with
that reference); the run fails unless every period's peak in its last 100 ns lies within 2% of
the steady amplitude, >= 0.3 V, above the gap between the bands. Prints t90_ns, final_mv,
steady_mv (tank, differential peak), f_ghz, end_ns (the run's end after en), out_mv (the
divider input's differential peak over the last 100 ns) and the points simulated. Exits
non-zero when a run fails.
"""
import os
import sys
from pathlib import Path

import numpy as np

from . import startup, vco, wave, whole

CODE, VTUNE = 15, 0.15
T_RUN = 1.4e-6      # after en, at the latest
HOLD_S, CHECK_S, SETTLE_TOL = 300e-9, 25e-9, 0.02   # the envelope held this long ends the run; checked so often
TANK_P, TANK_N = "v(xdut.xana.p)", "v(xdut.xana.n)"
KICK_DT, KICK_SIGMA, KICK_S = 50e-12, 1.16e-6, 500e-9


def kick(t_en, seed):
    """The seeded noise kick: a PWL current between p and n from en for KICK_S, then 0."""
    n = int(round(KICK_S / KICK_DT))
    rng = np.random.default_rng(seed)
    values = rng.normal(0.0, KICK_SIGMA, n)
    pairs = [f"{t_en + k * KICK_DT:.9g} {v:.4g}" for k, v in enumerate(values)]
    pairs += [f"{t_en + n * KICK_DT:.9g} 0"]
    lines = [" ".join(pairs[k:k + 8]) for k in range(0, len(pairs), 8)]
    return ("* the seeded kick: tank noise current between p and n\n"
            f"inz xdut.xana.p xdut.xana.n pwl(0 0 {t_en - KICK_DT:.6g} 0\n+ " + "\n+ ".join(lines) + ")")


def held(t_en, reference):
    """Whether a whole run's tank envelope has held within SETTLE_TOL of the reference for
    HOLD_S (every period's peak, mirto.wave.envelope)."""
    def check(data):
        t = data["time"]
        if t[-1] < t_en + HOLD_S:
            return False
        tp, vp = wave.envelope(t, data[TANK_P] - data[TANK_N])
        last = vp[tp >= t[-1] - HOLD_S]
        # at least half the periods that 300 ns hold at the gap between the bands: a tank that
        # died or left the band has no envelope to hold
        return last.size >= HOLD_S * vco.GAP_HZ / 2 and bool(np.all(np.abs(last - reference) <= SETTLE_TOL * reference))
    return check


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    netlist, header = os.environ["SIGNOFF_NETLIST"], os.environ["SIGNOFF_HEADER"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    seed = int(os.environ.get("SIGNOFF_SEED") or 1)   # empty outside mismatch samples
    steady = vco.oscillate(header, netlist, 1, CODE, VTUNE, folder / "steady")
    print(f"steady_mv = {steady.tank_v * 1e3:.2f}")
    run = folder / "whole"
    run.mkdir(exist_ok=True)
    t_en = whole.T_EN
    text = whole.deck(header, netlist, run, f"startup: high band, code {CODE}, Vtune {VTUNE} V", VTUNE,
                      en=[(t_en, 1)], band=[(whole.T_RAMP, 1)], code_at=[(0.0, 0), (whole.T_RAMP, CODE)],
                      t_stop=t_en + T_RUN, saves=f"{TANK_P} {TANK_N} v(outp) v(outn)", vdd=vdd,
                      extra=kick(t_en, seed))
    data, _ = vco.run_until(text, run, held(t_en, steady.tank_v), t_en + HOLD_S, CHECK_S)
    t, vd = data["time"], data[TANK_P] - data[TANK_N]
    try:
        r = startup.t90(t, vd, t_en, (vco.GAP_HZ, 6e9), reference=steady.tank_v, settle_tol=SETTLE_TOL)
    except (startup.StartupError, ValueError) as error:
        raise vco.RunError(f"start-up: {error}") from None
    tp, vp = wave.envelope(t, vd)
    to, vo = wave.envelope(t, data["v(outp)"] - data["v(outn)"])
    print(f"t90_ns = {r.t90 * 1e9:.2f}")
    print(f"final_mv = {float(np.mean(vp[tp >= t[-1] - 100e-9])) * 1e3:.2f}")
    print(f"out_mv = {float(np.mean(vo[to >= t[-1] - 100e-9])) * 1e3:.2f}")
    print(f"f_ghz = {r.f_hz / 1e9:.5f}")
    print(f"end_ns = {(t[-1] - t_en) * 1e9:.1f}")
    print(f"whole_points = {len(t)}")
    print(f"points = {steady.points + len(t)}")

if __name__ == "__main__":
    try:
        main()
    except vco.RunError as error:
        print(f"startup failed: {error}", file=sys.stderr)
        sys.exit(1)
