"""Bench `hop`: the whole MIRTO circuit with its logic, from power-up (command bench).

At the corner's process (the row runs at tt): trims both bands at 1.2 V, 27 C, V_TRIM on the
analog top (mirto.trim on mirto.vco short runs), then simulates the whole macro (mirto.whole)
through:

  VDD ramp (100 ns); the power-on reset releases the logic
  t1  band 0, trim = low code, en rises: the low-band code is written;   en falls 30 ns later
  t2  band 1, trim = high code, en rises: the high-band code is written; en falls 30 ns later
  t3  band 0, trim = low code, en rises: enabled in the low band
  t4  band rises while enabled: hop to the high band
  t5  band falls: hop back to the low band;  the run ends at t6

It measures the carrier at V_TRIM in the 25 ns before t5 (high_ghz) and before t6 (low_ghz),
from interpolated zero crossings of outp - outn, at the whole-circuit runs' integration
(mirto.whole: trapezoidal, the step held at 8 ps, 25 points a period at 5 GHz; its error from
one run at half the step bound and an eighth of the truncation bound, `make hop-halving`); each window's two halves must agree within 0.2 %. For each hop it
prints the settling time to 0.1 % of that final frequency (settle_high_ns, settle_low_ns) and the least
envelope at the divider input between
the hop and its window (least_high_mv, least_low_mv; design review R21), and over the whole run
the largest bank-switch node voltage (vdg_max_v: the hops must not over-volt the off switches),
the codes and the points simulated. Exits non-zero when a run fails.
HOP_STEP, HOP_RELTOL and HOP_TRTOL (environment) set another step bound, reltol and trtol, for
that run.
"""
import os
import sys
from pathlib import Path

import numpy as np

from . import trim, vco, wave, whole
from .bench_cover import trimmed_once

T1 = whole.T_EN
# the low band starts within 300 ns of t3; the hop up settles in ~180 ns and the hop back in
# ~30 ns (CI 2026-12-25, tt), each before its 25 ns window
T = {"t1": T1, "t2": T1 + 60e-9, "t3": T1 + 120e-9, "t4": T1 + 420e-9, "t5": T1 + 720e-9, "t6": T1 + 870e-9}
BANK = [f"xdut.xana.xcore.{side}{k}" for k in range(4) for side in "ab"]
WINDOW = 25e-9
LONGEST_PERIOD = 1 / 3.4e9


def window(t, v, end, band, name):
    """Frequency in the 25 ns before `end`, its two halves within 0.2 %."""
    f1, _ = wave.frequency(t, v, end - WINDOW, end - WINDOW / 2)
    f2, _ = wave.frequency(t, v, end - WINDOW / 2, end)
    f, n = wave.frequency(t, v, end - WINDOW, end)
    if abs(f1 - f2) > 0.002 * f:
        raise vco.RunError(f"{name}: frequency still moves, {f1 / 1e9:.5f} then {f2 / 1e9:.5f} GHz")
    try:
        vco.band_check(f, band)
    except vco.RunError as error:
        raise vco.RunError(f"{name}: {error}") from None
    return f


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    netlist, header = os.environ["SIGNOFF_NETLIST"], os.environ["SIGNOFF_HEADER"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    step = float(os.environ.get("HOP_STEP", whole.STEP))
    reltol = float(os.environ.get("HOP_RELTOL", whole.RELTOL))
    trtol = int(os.environ.get("HOP_TRTOL", whole.TRTOL))
    at_trim = folder / "header_trim.spice"
    at_trim.write_text(vco.corner_header(header, vdd=1.2, temp=27))
    codes, points = {}, 0
    for band in (0, 1):
        code, n = trimmed_once(str(at_trim), netlist, band, folder, sys.stdout)
        codes[band], points = code, points + n
    print(f"low_code = {codes[0]}")
    print(f"high_code = {codes[1]}")
    lo, hi, t = codes[0], codes[1], T
    en = [(t["t1"], 1), (t["t1"] + 30e-9, 0), (t["t2"], 1), (t["t2"] + 30e-9, 0), (t["t3"], 1)]
    band = [(t["t2"] - 20e-9, 1), (t["t2"] + 40e-9, 0), (t["t4"], 1), (t["t5"], 0)]
    code_at = [(0.0, lo), (t["t2"] - 20e-9, hi), (t["t2"] + 40e-9, lo)]
    saves = " ".join(["v(outp) v(outn)", *(f"v({node})" for node in BANK)])
    run = folder / "whole"
    run.mkdir(exist_ok=True)
    text = whole.deck(header, netlist, run, f"hop: low code {lo}, high code {hi}", vco.V_TRIM,
                      en, band, code_at, t["t6"], saves, vdd, step=step, reltol=reltol, trtol=trtol)
    data = vco.simulate(text, run)
    tt, vo = data["time"], data["v(outp)"] - data["v(outn)"]
    try:
        high = window(tt, vo, t["t5"], 1, "high band after the hop")
        low = window(tt, vo, t["t6"], 0, "low band after the hop back")
        settle_high = wave.settling_time(tt, vo, t["t4"], t["t5"], high)
        settle_low = wave.settling_time(tt, vo, t["t5"], t["t6"], low)
        least_high = wave.least_envelope(tt, vo, t["t4"], t["t5"], LONGEST_PERIOD)
        least_low = wave.least_envelope(tt, vo, t["t5"], t["t6"], LONGEST_PERIOD)
    except ValueError as error:
        raise vco.RunError(f"hop: {error}") from None
    print(f"high_ghz = {high / 1e9:.5f}")
    print(f"low_ghz = {low / 1e9:.5f}")
    print(f"settle_high_ns = {settle_high * 1e9:.1f}")
    print(f"settle_low_ns = {settle_low * 1e9:.1f}")
    print(f"least_high_mv = {least_high * 1e3:.1f}")
    print(f"least_low_mv = {least_low * 1e3:.1f}")
    print(f"vdg_max_v = {max(float(np.max(data[f'v({node})'])) for node in BANK):.4f}")
    print(f"whole_points = {len(tt)}")
    print(f"points = {points + len(tt)}")


if __name__ == "__main__":
    try:
        main()
    except (trim.TrimError, vco.RunError) as error:
        print(f"hop failed: {error}", file=sys.stderr)
        sys.exit(1)
