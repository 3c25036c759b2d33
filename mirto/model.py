"""The MIRTO model: frequency, amplitude, pushing and phase noise from block runs at a corner.

Every quantity is referred to the tank's differential port p-n.

Frequency. The coil (with the band switch across its inner-turn taps: closed in the high band,
open in the low) is a frequency-dependent admittance Y_L(f) = 1/Z_L(f) from an AC run of the
coil block; the rest of the tank (pair, varactors, bank, band switch's taps held, buffer input)
is G_T + j*2*pi*f*C_T from a large-signal run of the tank block driven at the oscillation
amplitude. The tank oscillates where the susceptances cancel:

    Im Y_L(f) + 2*pi*f*C_T = 0,   i.e.   f = 1 / (2*pi*sqrt(L_eff(f) * C_T)),
    L_eff(f) = -1 / (2*pi*f * Im Y_L(f))                       (the coil's parallel inductance)

Amplitude. The tank block's conductance G_T(A) (the pair's large-signal negative conductance
plus the core's and buffer's losses) falls as the drive A grows; the amplitude is where it
cancels the coil's parallel loss:  G_T(A) + Re Y_L(f) = 0.

Phase noise (an estimate from .noise; ngspice has no periodic noise analysis). The tank's own
term is Leeson's, written with the tank's noise current S_i (one-sided, A^2/Hz, across p-n,
from a .noise run of the tank at its operating point: coil, pair, bank, varactors, buffer):

    L_tank(fm) = S_i / (4 * C_eff^2 * (2*pi*fm)^2 * A^2),   C_eff = (1/2) dB/domega at f0

which is Leeson's  (2 F k T / Ps) * (f0 / (2 Q fm))^2  with Ps = A^2/(2 Rp), Q = 2 pi f0 C_eff Rp
and F = S_i Rp / (4 k T), for any Rp. Each control node that the carrier follows adds an FM
term (narrowband FM by the node's noise S_x, one-sided, with the carrier's slope K_x = df/dx):

    L_x(fm) = K_x^2 * S_x(fm) / (2 * fm^2)

and the terms add as powers. FOM = L(fm) - 20 log10(f0/fm) + 10 log10(P / 1 mW).

Spur. A ripple of peak V_r at f_r on a node of slope K is an FM tone of index beta = K V_r / f_r:
each sideband lies at 20 log10(beta/2) dBc.

Pushing. The carrier's supply slope is the sum of its shares, each the carrier's slope to a
mechanism times that mechanism's own supply slope (the pushing table, doc/pushing.md).
"""
import math

import numpy as np

K_BOLTZMANN = 1.380649e-23


class ModelError(ValueError):
    """A block result that the model can't use."""


def _finite(*values):
    for v in values:
        if not np.all(np.isfinite(np.asarray(v, dtype=complex))):
            raise ModelError(f"not a finite number: {v!r}")


def coil_admittance(freqs_hz, z_ohm):
    """(freqs, Y_L) from the coil block's Z across p-n; frequencies strictly increasing."""
    f = np.asarray(freqs_hz, dtype=float)
    z = np.asarray(z_ohm, dtype=complex)
    if f.ndim != 1 or f.shape != z.shape or len(f) < 3:
        raise ModelError(f"coil block: need >= 3 matched (f, Z) points, got {f.shape} and {z.shape}")
    _finite(f, z)
    if np.any(np.diff(f) <= 0) or np.any(f <= 0):
        raise ModelError("coil block: frequencies must be positive and increasing")
    if np.any(z == 0):
        raise ModelError("coil block: Z = 0 (a shorted port)")
    return f, 1 / z


def solve_frequency(freqs_hz, y_coil, c_tank):
    """The frequency (Hz) at which Im Y_L(f) + 2 pi f C_T = 0, by linear interpolation between
    the grid points that bracket it. Raises ModelError when no grid point brackets it (the
    resonance lies off the coil block's sweep) or when more than one does."""
    f = np.asarray(freqs_hz, dtype=float)
    _finite(c_tank)
    if not c_tank > 0:
        raise ModelError(f"tank capacitance {c_tank!r} F is not positive")
    b = np.imag(y_coil) + 2 * np.pi * f * c_tank
    s = np.sign(b)
    idx = np.nonzero(s[:-1] * s[1:] < 0)[0]
    if len(idx) != 1:
        raise ModelError(f"{len(idx)} resonances in {f[0] / 1e9:.3f}-{f[-1] / 1e9:.3f} GHz with "
                         f"C_T = {c_tank * 1e15:.1f} fF (need exactly one)")
    i = idx[0]
    return float(f[i] - b[i] * (f[i + 1] - f[i]) / (b[i + 1] - b[i]))


def at(freqs_hz, y, f):
    """y (complex) interpolated at f, inside the grid."""
    fs = np.asarray(freqs_hz, dtype=float)
    if not fs[0] <= f <= fs[-1]:
        raise ModelError(f"{f / 1e9:.4f} GHz lies off the sweep {fs[0] / 1e9:.3f}-{fs[-1] / 1e9:.3f} GHz")
    return complex(np.interp(f, fs, np.real(y)) + 1j * np.interp(f, fs, np.imag(y)))


def l_eff(f, y_l):
    """The coil's parallel inductance at f from its admittance there."""
    return -1 / (2 * np.pi * f * np.imag(y_l))


def lc_frequency(l_henry, c_farad):
    """f = 1/(2 pi sqrt(L C))."""
    _finite(l_henry, c_farad)
    if not (l_henry > 0 and c_farad > 0):
        raise ModelError(f"L = {l_henry!r} H, C = {c_farad!r} F: no resonance")
    return 1 / (2 * np.pi * math.sqrt(l_henry * c_farad))


def c_eff(freqs_hz, y_coil, c_tank, f0):
    """Half the slope of the tank's susceptance at f0: (1/2) dB/domega, B = Im Y_L + omega C_T
    (C_T for an ideal LC tank, whose coil adds as much again)."""
    fs = np.asarray(freqs_hz, dtype=float)
    dbdw = np.gradient(np.imag(y_coil), 2 * np.pi * fs)
    return 0.5 * (float(np.interp(f0, fs, dbdw)) + c_tank)


def fundamental(t, x, f, t_from, t_to):
    """(a, b): the fundamental of x at f over the whole periods in [t_from, t_to]:
    x ~ a cos(2 pi f t) + b sin(2 pi f t) + (other harmonics). Trapezoidal integration on the
    run's own time points; needs >= 1 whole period and >= 40 points a period."""
    t = np.asarray(t, dtype=float)
    x = np.asarray(x, dtype=float)
    if t.shape != x.shape or t.ndim != 1:
        raise ModelError("fundamental: time and signal differ in shape")
    _finite(t, x)
    n = math.floor((t_to - t_from) * f + 1e-9)
    if n < 1:
        raise ModelError(f"fundamental: {t_to - t_from:.3g} s holds no whole period at {f:.4g} Hz")
    t_end = t_from + n / f
    if t[0] > t_from + 1e-15 or t[-1] < t_end * (1 - 1e-12):
        raise ModelError(f"fundamental: the run covers {t[0]:.4g}-{t[-1]:.4g} s, not {t_from:.4g}-{t_end:.4g} s")
    inside = (t >= t_from) & (t <= t_end)
    if inside.sum() < 40 * n:
        raise ModelError(f"fundamental: {inside.sum()} points over {n} periods (need >= 40 a period)")
    # resample on a uniform grid of the run's own density (the solver's steps are uneven)
    m = 256 * n
    tu = t_from + (np.arange(m) + 0.5) * (t_end - t_from) / m
    xu = np.interp(tu, t, x)
    w = 2 * np.pi * f * tu
    return float(2 * np.mean(xu * np.cos(w))), float(2 * np.mean(xu * np.sin(w)))


def tank_admittance(t, v_d, i_d, f, amp, t_from, t_to):
    """(G_T, C_T) of the tank block driven with v_d = amp sin(2 pi f t): i_d's in-phase part
    is a conductance, its quadrature part (cos, leading) a capacitance. Checks that the
    drive is the sine it claims (its fundamental within 1 % of amp, in phase)."""
    av, bv = fundamental(t, v_d, f, t_from, t_to)
    if abs(bv - amp) > 0.01 * amp or abs(av) > 0.01 * amp:
        raise ModelError(f"tank block: the drive's fundamental is {bv:.4f} sin + {av:.4f} cos, not {amp:.4f} sin")
    ai, bi = fundamental(t, i_d, f, t_from, t_to)
    return bi / amp, ai / (2 * np.pi * f * amp)


def amplitude(points, g_coil):
    """The amplitude A at which G_T(A) + G_L = 0, from (A, G_T) pairs (>= 2 amplitudes):
    linear through the two nearest the root. Raises ModelError when G_T does not fall as A
    grows (no stable amplitude) or the root lies far (> 50 %) outside the amplitudes run."""
    pts = sorted((float(a), float(g)) for a, g in points)
    if len(pts) < 2 or len({a for a, _ in pts}) < 2:
        raise ModelError(f"amplitude: need >= 2 distinct amplitudes, got {pts}")
    _finite([g for _, g in pts], g_coil)
    a = np.array([p[0] for p in pts])
    g = np.array([p[1] for p in pts]) + g_coil
    if np.any(np.diff(g) <= 0):
        raise ModelError(f"amplitude: the tank's net conductance does not rise with the drive: {g.tolist()}")
    k = int(np.clip(np.searchsorted(g, 0.0), 1, len(a) - 1))
    root = a[k - 1] - g[k - 1] * (a[k] - a[k - 1]) / (g[k] - g[k - 1])
    span = a[-1] - a[0]
    if not (a[0] - 0.5 * a[0] <= root <= a[-1] + 0.5 * a[-1]) or root <= 0:
        raise ModelError(f"amplitude: the balance lies at {root:.4f} V, far outside {a[0]:.4f}-{a[-1]:.4f} V (span {span:.4f})")
    return float(root)


def interp_at(points, x):
    """Linear interpolation (or extrapolation) of (x, y) pairs at x (the two nearest)."""
    pts = sorted(points)
    if len(pts) < 2:
        raise ModelError("interpolation: need >= 2 points")
    xs = np.array([p[0] for p in pts])
    ys = np.array([p[1] for p in pts])
    k = int(np.clip(np.searchsorted(xs, x), 1, len(xs) - 1))
    return float(ys[k - 1] + (ys[k] - ys[k - 1]) * (x - xs[k - 1]) / (xs[k] - xs[k - 1]))


def db(power_ratio):
    if not power_ratio > 0:
        raise ModelError(f"no level in dB for {power_ratio!r}")
    return 10 * math.log10(power_ratio)


def leeson_tank(s_i, c_eff_f, amp, fm):
    """Tank term (dBc/Hz): S_i / (4 C_eff^2 (2 pi fm)^2 A^2); S_i one-sided, A^2/Hz."""
    _finite(s_i, c_eff_f, amp, fm)
    if not (s_i > 0 and c_eff_f > 0 and amp > 0 and fm > 0):
        raise ModelError(f"Leeson: S_i {s_i!r}, C_eff {c_eff_f!r}, A {amp!r}, fm {fm!r} must be positive")
    return db(s_i / (4 * c_eff_f ** 2 * (2 * np.pi * fm) ** 2 * amp ** 2))


def leeson(f0, q, ps_w, noise_factor, fm, temp_k=300.0):
    """Leeson's classic form (dBc/Hz): (2 F k T / Ps) (f0 / (2 Q fm))^2."""
    return db(2 * noise_factor * K_BOLTZMANN * temp_k / ps_w * (f0 / (2 * q * fm)) ** 2)


def fm_term(k_slope, s_node, fm):
    """FM term (dBc/Hz) of a node with one-sided noise S (unit^2/Hz) and carrier slope K
    (Hz/unit): K^2 S / (2 fm^2)."""
    _finite(k_slope, s_node, fm)
    if not (s_node > 0 and fm > 0):
        raise ModelError(f"FM term: S {s_node!r} and fm {fm!r} must be positive")
    if k_slope == 0:
        raise ModelError("FM term: a zero slope (no second run, or the same figure twice)")
    return db(k_slope ** 2 * s_node / (2 * fm ** 2))


def total(levels_dbc):
    """Terms in dBc/Hz added as powers."""
    levels = list(levels_dbc)
    if not levels:
        raise ModelError("no term to add")
    _finite(levels)
    return db(sum(10 ** (lv / 10) for lv in levels))


def fom(l_dbc, f0, fm, p_w):
    """FOM = L(fm) - 20 log10(f0/fm) + 10 log10(P / 1 mW)."""
    if not (f0 > 0 and fm > 0 and p_w > 0):
        raise ModelError(f"FOM: f0 {f0!r}, fm {fm!r}, P {p_w!r} must be positive")
    return l_dbc - 20 * math.log10(f0 / fm) + 10 * math.log10(p_w / 1e-3)


def spur(k_slope, ripple_peak, f_ripple):
    """Sideband level (dBc) of a ripple of peak V_r at f_r on a node of carrier slope K:
    20 log10(beta/2), beta = K V_r / f_r."""
    if not (ripple_peak > 0 and f_ripple > 0):
        raise ModelError(f"spur: ripple {ripple_peak!r} at {f_ripple!r} Hz")
    beta = abs(k_slope) * ripple_peak / f_ripple
    if beta == 0:
        raise ModelError("spur: a zero slope")
    return 20 * math.log10(beta / 2)


def slope(x0, f0, x1, f1):
    """df/dx from two runs; raises ModelError when the node did not move."""
    if x1 == x0:
        raise ModelError(f"slope: the node did not move ({x0!r})")
    return (f1 - f0) / (x1 - x0)


def pushing(shares):
    """The carrier's supply slope (Hz/V) as the sum of its shares {mechanism: Hz/V}."""
    if not shares:
        raise ModelError("pushing: no share")
    _finite(list(shares.values()))
    return float(sum(shares.values()))


def worst(figures, larger=True):
    """(key, value) of the worst figure of {key: value}: the largest (phase noise, error) or,
    with larger=False, the smallest."""
    if not figures:
        raise ModelError("worst: no figure")
    _finite(list(figures.values()))
    key = (max if larger else min)(figures, key=figures.get)
    return key, figures[key]
