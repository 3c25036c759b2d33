"""Benches `push`, `swing` and `power` (command benches of signoff/mirto.toml).

Each runs short oscillating runs of mirto_analog at a static code (mirto.vco) at the corner
that signoff gives ($SIGNOFF_HEADER, $SIGNOFF_NETLIST, $SIGNOFF_DIR) and prints its figures:

  push   band 0 and 1, codes 0 and 15, Vtune 0.6 V, VDD 1.08, 1.2, 1.32 V: the largest
         |df/dVDD| between neighbouring supplies, low_mhz_per_v and high_mhz_per_v; and the
         band-switch drive bsg - ct at each supply (design review R1).
  swing  each band at (code 0, Vtune 1.05 V) and (code 15, Vtune 0.15 V): the least
         differential peak at the divider input, low_mv and high_mv; and the largest
         drain-to-gate voltage of an off bank switch, vdg_max_v (design review R5). A mismatch
         sample (SIGNOFF_SEED set) runs the high band alone, for swing_high_mismatch.
  power  both bands at code 8, Vtune 0.6 V: the macro's supply power, the larger, mw.

Exits non-zero when a run fails.
"""
import os
import sys
from pathlib import Path

import numpy as np

from . import vco

BANK_NODES = [f"xcore.{side}{k}" for k in range(4) for side in "ab"]


def push(header, netlist, folder):
    points = 0
    for band, name in ((0, "low"), (1, "high")):
        worst = 0.0
        for code in (0, 15):
            f = {}
            for vdd in (1.08, 1.2, 1.32):
                path = folder / f"header_{vdd}.spice"
                path.write_text(vco.corner_header(header, vdd=vdd))
                # the carrier moves ~0.5 MHz per mV of band-switch drive (R22): the drive must move
                # less than 1 mV between the run's two windows (doc/failures.md 61), which a slow
                # relaxation can pass (design review R29, doc/failures.md 104)
                run = vco.oscillate(str(path), netlist, band, code, 0.6, folder / f"push_b{band}_c{code}_{vdd}",
                                    drive_drift=vco.DRIVE_DRIFT_V)
                points += run.points
                f[vdd] = run.f_hz
                if band == 1:
                    print(f"bsg_ct_c{code}_{int(vdd * 100)}_mv = {run.bsg_ct_v * 1e3:.2f}")
            slopes = [abs(f[1.2] - f[1.08]) / 0.12, abs(f[1.32] - f[1.2]) / 0.12]
            print(f"{name}_c{code}_mhz_per_v = {max(slopes) / 1e6:.3f}")
            worst = max(worst, *slopes)
        print(f"{name}_mhz_per_v = {worst / 1e6:.3f}")
    print(f"points = {points}")


def swing(header, netlist, folder):
    points, vdg = 0, 0.0
    # a mismatch sample is judged on the high band's swing alone (row swing_high_mismatch): its
    # low band and the off switches' V_DG, rows at the corners only, are not run there
    sample = bool(os.environ.get("SIGNOFF_SEED"))
    for band, name in ((1, "high"),) if sample else ((0, "low"), (1, "high")):
        least = np.inf
        for code, vtune in ((0, 1.05), (15, 0.15)):
            run, data = vco.oscillate(header, netlist, band, code, vtune, folder / f"swing_b{band}_c{code}", probes=BANK_NODES)
            points += run.points
            least = min(least, run.swing_v)
            if code == 0 and not sample:   # every bank switch is off: its gate sits at 0 V, its S/D near VDD
                # over the measured windows only: the start-up kick of a short run is artificial
                settled = data["time"] >= 10e-9
                vdg = max(vdg, max(float(np.max(data[f"v(xdut.{node})"][settled])) for node in BANK_NODES))
        print(f"{name}_mv = {least * 1e3:.2f}")
    if not sample:
        print(f"vdg_max_v = {vdg:.4f}")
    print(f"points = {points}")


def power(header, netlist, folder):
    vdd = float(os.environ["SIGNOFF_VDD"])
    worst, points = 0.0, 0
    for band, name in ((0, "low"), (1, "high")):
        run = vco.oscillate(header, netlist, band, 8, 0.6, folder / f"power_b{band}")
        points += run.points
        print(f"{name}_mw = {run.idd_a * vdd * 1e3:.3f}")
        worst = max(worst, run.idd_a * vdd)
    print(f"mw = {worst * 1e3:.3f}")
    print(f"points = {points}")


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    benches = {"push": push, "swing": swing, "power": power}
    if len(argv) != 1 or argv[0] not in benches:
        print(f"usage: python -m mirto.bench_short {{{'|'.join(benches)}}}", file=sys.stderr)
        return 2
    try:
        benches[argv[0]](os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], Path(os.environ["SIGNOFF_DIR"]))
    except vco.RunError as error:
        print(f"{argv[0]} failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
