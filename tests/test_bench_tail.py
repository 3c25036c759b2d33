"""mirto.bench_tail: the loop's phase margin and the tail's start-up figures."""
import numpy as np
import pytest

from mirto.bench_tail import loop_figures, start_figures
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
