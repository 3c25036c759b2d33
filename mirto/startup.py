"""The 90% start-up time of the oscillator (specification; design review R9).

CLI: python -m mirto.startup WRDATA --enable SECONDS --band LO_HZ HI_HZ
         [--plus 'v(outp)'] [--minus 'v(outn)']
prints t90_ns, final_mv and f_ghz (one 'name = number' a line); exit 1 with a message on failure.
"""
import argparse
import sys
from typing import NamedTuple

import numpy as np

from mirto import wave


class StartupError(RuntimeError):
    """The trace does not show a settled oscillation in the band, so t90 is not defined."""


class Startup(NamedTuple):
    t90: float      # seconds from t_enable to 90% of the final envelope, staying above
    final: float    # final envelope: mean per-period peak in the settle window (V)
    f_hz: float     # frequency over the settle window


def t90(t, v, t_enable, f_band, min_amp=0.3, settle_window=100e-9, settle_tol=0.02, reference=None):
    """90% start-up time of the differential output v(t) after t_enable.

    The envelope is the per-period peak of v (wave.envelope). In the last settle_window of the
    trace it must hold at least 3 whole periods, its mean ('final') must be >= min_amp volts,
    its spread (max - min) <= settle_tol * final, and the frequency there must lie in
    f_band = (f_lo, f_hi); otherwise StartupError says which failed. t90 is then the first
    time after t_enable at which the envelope reaches 0.9 * final and stays above it (linear
    between periods' peaks), returned in seconds from t_enable with final and f in a Startup.

    reference: the steady amplitude of a settled short run at the same point (design review
    R17, R19). Given, it is 'final', and every period's peak in the last settle_window must lie
    within settle_tol of it, so that a still-rising envelope is not taken for the final one.
    """
    t, v = wave._check(t, v)
    f_lo, f_hi = f_band
    t_end = t[-1]
    w0 = t_end - settle_window
    if w0 <= t_enable:
        raise StartupError(f"trace ends {(t_end - t_enable) * 1e9:.1f} ns after enable, "
                           f"shorter than the {settle_window * 1e9:.0f} ns settle window")
    try:
        f, periods = wave.frequency(t, v, w0, t_end)
    except ValueError as e:
        raise StartupError(f"no oscillation in the last {settle_window * 1e9:.0f} ns: {e}") from e
    tp, vp = wave.envelope(t, v)
    last = vp[tp >= w0]
    final = float(np.mean(last)) if reference is None else float(reference)
    if reference is not None:
        off = float(np.max(np.abs(last - final)))
        if off > settle_tol * final:
            raise StartupError(f"envelope in the last {settle_window * 1e9:.0f} ns "
                               f"({last.min():.3f}-{last.max():.3f} V) is {off / final:.1%} off the "
                               f"settled short run's {final:.3f} V (limit {settle_tol:.0%})")
    if final < min_amp:
        raise StartupError(f"final amplitude {final * 1e3:.1f} mV below {min_amp * 1e3:.0f} mV "
                           "(dead or weak core)")
    spread = float(last.max() - last.min())
    if spread > settle_tol * final:
        raise StartupError(f"envelope not settled: moves {spread / final:.1%} of {final:.3f} V "
                           f"in the last {settle_window * 1e9:.0f} ns (limit {settle_tol:.0%})")
    if not f_lo <= f <= f_hi:
        raise StartupError(f"final frequency {f / 1e9:.4f} GHz outside the band "
                           f"{f_lo / 1e9:.4f}-{f_hi / 1e9:.4f} GHz")
    after = tp > t_enable
    tp, vp = tp[after], vp[after]
    thr = 0.9 * final
    below = np.nonzero(vp < thr)[0]
    if below.size == 0:
        t_hit = tp[0]
    else:
        k = below[-1]            # last peak under 90%; the next one is at or above it
        t_hit = tp[k] + (thr - vp[k]) * (tp[k + 1] - tp[k]) / (vp[k + 1] - vp[k])
    return Startup(float(t_hit - t_enable), final, float(f))


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python -m mirto.startup",
                                 description="90% start-up time from an ngspice wrdata file")
    ap.add_argument("wrdata")
    ap.add_argument("--enable", type=float, required=True, help="enable time, s")
    ap.add_argument("--band", type=float, nargs=2, required=True, metavar=("LO_HZ", "HI_HZ"))
    ap.add_argument("--plus", default="v(outp)")
    ap.add_argument("--minus", default="v(outn)")
    args = ap.parse_args(argv)
    try:
        d = wave.read_wrdata(args.wrdata)
        for name in (args.plus, args.minus):
            if name not in d:
                raise ValueError(f"{args.wrdata}: no column {name!r}; columns {list(d)}")
        t = next(iter(d.values()))
        r = t90(t, d[args.plus] - d[args.minus], args.enable, tuple(args.band))
    except (ValueError, StartupError) as e:
        print(f"mirto.startup: {e}", file=sys.stderr)
        return 1
    print(f"t90_ns = {r.t90 * 1e9:.6g}")
    print(f"final_mv = {r.final * 1e3:.6g}")
    print(f"f_ghz = {r.f_hz / 1e9:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
