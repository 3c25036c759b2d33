"""Waveform measurements on ngspice transient output."""
from pathlib import Path

import numpy as np


def read_wrdata(path):
    """Read an ngspice `wrdata` file written with `set wr_singlescale` and `set wr_vecnames`.

    The first line holds the column names (the scale first, e.g. `time v(outp) v(outn)`), the
    other lines one number per column. Returns {name: numpy array} in file order. Raises
    ValueError on a missing or empty file, a header-only file, a row with the wrong count of
    fields, a non-numeric field, fewer than 2 rows or a first column that decreases. A time
    stamp written twice in a row (ngspice does so at breakpoints) keeps its later row.
    """
    p = Path(path)
    if not p.is_file():
        raise ValueError(f"{path}: no such file")
    lines = [(n, ln.split()) for n, ln in enumerate(p.read_text(errors="replace").splitlines(), 1)
             if ln.strip()]
    if not lines:
        raise ValueError(f"{path}: empty file")
    names = lines[0][1]
    if _is_number(names[0]):
        raise ValueError(f"{path}: first line holds numbers, not column names "
                         "(write with 'set wr_vecnames')")
    if len(set(names)) != len(names):
        raise ValueError(f"{path}: repeated column names {names}")
    rows = lines[1:]
    if not rows:
        raise ValueError(f"{path}: header only, no data rows")
    data = np.empty((len(rows), len(names)))
    for i, (n, fields) in enumerate(rows):
        if len(fields) != len(names):
            raise ValueError(f"{path}:{n}: {len(fields)} fields, header has {len(names)}")
        try:
            data[i] = [float(x) for x in fields]
        except ValueError:
            raise ValueError(f"{path}:{n}: non-numeric field in {fields}") from None
    if len(rows) < 2:
        raise ValueError(f"{path}: {len(rows)} data row, need at least 2")
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: NaN or infinite value")
    step = np.diff(data[:, 0])
    bad = np.nonzero(step < 0)[0]
    if bad.size:
        raise ValueError(f"{path}: {names[0]} does not increase after row {bad[0] + 1} "
                         f"({data[bad[0], 0]!r} then {data[bad[0] + 1, 0]!r})")
    # ngspice writes a breakpoint's time twice (design review R20): keep the later row
    data = data[np.concatenate([step != 0, [True]])]
    if len(data) < 2:
        raise ValueError(f"{path}: one distinct time point, need at least 2")
    return {name: data[:, j].copy() for j, name in enumerate(names)}


def _is_number(s):
    try:
        float(s)
        return True
    except ValueError:
        return False


def _check(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape:
        raise ValueError(f"t and v must be 1-D of one length, got {t.shape} and {v.shape}")
    if t.size < 2:
        raise ValueError("need at least 2 samples")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise ValueError("NaN or infinite sample")
    if np.any(np.diff(t) <= 0):
        raise ValueError("time does not increase")
    return t, v


def crossings(t, v, edge="rising"):
    """Times at which v crosses zero on the given edge ('rising' or 'falling').

    A rising crossing lies between samples i and i+1 with v[i] < 0 <= v[i+1] (falling:
    v[i] > 0 >= v[i+1]); its time is found by linear interpolation between the two samples.
    """
    t, v = _check(t, v)
    if edge == "rising":
        i = np.nonzero((v[:-1] < 0) & (v[1:] >= 0))[0]
    elif edge == "falling":
        i = np.nonzero((v[:-1] > 0) & (v[1:] <= 0))[0]
    else:
        raise ValueError(f"edge must be 'rising' or 'falling', not {edge!r}")
    return t[i] - v[i] * (t[i + 1] - t[i]) / (v[i + 1] - v[i])


def _window(t, v, t_from, t_to):
    """Rising crossings inside [t_from, t_to]; at least 4 (3 whole periods)."""
    if not t_from < t_to:
        raise ValueError(f"empty window {t_from}..{t_to}")
    c = crossings(t, v)
    c = c[(c >= t_from) & (c <= t_to)]
    if c.size < 4:
        raise ValueError(f"{max(c.size - 1, 0)} whole periods in {t_from:g}..{t_to:g} s, "
                         "need at least 3")
    return c


def frequency(t, v, t_from, t_to):
    """Frequency of v over the whole periods inside [t_from, t_to].

    Uses the N interpolated rising zero crossings in the window: f = (N-1)/(t_N - t_1).
    Returns (f_hz, periods) with periods = N-1; raises ValueError below 3 whole periods.
    Pass the differential signal (v(outp) - v(outn)) for a differential output.
    """
    c = _window(t, v, t_from, t_to)
    return (c.size - 1) / (c[-1] - c[0]), c.size - 1


def _peak(t, v, i):
    """Vertex of the parabola through samples i-1, i, i+1 (sample i a maximum)."""
    if i == 0 or i == len(v) - 1:
        return t[i], v[i]
    d0, d2 = t[i - 1] - t[i], t[i + 1] - t[i]
    s0, s2 = (v[i - 1] - v[i]) / d0, (v[i + 1] - v[i]) / d2
    a = (s2 - s0) / (d2 - d0)
    if a >= 0:                       # flat top: no curvature to fit
        return t[i], v[i]
    b = s0 - a * d0
    x = min(max(-b / (2 * a), d0), d2)
    return t[i] + x, v[i] + b * x + a * x * x


def envelope(t, v):
    """Per-period positive peak of v: (times, peaks), two arrays, one entry a period.

    A period runs between consecutive interpolated rising zero crossings; its peak is the
    vertex of the parabola through the largest sample in it and that sample's neighbours,
    which removes most of the error of sampling the peak.
    """
    t, v = _check(t, v)
    c = crossings(t, v)
    tp, vp = [], []
    for c0, c1 in zip(c[:-1], c[1:]):
        lo, hi = np.searchsorted(t, c0, "left"), np.searchsorted(t, c1, "right")
        if hi <= lo:
            continue
        x, y = _peak(t, v, lo + int(np.argmax(v[lo:hi])))
        tp.append(x)
        vp.append(y)
    return np.array(tp), np.array(vp)


def amplitude(t, v, t_from, t_to):
    """Mean positive peak of v over the whole periods inside [t_from, t_to].

    The periods are those of `frequency` (between the first and last rising crossing in the
    window, at least 3); each period's peak is taken as in `envelope`.
    """
    c = _window(t, v, t_from, t_to)
    tp, vp = envelope(t, v)
    sel = (tp >= c[0]) & (tp <= c[-1])
    return float(np.mean(vp[sel]))


def settling_time(t, v, t_event, t_to, f_final, tol=1e-3, periods=8):
    """Time from t_event until the frequency of v stays within tol of f_final up to t_to.

    The frequency is taken over each run of `periods` whole periods (interpolated rising zero
    crossings), and dated at the run's last crossing; the settling time is the date of the first
    run after which every run up to t_to lies within tol, less t_event (0 if every run after
    t_event does). Raises ValueError when no run after t_event holds, or when fewer than
    `periods` whole periods lie between t_event and t_to.
    """
    c = crossings(t, v)
    c = c[(c >= t_event) & (c <= t_to)]
    if c.size < periods + 1:
        raise ValueError(f"{max(c.size - 1, 0)} whole periods between {t_event:g} and {t_to:g} s, "
                         f"need at least {periods}")
    f = periods / (c[periods:] - c[:-periods])
    ok = np.abs(f - f_final) <= tol * f_final
    if not ok[-1]:
        raise ValueError(f"not settled at {t_to:g} s: {f[-1] / 1e9:.5f} GHz against {f_final / 1e9:.5f} GHz")
    bad = np.nonzero(~ok)[0]
    if bad.size == 0:
        return 0.0
    return float(c[periods + bad[-1] + 1] - t_event)


def least_envelope(t, v, t_from, t_to, period):
    """Least envelope of v between t_from and t_to: the smallest peak |v| over any span of one
    `period` (pass the longest period the signal may have), so that a dead stretch with no zero
    crossing reads as small as it is. v is sampled on a grid of period/40 by linear
    interpolation."""
    t, v = _check(t, v)
    dt = period / 40
    if t[-1] < t_to <= t[-1] + dt:      # a window that ends with the run (its last time point rounded)
        t_to = t[-1]
    if not (t[0] <= t_from < t_to <= t[-1]) or t_to - t_from < period:
        raise ValueError(f"window {t_from:g}..{t_to:g} s is not inside the trace or shorter than a period")
    grid = np.arange(t_from, t_to, dt)
    a = np.abs(np.interp(grid, t, v))
    span = np.lib.stride_tricks.sliding_window_view(a, 40)
    return float(np.min(np.max(span, axis=1)))
