"""mirto.wave: wrdata reading, zero crossings, frequency, amplitude, envelope."""
from pathlib import Path

import numpy as np
import pytest

from mirto import wave

CASES = Path(__file__).parent / "cases"
NG_FILE = CASES / "sine_wrdata.txt"      # made by scripts/ng tests/cases/sine_wrdata.sp


def sine(f, amp, ppp, periods, seed, offset=0.0):
    """amp*sin + offset at f, about ppp points a period with steps of 0.6-1.4x, random phase."""
    rng = np.random.default_rng(seed)
    dt = rng.uniform(0.6, 1.4, int(ppp * periods)) / (f * ppp)
    t = np.concatenate([[0.0], np.cumsum(dt)])
    return t, amp * np.sin(2 * np.pi * f * t + rng.uniform(0, 2 * np.pi)) + offset


# ---- read_wrdata

def test_read_ngspice_file():
    d = wave.read_wrdata(NG_FILE)
    assert list(d) == ["time", "v(outp)", "v(outn)"]
    assert len(d["time"]) == 258 and d["time"][-1] == pytest.approx(5e-9)
    assert np.all(np.diff(d["time"]) > 0)
    v = d["v(outp)"] - d["v(outn)"]
    f, n = wave.frequency(d["time"], v, 0, 5e-9)
    assert n == 3 and f == pytest.approx(1e9, rel=1e-4)   # rising at 1, 2, 3, 4 ns
    assert wave.amplitude(d["time"], v, 0, 5e-9) == pytest.approx(0.6, rel=1e-3)
    # outn is the negative side: a sign slip (outp + outn) reads nothing
    assert np.max(np.abs(d["v(outp)"] + d["v(outn)"])) < 1e-9


@pytest.fixture
def good_lines():
    return NG_FILE.read_text().splitlines()


def write(tmp_path, lines, name="w.txt"):
    p = tmp_path / name
    p.write_text("\n".join(lines) + ("\n" if lines else ""))
    return p


@pytest.mark.parametrize("case,match", [
    ("empty", "empty"),
    ("header_only", "header only"),
    ("one_row", "at least 2"),
    ("truncated_row", "fields"),
    ("extra_field", "fields"),
    ("non_numeric", "non-numeric"),
    ("time_back", "does not increase"),
    ("time_repeat_back", "does not increase"),
    ("all_one_time", "one distinct time"),
    ("no_header", "column names"),
    ("nan", "NaN"),
])
def test_read_bad_files(tmp_path, good_lines, case, match):
    h, rows = good_lines[0], good_lines[1:]
    lines = {
        "empty": [],
        "header_only": [h],
        "one_row": [h, rows[0]],
        "truncated_row": [h] + rows[:10] + [rows[10][:30]],
        "extra_field": [h] + rows[:10] + [rows[10] + " 1.0"],
        "non_numeric": [h] + rows[:5] + [rows[5].replace("e", "x", 1)] + rows[6:],
        "time_back": [h] + rows[:5] + [rows[6], rows[5]] + rows[7:],
        "time_repeat_back": [h] + rows[:5] + [rows[5], rows[5], rows[4]] + rows[6:],
        "all_one_time": [h, rows[3], rows[3], rows[3]],
        "no_header": rows,
        "nan": [h] + rows[:5] + ["1.0e-10 nan 0.0"],
    }[case]
    with pytest.raises(ValueError, match=match):
        wave.read_wrdata(write(tmp_path, lines))


REPEAT_FILE = CASES / "repeat_wrdata.txt"   # sine_wrdata.txt with row 100's time written twice


def test_read_repeated_time_keeps_later_row():
    """R20: ngspice writes a breakpoint's time twice; the reader keeps the later of the two rows."""
    d = wave.read_wrdata(REPEAT_FILE)
    good = wave.read_wrdata(NG_FILE)
    assert len(d["time"]) == len(good["time"]) and np.all(np.diff(d["time"]) > 0)
    i = int(np.nonzero(d["time"] == good["time"][99])[0][0])
    # the earlier copy holds 9.0 on both sides, the later the file's own values
    assert d["v(outp)"][i] == good["v(outp)"][99] and d["v(outn)"][i] == good["v(outn)"][99]
    f, _ = wave.frequency(d["time"], d["v(outp)"] - d["v(outn)"], 0, 5e-9)
    assert f == pytest.approx(1e9, rel=1e-4)


def test_read_missing_file(tmp_path):
    with pytest.raises(ValueError, match="no such file"):
        wave.read_wrdata(tmp_path / "absent.txt")


# ---- crossings

def test_crossings_rising_and_falling():
    f = 4.9e9
    t, v = sine(f, 0.6, 40, 10, seed=1)
    rng = np.random.default_rng(1)   # replay sine()'s draws to get its phase
    rng.uniform(0.6, 1.4, 400)
    phase = rng.uniform(0, 2 * np.pi)
    # rising zero of sin(2 pi f t + phase): 2 pi f t + phase = 2 pi k
    k = np.arange(-1, 12)
    rise = (2 * np.pi * k - phase) / (2 * np.pi * f)
    fall = rise + 0.5 / f
    rise = rise[(rise > t[0]) & (rise < t[-1])]
    fall = fall[(fall > t[0]) & (fall < t[-1])]
    r, fa = wave.crossings(t, v, "rising"), wave.crossings(t, v, "falling")
    assert len(r) == len(rise) and np.max(np.abs(r - rise)) < 1e-3 / f
    assert len(fa) == len(fall) and np.max(np.abs(fa - fall)) < 1e-3 / f
    # the two edges are half a period apart: a swapped edge fails the check above
    assert np.min(np.abs(r[:, None] - fall[None, :])) > 0.4 / f


def test_crossings_exact_zero_sample_counted_once():
    t = np.arange(7.0)
    v = np.array([-1.0, 0.0, 1.0, 0.0, -1.0, 0.0, 1.0])
    assert list(wave.crossings(t, v, "rising")) == [1.0, 5.0]
    assert list(wave.crossings(t, v, "falling")) == [3.0]


def test_crossings_bad_input():
    t = np.linspace(0, 1, 10)
    with pytest.raises(ValueError, match="edge"):
        wave.crossings(t, np.sin(9 * t), "up")
    with pytest.raises(ValueError, match="NaN"):
        wave.crossings(t, np.where(t > 0.5, np.nan, 1.0))
    with pytest.raises(ValueError, match="one length"):
        wave.crossings(t, t[:-1])
    with pytest.raises(ValueError, match="increase"):
        wave.crossings(t[::-1], t)


# ---- frequency and amplitude

@pytest.mark.parametrize("ppp,rel_f,rel_a", [(80, 1e-6, 1e-4), (25, 2e-5, 2e-3)])
@pytest.mark.parametrize("seed", [3, 4, 5])
def test_frequency_amplitude_sine(ppp, rel_f, rel_a, seed):
    f0, a0 = 4.9e9, 0.6
    t, v = sine(f0, a0, ppp, 60, seed)
    f, n = wave.frequency(t, v, 2e-9, 10e-9)
    assert f == pytest.approx(f0, rel=rel_f)
    assert n in (38, 39)             # 8 ns hold 39.2 periods
    assert wave.amplitude(t, v, 2e-9, 10e-9) == pytest.approx(a0, rel=rel_a)


def test_parabola_beats_sample_peak():
    t, v = sine(4.9e9, 0.6, 25, 60, seed=6)
    tp, vp = wave.envelope(t, v)
    raw = [v[(t >= a) & (t <= b)].max() for a, b in zip(tp[:-1] - 0.1e-9, tp[:-1] + 0.1e-9)]
    assert np.mean(np.abs(vp - 0.6)) < 0.2 * np.mean(np.abs(np.array(raw) - 0.6))


def test_amplitude_is_positive_peak():
    # 0.6 sin + 0.1: positive peak 0.7, negative 0.5; a sign slip reads 0.5
    t, v = sine(4.9e9, 0.6, 80, 30, seed=7, offset=0.1)
    assert wave.amplitude(t, v, 1e-9, 5e-9) == pytest.approx(0.7, rel=1e-4)
    assert wave.amplitude(t, -v, 1e-9, 5e-9) == pytest.approx(0.5, rel=1e-4)
    f, _ = wave.frequency(t, v, 1e-9, 5e-9)
    assert f == pytest.approx(4.9e9, rel=1e-5)


def test_too_few_periods_fails():
    f0 = 4.9e9
    t, v = sine(f0, 0.6, 40, 20, seed=8)
    with pytest.raises(ValueError, match="need at least 3"):
        wave.frequency(t, v, 1e-9, 1e-9 + 2.9 / f0)
    with pytest.raises(ValueError, match="need at least 3"):
        wave.amplitude(t, v, 1e-9, 1e-9 + 2.9 / f0)
    f, n = wave.frequency(t, v, 1e-9, 1e-9 + 4.0 / f0)     # 4 crossings in 4 periods: 3
    assert n == 3 and f == pytest.approx(f0, rel=1e-4)
    with pytest.raises(ValueError, match="empty window"):
        wave.frequency(t, v, 2e-9, 1e-9)


def test_nan_fails():
    t, v = sine(4.9e9, 0.6, 40, 20, seed=9)
    v[100] = np.nan
    for fn in (lambda: wave.frequency(t, v, 0, 4e-9), lambda: wave.amplitude(t, v, 0, 4e-9),
               lambda: wave.envelope(t, v)):
        with pytest.raises(ValueError, match="NaN"):
            fn()


# ---- envelope

@pytest.mark.parametrize("direction", [+1, -1])
def test_envelope_follows_changing_amplitude(direction):
    # amplitude ramps 0.2 -> 0.6 V (or 0.6 -> 0.2) over 40 periods; peaks sit a quarter period
    # after each rising crossing and read the ramp there
    f0 = 4.9e9
    t, _ = sine(f0, 1, 50, 40, seed=10)
    amp = 0.4 + direction * 0.2 * (2 * t / t[-1] - 1)
    v = amp * np.sin(2 * np.pi * f0 * t)
    tp, vp = wave.envelope(t, v)
    assert len(tp) == 39
    assert np.allclose(tp, (np.arange(1, 40) + 0.25) / f0, atol=0.01 / f0)
    ramp = 0.4 + direction * 0.2 * (2 * tp / t[-1] - 1)
    assert np.max(np.abs(vp - ramp)) < 2e-3
    assert np.all(np.diff(vp) * direction > 0)


def test_amplitude_is_mean_of_period_peaks():
    # peaks ramp 0.2 -> 0.6 V: the amplitude is their mean, about 0.4, not the largest
    f0 = 4.9e9
    t, _ = sine(f0, 1, 50, 40, seed=11)
    v = (0.2 + 0.4 * t / t[-1]) * np.sin(2 * np.pi * f0 * t)
    tp, vp = wave.envelope(t, v)
    assert wave.amplitude(t, v, 0, t[-1]) == pytest.approx(np.mean(vp), rel=1e-12)
    assert wave.amplitude(t, v, 0, t[-1]) == pytest.approx(0.4, rel=0.01)


# ---- settling time and least envelope (hop bench, design review R21)

def chirp(f0, f1, tau, t_step, t_end, amp_of_t=None, ppp=40, seed=3):
    """Sine whose frequency steps at t_step from f0 towards f1 with time constant tau."""
    rng = np.random.default_rng(seed)
    n = int(t_end * max(f0, f1) * ppp)
    t = np.concatenate([[0.0], np.cumsum(rng.uniform(0.7, 1.3, n) / (max(f0, f1) * ppp))])
    t = t[t <= t_end]
    x = np.clip(t - t_step, 0, None)
    f = np.where(t < t_step, f0, f1 + (f0 - f1) * np.exp(-x / tau))
    # phase: integral of f
    phase = 2 * np.pi * np.concatenate([[0.0], np.cumsum(0.5 * (f[1:] + f[:-1]) * np.diff(t))])
    amp = np.ones_like(t) if amp_of_t is None else amp_of_t(t)
    return t, amp * np.sin(phase)


def test_settling_time_of_an_exponential():
    # 3.8 -> 4.9 GHz with tau 20 ns: within 0.1% once exp(-x/tau) * 1.1/4.9 <= 1e-3, x = tau ln 224.5
    t, v = chirp(3.8e9, 4.9e9, 20e-9, 100e-9, 400e-9)
    s = wave.settling_time(t, v, 100e-9, 400e-9, 4.9e9)
    expect = 20e-9 * np.log(1.1 / 4.9 / 1e-3)
    # a run of 8 periods is dated at its end: up to 8 periods (1.6 ns) later than the instant
    assert expect <= s <= expect + 2.5e-9
    # slower settling reads longer, in proportion
    t2, v2 = chirp(3.8e9, 4.9e9, 40e-9, 100e-9, 600e-9)
    assert wave.settling_time(t2, v2, 100e-9, 600e-9, 4.9e9) == pytest.approx(2 * expect, abs=3e-9)


def test_settling_downward_step_and_already_settled():
    t, v = chirp(4.9e9, 3.8e9, 10e-9, 50e-9, 300e-9)
    s = wave.settling_time(t, v, 50e-9, 300e-9, 3.8e9)
    assert 10e-9 * np.log(1.1 / 3.8 / 1e-3) <= s <= 10e-9 * np.log(1.1 / 3.8 / 1e-3) + 3e-9
    # measured from after the step has settled: zero
    assert wave.settling_time(t, v, 200e-9, 300e-9, 3.8e9) == 0.0


def test_settling_fails_when_not_settled_or_too_short():
    t, v = chirp(3.8e9, 4.9e9, 100e-9, 100e-9, 300e-9)
    with pytest.raises(ValueError, match="not settled"):
        wave.settling_time(t, v, 100e-9, 300e-9, 4.9e9)
    with pytest.raises(ValueError, match="whole periods"):
        wave.settling_time(t, v, 100e-9, 101e-9, 4.9e9)


def test_least_envelope_finds_a_dip():
    # envelope 0.47 V falling to 0.01 V at 200 ns (Gaussian dip of 3 ns), then back
    def amp(t):
        return 0.47 - 0.46 * np.exp(-((t - 200e-9) / 3e-9) ** 2)

    t, v = chirp(4.9e9, 3.8e9, 2e-9, 198e-9, 400e-9, amp_of_t=amp)
    least = wave.least_envelope(t, v, 150e-9, 350e-9, 1 / 3.5e9)
    assert 0.01 <= least <= 0.03
    assert wave.least_envelope(t, v, 250e-9, 350e-9, 1 / 3.5e9) == pytest.approx(0.47, rel=0.01)


def test_least_envelope_of_a_dead_stretch_and_bad_window():
    t = np.linspace(0, 100e-9, 20001)
    v = np.where((t > 40e-9) & (t < 50e-9), 0.0, 0.4 * np.sin(2 * np.pi * 4e9 * t))
    assert wave.least_envelope(t, v, 10e-9, 90e-9, 1 / 3.5e9) == pytest.approx(0.0, abs=1e-12)
    with pytest.raises(ValueError):
        wave.least_envelope(t, v, 10e-9, 200e-9, 1 / 3.5e9)
