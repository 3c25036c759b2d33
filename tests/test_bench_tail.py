"""mirto.bench_tail: the loop's phase margin, the tail filter's corner, the tail's start-up,
hop and bypass figures, and the tail current's noise read from the noise run's records."""
import shutil
from pathlib import Path

import numpy as np
import pytest

from mirto.bench_tail import (bypass_time, corner_frequency, loop_figures, loop_lines, low_min_db, noise_at,
                              noise_lines, start_figures, step_figures)
from mirto import wave
from mirto.push_shares import held, metered
from mirto.vco import RunError


def one_pole_two(f, dc=100.0, p1=1e5, p2=None):
    """dB and phase (deg) of dc / ((1 + s/p1)(1 + s/p2))."""
    s = 1j * f
    t = dc / (1 + s / p1)
    if p2:
        t = t / (1 + s / p2)
    return 20 * np.log10(np.abs(t)), np.degrees(np.unwrap(np.angle(t)))


def test_loop_one_pole_known_answer():
    f = np.logspace(3, 10, 2000)
    mag, ph = one_pole_two(f)
    pm, ugf, dc = loop_figures(f, mag, ph)
    assert dc == pytest.approx(40, abs=0.01)
    assert ugf == pytest.approx(1e7, rel=0.01)          # dc * p1 for one pole
    assert pm == pytest.approx(90.6, abs=0.2)


def test_loop_two_poles_known_answer():
    f = np.logspace(3, 10, 4000)
    mag, ph = one_pole_two(f, p2=1e7)                     # second pole at the one-pole crossover
    pm, ugf, _ = loop_figures(f, mag, ph)
    # |T| = 1: (1 + x^2/p1^2)(1 + x^2/p2^2) = dc^2, a quadratic in x^2
    a, b, c = 1 / (1e5 * 1e7) ** 2, 1 / 1e5 ** 2 + 1 / 1e7 ** 2, 1 - 100 ** 2
    w = np.sqrt((-b + np.sqrt(b * b - 4 * a * c)) / (2 * a))
    assert ugf == pytest.approx(w, rel=0.01)
    assert pm == pytest.approx(180 - np.degrees(np.arctan(ugf / 1e5) + np.arctan(ugf / 1e7)), abs=0.3)


def test_loop_phase_wrapped_by_360_is_the_same():
    f = np.logspace(3, 10, 2000)
    mag, ph = one_pole_two(f, p2=3e7)
    assert loop_figures(f, mag, ph - 360)[0] == pytest.approx(loop_figures(f, mag, ph)[0], abs=1e-9)


def test_loop_without_crossover_fails():
    f = np.logspace(3, 10, 100)
    with pytest.raises(RunError):
        loop_figures(f, np.full(100, 10.0), np.zeros(100))   # never falls through 0 dB
    with pytest.raises(RunError):
        loop_figures(f, np.full(100, -3.0), np.zeros(100))   # below 0 dB from the start
    with pytest.raises(RunError):
        loop_figures([], [], [])


def rise(t, t_on=20e-9, final=8e-3, tau=15e-9, ring=0.0):
    x = np.clip(t - t_on, 0, None)
    return final * (1 - np.exp(-x / tau) * np.cos(ring * x))


def test_start_known_answer():
    t = np.linspace(0, 420e-9, 8401)
    settle, over, final = start_figures(t, rise(t), 20e-9)
    assert final == pytest.approx(8e-3, rel=1e-6)
    assert settle == pytest.approx(15e-9 * np.log(100), abs=0.2e-9)   # e^(-x/tau) = 1%
    assert over == pytest.approx(0, abs=1e-6)


def test_start_overshoot():
    t = np.linspace(0, 420e-9, 8401)
    _, over, _ = start_figures(t, rise(t, ring=2 * np.pi / 40e-9), 20e-9)
    assert 10 < over < 100


def test_start_dead_or_unsettled_fails():
    t = np.linspace(0, 420e-9, 8401)
    with pytest.raises(RunError):
        start_figures(t, np.full_like(t, 1e-6), 20e-9)                  # never started
    with pytest.raises(RunError):
        start_figures(t, rise(t, tau=200e-9), 20e-9)                    # still rising at the end
    with pytest.raises(RunError):
        start_figures(t[:10], rise(t[:10]), 20e-9)                      # too short


CELLS = """.subckt mirto_core vdd vss p n ct t1 t2 vtg tail_hi vtune sw3 sw2 sw1 sw0 swb3 swb2 swb1 swb0 bsg
XMT1 ct vtg vdd vdd sg13_lv_pmos w=280u l=0.5u ng=28 m=1
XMT2 d2 vtg vdd vdd sg13_lv_pmos w=500u l=0.5u ng=50 m=1
XMBS t1 bsg t2 vss sg13_lv_nmos w=700u l=0.13u ng=70 m=1
XMPB sgate bsg vdd vdd sg13_hv_pmos w=2u l=0.45u ng=1 m=1
XMNB xn bsg vss vss sg13_hv_nmos w=4u l=0.45u ng=1 m=1
.ends
"""


def test_push_shares_tail_held_replaces_both_legs():
    text = held(metered(CELLS), "tail", 1, 0, {"i_mt1": 2.9e-3, "i_mt2": 5.2e-3})
    assert "XMT1" not in text and "XMT2" not in text
    assert "IMT1 vdd ct_m1 dc 2.900000e-03" in text and "IMT2 vdd d2_m2 dc 5.200000e-03" in text
    assert "VMT1 ct_m1 ct 0" in text


def test_push_shares_missing_instance_fails():
    with pytest.raises(RunError):
        metered(CELLS.replace("XMT2", "XMQ2"))
    with pytest.raises(RunError):
        held(CELLS.replace("XMBS", "XMBQ"), "bsg_ct", 1, 0, {"bsg_ct": 1.2})


# --- the loop with a notch, and the worse of the two loops ----------------------------------

def notch_loop(f, dc=8.0, tau=10e-6, tau2=0.3e-6, p1=4e6, p2=None):
    """dB and phase (deg) of dc * H(s) / ((1 + s/p1)(1 + s/p2)), H = (s tau2 + 1/(1 + s tau)) /
    (1 + s tau2): the replicas reading vreg through CR and vtg (RF, CF) through RR."""
    s = 2j * np.pi * f
    h = (s * tau2 + 1 / (1 + s * tau)) / (1 + s * tau2)
    t = dc * h / (1 + s / (2 * np.pi * p1))
    if p2:
        t = t / (1 + s / (2 * np.pi * p2))
    return 20 * np.log10(np.abs(t)), np.degrees(np.unwrap(np.angle(t)))


def test_loop_notch_below_unity_is_not_the_crossover():
    f = np.logspace(3, 10, 4000)
    mag, ph = notch_loop(f, p2=1e8)
    assert mag.min() < 0 < mag[np.argmin(np.abs(f - 1e6))]      # the notch dips below 1, then recovers
    pm, ugf, dc = loop_figures(f, mag, ph)
    # the crossover of dc / ((1 + s/p1)(1 + s/p2)) alone (H = 1 there)
    _, ugf0, _ = loop_figures(f, *one_pole_two(f, dc=8.0, p1=4e6, p2=1e8))
    assert ugf == pytest.approx(ugf0, rel=0.02)
    assert ugf == pytest.approx(np.sqrt(8.0 ** 2 - 1) * 4e6, rel=0.2)
    s = 2j * np.pi * ugf
    t_ugf = 8.0 * (s * 0.3e-6 + 1 / (1 + s * 10e-6)) / (1 + s * 0.3e-6) / (1 + s / (2 * np.pi * 4e6)) / (1 + s / (2 * np.pi * 1e8))
    assert abs(t_ugf) == pytest.approx(1, abs=0.01)
    assert pm == pytest.approx(180 + np.degrees(np.angle(t_ugf)), abs=0.3)
    assert dc == pytest.approx(20 * np.log10(8.0), abs=0.05)
    # the notch's bottom lies near 1 / (2 pi sqrt(tau tau2)) = 92 kHz, about 12.7 dB below unity
    fn = 1 / (2 * np.pi * np.sqrt(10e-6 * 0.3e-6))
    sn = 2j * np.pi * fn
    t_fn = 8.0 * (sn * 0.3e-6 + 1 / (1 + sn * 10e-6)) / (1 + sn * 0.3e-6) / (1 + sn / (2 * np.pi * 4e6))
    assert low_min_db(f, mag, ugf) == pytest.approx(20 * np.log10(abs(t_fn)), abs=0.5)
    assert low_min_db(f, mag, ugf) < -10


def loop_record(p2):
    f = np.logspace(3, 10, 3000)
    mag, ph = one_pole_two(f, dc=30.0, p1=1e6, p2=p2)
    fmag = -10 * np.log10(1 + (f / 20e3) ** 2)               # the filter: one pole at 20 kHz
    return {"frequency": f, "mag": mag, "ph": ph, "fmag": fmag}


def figures(lines):
    return {k: float(v) for k, v in (ln.split(" = ") for ln in lines)}


@pytest.mark.parametrize("open_p2, closed_p2", [(30e6, 300e6), (300e6, 30e6)])
def test_loop_lines_take_the_worse_of_open_and_closed(open_p2, closed_p2):
    got = figures(loop_lines(loop_record(open_p2), loop_record(closed_p2)))
    worse = min(got["loop_open_pm_deg"], got["loop_bypass_pm_deg"])
    assert got["loop_open_pm_deg"] != pytest.approx(got["loop_bypass_pm_deg"], abs=5)
    assert got["loop_pm_deg"] == pytest.approx(worse, abs=0.01)
    # the loop with its second pole at 30 MHz is the worse one, whichever it is
    slow = "loop_open_pm_deg" if open_p2 < closed_p2 else "loop_bypass_pm_deg"
    assert got["loop_pm_deg"] == pytest.approx(got[slow], abs=0.01)
    assert got["filter_corner_khz"] == pytest.approx(20, rel=0.01)
    # one pole at 1 MHz: the least gain a decade below the ~30 MHz crossover is at ~3 MHz
    ugf = got["loop_ugf_mhz"] * 1e6
    assert got["loop_low_min_db"] == pytest.approx(20 * np.log10(30 / np.sqrt(1 + (ugf / 10 / 1e6) ** 2)), abs=0.2)


def test_corner_known_answer_and_offset():
    f = np.logspace(2, 7, 1000)
    g = -10 * np.log10(1 + (f / 13e3) ** 2)
    assert corner_frequency(f, g) == pytest.approx(13e3, rel=0.01)
    assert corner_frequency(f, g - 0.5) == pytest.approx(13e3, rel=0.01)   # a flat loss below it
    assert corner_frequency(f, g, drop_db=20 * np.log10(2)) == pytest.approx(13e3 * np.sqrt(3), rel=0.01)


def test_corner_that_never_falls_fails():
    f = np.logspace(2, 7, 100)
    with pytest.raises(RunError):
        corner_frequency(f, np.zeros(100))
    with pytest.raises(RunError):
        corner_frequency(f[:1], np.zeros(1))


# --- steps and the bypass ----------------------------------------------------------------------

def stepped(t, t0=20e-9, t1=520e-9, a=2.3e-3, b=7.4e-3, tau=10e-9, kick=0.0):
    """a until t0, then b - (b - a) e^(-x/tau) plus a kick k (b - a) (x/c) e^(1 - x/c) (c = 2 ns,
    its peak k (b - a) at x = c) in the step's direction, until t1, then back towards a the same way."""
    def bump(x):
        return kick * (b - a) * (x / 2e-9) * np.exp(1 - x / 2e-9)
    i = np.full_like(t, a)
    up = (t >= t0) & (t < t1)
    x = t[up] - t0
    i[up] = b - (b - a) * np.exp(-x / tau) + bump(x)
    dn = t >= t1
    x = t[dn] - t1
    i[dn] = a + (b - a) * np.exp(-x / tau) - bump(x)
    return i


def test_step_known_answer_both_directions():
    t = np.linspace(0, 1020e-9, 20401)
    i = stepped(t)
    s_up, o_up, f_up = step_figures(t, i, 20e-9, 520e-9)
    s_dn, o_dn, f_dn = step_figures(t, i, 520e-9, 1020e-9)
    assert f_up == pytest.approx(7.4e-3, rel=1e-4) and f_dn == pytest.approx(2.3e-3, rel=1e-4)
    # within 1% of the final value: (b - a) e^(-x/tau) = 0.01 b, and 0.01 a going down
    assert s_up == pytest.approx(10e-9 * np.log((7.4 - 2.3) / 0.074), abs=0.2e-9)
    assert s_dn == pytest.approx(10e-9 * np.log((7.4 - 2.3) / 0.023), abs=0.2e-9)
    assert o_up == pytest.approx(0, abs=1e-6) and o_dn == pytest.approx(0, abs=1e-6)


def test_step_overshoot_in_its_own_direction():
    t = np.linspace(0, 1020e-9, 20401)
    i = stepped(t, kick=1.2)
    _, o_up, _ = step_figures(t, i, 20e-9, 520e-9)
    _, o_dn, _ = step_figures(t, i, 520e-9, 1020e-9)
    # at x = 2 ns the excess is (1.2 - e^-0.2) 5.1 mA = 1.94 mA, near the peak: 26% of the
    # 7.4 mA going up, 84% of the 2.3 mA going down (beyond it, below)
    assert 22 < o_up < 32
    assert 75 < o_dn < 95


def test_step_without_step_or_unsettled_fails():
    t = np.linspace(0, 1020e-9, 20401)
    with pytest.raises(RunError):
        step_figures(t, np.full_like(t, 7.4e-3), 20e-9, 520e-9)                  # nothing stepped
    with pytest.raises(RunError):
        step_figures(t, stepped(t, tau=300e-9), 20e-9, 520e-9)                   # still moving
    with pytest.raises(RunError):
        step_figures(t[t < 400e-9], stepped(t)[t < 400e-9], 20e-9, 520e-9)       # window not covered


def gate(t, t_close, t_open, vdd=1.2):
    return np.where((t >= t_close) & (t < t_open), vdd, 0.0)


def test_bypass_known_answer():
    t = np.linspace(0, 600e-9, 12001)
    assert bypass_time(t, gate(t, 20.5e-9, 290e-9), 20e-9, 0.6) == pytest.approx(270e-9, abs=0.1e-9)
    # closed while off (from the start), opening 215 ns after the edge
    assert bypass_time(t, gate(t, 0, 235e-9), 20e-9, 0.6, already=True) == pytest.approx(215e-9, abs=0.1e-9)


def test_bypass_that_never_closes_or_never_opens_fails():
    t = np.linspace(0, 600e-9, 12001)
    with pytest.raises(RunError):
        bypass_time(t, np.zeros_like(t), 20e-9, 0.6)                         # never closes
    with pytest.raises(RunError):
        bypass_time(t, gate(t, 60e-9, 300e-9), 20e-9, 0.6)                   # closes 40 ns late
    with pytest.raises(RunError):
        bypass_time(t, gate(t, 20.5e-9, 1.0), 20e-9, 0.6)                    # never opens
    with pytest.raises(RunError):
        bypass_time(t, gate(t, 20.5e-9, 290e-9) + gate(t, 400e-9, 1.0), 20e-9, 0.6)   # closes again
    with pytest.raises(RunError):
        bypass_time(t, gate(t, 25e-9, 235e-9), 20e-9, 0.6, already=True)     # was not closed while off


# --- noise records -----------------------------------------------------------------------------

CASES = Path(__file__).parent / "cases"


def test_noise_known_answer(tmp_path):
    shutil.copy(CASES / "tail_noise_low.txt", tmp_path / "noise_0.txt")
    shutil.copy(CASES / "tail_noise_high.txt", tmp_path / "noise_1.txt")
    lines, points = noise_lines(tmp_path)
    got = figures(lines)
    assert got == {"noise_low_na": pytest.approx(0.02302, abs=1e-6), "noise_high_na": pytest.approx(0.0647, abs=1e-6)}
    assert points == 4
    data = wave.read_wrdata(CASES / "tail_noise_low.txt")
    assert noise_at(data, 6.432e6) == pytest.approx(2.300e-11, rel=1e-6)       # interpolated halfway


def test_noise_bands_swapped_fail(tmp_path):
    # each record is read at its own band's offset: a high-band record where the low band's
    # belongs does not span 6.4 MHz
    shutil.copy(CASES / "tail_noise_high.txt", tmp_path / "noise_0.txt")
    shutil.copy(CASES / "tail_noise_low.txt", tmp_path / "noise_1.txt")
    with pytest.raises(RunError):
        noise_lines(tmp_path)


@pytest.mark.parametrize("case", ["tail_noise_garbled.txt", "tail_noise_truncated.txt", None])
def test_noise_missing_or_garbled_fails(tmp_path, case):
    shutil.copy(CASES / "tail_noise_low.txt", tmp_path / "noise_0.txt")
    if case:
        shutil.copy(CASES / case, tmp_path / "noise_1.txt")
    with pytest.raises(ValueError):
        noise_lines(tmp_path)


def test_noise_record_that_does_not_serve_fails():
    f = np.array([6.4e6, 6.464e6])
    with pytest.raises(RunError):
        noise_at({"frequency": f, "onoise_spectrum": np.array([0.0, 1e-11])}, 6.4e6)    # not positive
    with pytest.raises(RunError):
        noise_at({"frequency": f, "inoise_spectrum": np.array([1e-11, 1e-11])}, 6.4e6)  # wrong column
    with pytest.raises(RunError):
        noise_at({"frequency": f, "onoise_spectrum": np.array([1e-11, 1e-11])}, 2.5e6)  # not spanned
