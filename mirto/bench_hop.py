"""Bench `hop`: the whole MIRTO circuit with its logic, from power-up (command bench).

At the corner's process (the row runs at tt): trims both bands at 1.2 V, 27 C, V_TRIM on the
analog top (mirto.trim on mirto.vco short runs), then simulates the whole macro (spice/mirto.spice:
power-on reset, the logic's gate netlist in d_cosim, drivers, every analog block) through:

  VDD ramp (100 ns); POR releases the logic
  t1  band 0, trim = low code, en rises: the low-band code is written;   en falls 30 ns later
  t2  band 1, trim = high code, en rises: the high-band code is written; en falls 30 ns later
  t3  band 0, trim = low code, en rises: enabled in the low band
  t4  band rises while enabled: hop to the high band
  t5  band falls: hop back to the low band;  the run ends at t6

and measures the carrier at V_TRIM in the 25 ns before t5 (high_ghz) and before t6 (low_ghz),
from interpolated zero crossings of outp - outn at >= 50 points a period (4 ps steps); each
window's two halves must agree within 0.2 %. It also prints the largest drain-to-gate voltage
of the bank switches over the whole run (vdg_max_v: the hops must not over-volt them), the
codes, and the points simulated. Exits non-zero when a run fails.
"""
import os
import sys
from pathlib import Path

import numpy as np

from . import trim, vco, wave
from .bench_cover import trimmed

T = {"t1": 1000e-9, "t2": 1060e-9, "t3": 1120e-9, "t4": 1700e-9, "t5": 2100e-9, "t6": 2400e-9}
EDGE = 100e-12
BANK = [f"xdut.xana.xcore.{side}{k}" for k in range(4) for side in "ab"]


def pwl(levels, vdd):
    """PWL text from [(time, 0|1), ...] with 100 ps edges, starting at 0 V."""
    points, last = ["0 0"], 0
    for time, level in levels:
        if level != last:
            points += [f"{time:.4g} {last * vdd:.4g}", f"{time + EDGE:.4g} {level * vdd:.4g}"]
            last = level
    return "pwl(" + " ".join(points) + ")"


def whole_deck(header, netlist, folder, lo, hi, vdd):
    """The whole-circuit deck: the top's text with its Icarus image linked into the run folder."""
    link = folder / "mirto_ctrl.vvp"
    link.unlink(missing_ok=True)
    link.symlink_to(vco.ROOT / "build/rtl/mirto_ctrl.vvp")
    top = (vco.ROOT / "spice/mirto.spice").read_text().replace('"$ROOT/build/rtl/mirto_ctrl.vvp"', '"./mirto_ctrl.vvp"')
    top = top.replace(".include mirto_analog.spice", f".include {vco.ROOT}/spice/mirto_analog.spice")
    (folder / "mirto_top.spice").write_text(top)
    t = T
    en = pwl([(t["t1"], 1), (t["t1"] + 30e-9, 0), (t["t2"], 1), (t["t2"] + 30e-9, 0), (t["t3"], 1)], vdd)
    band = pwl([(t["t2"] - 20e-9, 1), (t["t2"] + 40e-9, 0), (t["t4"], 1), (t["t5"], 0)], vdd)
    code_at = [(0.0, lo), (t["t2"] - 20e-9, hi), (t["t2"] + 40e-9, lo)]
    trims = []
    for bit in (3, 2, 1, 0):
        levels = [(max(time, 1e-9), (code >> bit) & 1) for time, code in code_at]
        trims.append(f"vt{bit} t{bit}s 0 {pwl(levels, vdd)}\nrt{bit} t{bit}s trim{bit} 1k")
    saves = " ".join(["v(outp) v(outn)", *(f"v({node})" for node in BANK)])
    return f"""* hop: whole MIRTO circuit, low code {lo}, high code {hi}
.include {header}
.include {netlist}
.include {folder}/mirto_top.spice
.include {vco.ROOT}/tb/cml_div2.spice
vdd vdd 0 pwl(0 0 100n {{vdd}})
vddl vddl 0 pwl(0 0 100n {{vdd}})
iib 0 ibias dc 50u
rib ibias 0 1meg
cib ibias 0 1p
vvt vts 0 dc {vco.V_TRIM}
rvt vts vtune 10k
cvt vtune 0 1p
ven ens 0 {en}
ren ens en 1k
vband bands 0 {band}
rband bands band 1k
{chr(10).join(trims)}
xdut vdd 0 en band trim3 trim2 trim1 trim0 ibias vtune outp outn mirto
* the divider load's own bench current
iibd vddl ibd dc 100u
ribd ibd 0 1meg
cibd ibd 0 1p
xdiv vddl 0 ibd outp outn cml_div2
.tran 4p {t["t6"]:.4g} 0 4p
.control
save {saves}
{vco.varactor_update("xdut.xana.")}
run
set wr_singlescale
set wr_vecnames
wrdata run.txt {saves}
quit
.endc
.end
"""


def window(t, v, end, band, name):
    """Frequency in the 25 ns before `end`, its two halves within 0.2 %."""
    f1, _ = wave.frequency(t, v, end - 25e-9, end - 12.5e-9)
    f2, _ = wave.frequency(t, v, end - 12.5e-9, end)
    f, n = wave.frequency(t, v, end - 25e-9, end)
    if abs(f1 - f2) > 0.002 * f:
        raise vco.RunError(f"{name}: frequency still moves, {f1 / 1e9:.5f} then {f2 / 1e9:.5f} GHz")
    lo, hi = vco.BANDS[band]
    if not 0.9 * lo <= f <= 1.1 * hi:
        raise vco.RunError(f"{name}: {f / 1e9:.4f} GHz is not band {band}")
    return f


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    netlist, header = os.environ["SIGNOFF_NETLIST"], os.environ["SIGNOFF_HEADER"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    at_trim = folder / "header_trim.spice"
    at_trim.write_text(vco.corner_header(header, vdd=1.2, temp=27))
    codes, points = {}, 0
    for band in (0, 1):
        result, n = trimmed(str(at_trim), netlist, band, folder, sys.stdout)
        codes[band], points = result.code, points + n
    print(f"low_code = {codes[0]}")
    print(f"high_code = {codes[1]}")
    run = folder / "whole"
    run.mkdir(exist_ok=True)
    data = vco.simulate(whole_deck(header, netlist, run, codes[0], codes[1], vdd), run)
    t, vo = data["time"], data["v(outp)"] - data["v(outn)"]
    try:
        high = window(t, vo, T["t5"], 1, "high band after the hop")
        low = window(t, vo, T["t6"], 0, "low band after the hop back")
    except ValueError as error:
        raise vco.RunError(f"no oscillation to measure: {error}") from None
    print(f"high_ghz = {high / 1e9:.5f}")
    print(f"low_ghz = {low / 1e9:.5f}")
    print(f"vdg_max_v = {max(float(np.max(data[f'v({node})'])) for node in BANK):.4f}")
    print(f"whole_points = {len(t)}")
    print(f"points = {points + len(t)}")


if __name__ == "__main__":
    try:
        main()
    except (trim.TrimError, vco.RunError) as error:
        print(f"hop failed: {error}", file=sys.stderr)
        sys.exit(1)
