"""Known answers of the model's equations (mirto.model), worst picks in both orders, and
block results that must fail."""
import math

import numpy as np
import pytest

from mirto import model


def lc_coil(freqs, l_h, r_series):
    """Z of a series R-L coil."""
    return r_series + 1j * 2 * np.pi * freqs * l_h


def test_solve_frequency_ideal_lc():
    f = np.linspace(3e9, 6e9, 601)
    fs, y = model.coil_admittance(f, lc_coil(f, 1.8e-9, 0.0))
    f0 = model.solve_frequency(fs, y, 1.0e-12)
    assert f0 == pytest.approx(model.lc_frequency(1.8e-9, 1.0e-12), rel=1e-4)
    assert f0 == pytest.approx(3.7513e9, rel=1e-4)
    # the coil's parallel inductance at f0 is its own L
    assert model.l_eff(f0, model.at(fs, y, f0)) == pytest.approx(1.8e-9, rel=1e-4)
    # C_eff of an ideal LC tank is C
    assert model.c_eff(fs, y, 1.0e-12, f0) == pytest.approx(1.0e-12, rel=2e-3)


def test_solve_frequency_lossy_coil_uses_parallel_inductance():
    # Q = 5 series coil: L_p = L (1 + 1/Q^2) at f, so f sits ~2 % below 1/(2 pi sqrt(L C))
    f = np.linspace(3e9, 6e9, 3001)
    l_h, c = 1.1e-9, 1.0e-12
    w = 2 * np.pi * 4.8e9
    r = w * l_h / 5
    fs, y = model.coil_admittance(f, lc_coil(f, l_h, r))
    f0 = model.solve_frequency(fs, y, c)
    w0 = 2 * np.pi * f0
    assert w0 ** 2 == pytest.approx(1 / (l_h * c) - (r / l_h) ** 2, rel=1e-4)


def test_solve_frequency_fails_off_the_sweep_and_on_bad_c():
    f = np.linspace(3e9, 4e9, 101)
    fs, y = model.coil_admittance(f, lc_coil(f, 1.1e-9, 0.0))
    with pytest.raises(model.ModelError):
        model.solve_frequency(fs, y, 0.5e-12)     # 6.8 GHz, off the sweep
    with pytest.raises(model.ModelError):
        model.solve_frequency(fs, y, -1e-12)
    with pytest.raises(model.ModelError):
        model.solve_frequency(fs, y, float("nan"))


def test_coil_admittance_rejects_garbled_blocks():
    f = np.linspace(3e9, 6e9, 10)
    z = lc_coil(f, 1e-9, 1.0)
    with pytest.raises(model.ModelError):
        model.coil_admittance(f[:2], z[:2])                    # truncated
    with pytest.raises(model.ModelError):
        model.coil_admittance(f[::-1], z)                      # not increasing
    bad = z.copy()
    bad[3] = np.nan
    with pytest.raises(model.ModelError):
        model.coil_admittance(f, bad)
    with pytest.raises(model.ModelError):
        model.coil_admittance(f, z[:-1])


def test_fundamental_and_tank_admittance_known_answer():
    f, amp = 4.0e9, 0.8
    g, c = -2.5e-3, 0.9e-12
    t = np.linspace(0, 6 / f, 6 * 200 + 1)
    v = amp * np.sin(2 * np.pi * f * t)
    i = g * v + c * amp * 2 * np.pi * f * np.cos(2 * np.pi * f * t) + 1e-3 * np.sin(3 * 2 * np.pi * f * t) + 2e-3
    g_t, c_t = model.tank_admittance(t, v, i, f, amp, 2 / f, 6 / f)
    assert g_t == pytest.approx(g, rel=1e-3)
    assert c_t == pytest.approx(c, rel=1e-3)
    # a swapped sign of the drive is caught
    with pytest.raises(model.ModelError):
        model.tank_admittance(t, -v, i, f, amp, 2 / f, 6 / f)
    # a window longer than the run, and too few points a period
    with pytest.raises(model.ModelError):
        model.fundamental(t, v, f, 2 / f, 8 / f)
    with pytest.raises(model.ModelError):
        model.fundamental(t[::10], v[::10], f, 2 / f, 6 / f)


def test_amplitude_balance_and_its_failures():
    # G_T(A) = -4 mS + 5 mS/V * A; coil loss 1 mS: balance at 0.6 V, in both orders of the points
    pts = [(0.5, -4e-3 + 5e-3 * 0.5), (0.7, -4e-3 + 5e-3 * 0.7)]
    assert model.amplitude(pts, 1e-3) == pytest.approx(0.6)
    assert model.amplitude(pts[::-1], 1e-3) == pytest.approx(0.6)
    with pytest.raises(model.ModelError):
        model.amplitude([(0.5, 1e-3), (0.7, 0.5e-3)], 1e-3)   # conductance falling: no stable amplitude
    with pytest.raises(model.ModelError):
        model.amplitude([(0.5, -1e-3)], 1e-3)
    with pytest.raises(model.ModelError):
        model.amplitude([(0.5, -40e-3), (0.7, -39e-3)], 1e-3)   # the balance far outside


def test_leeson_reference_vco_fom():
    # the reference VCO of the specification (Meike et al.): 3.821 GHz, -137 dBc/Hz at 6.4 MHz,
    # 10.75 mW: FOM -182.2 dBc/Hz
    assert model.fom(-137, 3.821e9, 6.4e6, 10.75e-3) == pytest.approx(-182.2, abs=0.05)
    # its high band: -119 dBc/Hz at 2.5 MHz, 4.967 GHz: FOM about -174.5 with the same power
    assert model.fom(-119, 4.967e9, 2.5e6, 10.75e-3) == pytest.approx(-174.6, abs=0.2)


def test_leeson_tank_term_equals_the_classic_form():
    f0, rp, c, amp, fm, nf = 4.88e9, 150.0, 1.0e-12, 0.8, 2.5e6, 3.0
    q = 2 * np.pi * f0 * c * rp
    s_i = 4 * model.K_BOLTZMANN * 300.0 * nf / rp
    classic = model.leeson(f0, q, amp ** 2 / (2 * rp), nf, fm)
    assert model.leeson_tank(s_i, c, amp, fm) == pytest.approx(classic, abs=1e-9)
    # a factor 2 in the amplitude is 6 dB
    assert model.leeson_tank(s_i, c, 2 * amp, fm) == pytest.approx(classic - 6.0206, abs=1e-3)
    with pytest.raises(model.ModelError):
        model.leeson_tank(0.0, c, amp, fm)


def test_fm_term_matches_a_sinusoidal_modulation():
    # a tone of peak a on a node of slope K: deviation K a, index beta = K a / fm, sidebands
    # (beta/2)^2; the same tone as a noise density S = a^2/2 in 1 Hz gives the same level
    k, a, fm = 5e8, 1e-6, 2.5e6
    beta = k * a / fm
    assert model.fm_term(k, a ** 2 / 2, fm) == pytest.approx(20 * math.log10(beta / 2), abs=1e-9)
    assert model.spur(k, a, fm) == pytest.approx(20 * math.log10(beta / 2), abs=1e-9)
    # the review's figure: 0.22 uV/rtHz at 2.5 MHz with 5e8 Hz/V is about -90 dBc/Hz
    assert model.fm_term(5e8, (0.22e-6) ** 2, 2.5e6) == pytest.approx(-90.1, abs=0.2)
    # the sign of K does not matter, a zero K or a missing S fails
    assert model.fm_term(-k, 1e-12, fm) == model.fm_term(k, 1e-12, fm)
    with pytest.raises(model.ModelError):
        model.fm_term(0.0, 1e-12, fm)
    with pytest.raises(model.ModelError):
        model.fm_term(k, float("nan"), fm)
    with pytest.raises(model.ModelError):
        model.fm_term(k, -1e-12, fm)


def test_total_adds_powers():
    assert model.total([-120, -120]) == pytest.approx(-116.99, abs=0.01)
    assert model.total([-100, -130]) == pytest.approx(-99.996, abs=0.001)
    with pytest.raises(model.ModelError):
        model.total([])


def test_worst_in_both_orders():
    a = {"c0_v0.15": -118.0, "c15_v1.05": -121.5}
    b = dict(reversed(list(a.items())))
    assert model.worst(a) == ("c0_v0.15", -118.0)
    assert model.worst(b) == ("c0_v0.15", -118.0)
    assert model.worst(a, larger=False) == ("c15_v1.05", -121.5)
    assert model.worst(b, larger=False) == ("c15_v1.05", -121.5)
    with pytest.raises(model.ModelError):
        model.worst({})
    with pytest.raises(model.ModelError):
        model.worst({"x": float("nan")})


def test_slope_and_pushing():
    assert model.slope(1.2, 4.9e9, 1.205, 4.9025e9) == pytest.approx(5e8)
    assert model.slope(1.205, 4.9025e9, 1.2, 4.9e9) == pytest.approx(5e8)
    with pytest.raises(model.ModelError):
        model.slope(1.2, 4.9e9, 1.2, 4.91e9)
    assert model.pushing({"tail": 16e6, "bank": 22e6, "buf": -3e6}) == pytest.approx(35e6)
    with pytest.raises(model.ModelError):
        model.pushing({})


# --- the model bench's own measurements (mirto.bench_model) ---------------------------------

from mirto import bench_model, vco  # noqa: E402


def test_tone_finds_the_pump_ripple():
    t = np.linspace(0, 60e-9, 6001)
    x = 1.2 + 2e-3 * np.sin(2 * np.pi * 140e6 * t + 0.3) + 1e-5 * t / 60e-9 + 0.05 * np.sin(2 * np.pi * 9.8e9 * t)
    f, peak = bench_model.tone(t, x, 30e6, 1e9)
    assert f == pytest.approx(140e6, rel=0.01)
    assert peak == pytest.approx(2e-3, rel=0.03)
    # a record too short for three periods of any tone in the band fails
    with pytest.raises(model.ModelError):
        bench_model.tone(t[t < 15e-9], x[t < 15e-9], 30e6, 1e9)


def test_printed_reads_one_value_and_fails_otherwise():
    log = "Doing analysis\ni(vsense) = 7.4990971541e-03\nngspice done\n"
    assert bench_model.printed(log, "i(vsense)") == pytest.approx(7.4990971541e-3)
    with pytest.raises(vco.RunError):
        bench_model.printed("no value here\n", "i(vsense)")
    with pytest.raises(vco.RunError):
        bench_model.printed(log + log, "i(vsense)")
    with pytest.raises(vco.RunError):
        bench_model.printed("i(vsense) = 7.49e-0x3\n", "i(vsense)")


def test_regulator_copy_is_closed_and_driven(tmp_path, monkeypatch):
    body = bench_model.regulator_copy()
    assert "vbrk ax axb dc 0" in body
    assert "lbrk" not in body and "vinj" not in body
    assert "vap avoc 0 dc {voc} ac 1" in body
    # a copy that lost its loop break fails
    text = (bench_model.ROOT / "tb" / "bsw_loop.sp").read_text().replace("lbrk ax axb 1k\n", "")
    (tmp_path / "tb").mkdir()
    (tmp_path / "tb" / "bsw_loop.sp").write_text(text)
    monkeypatch.setattr(bench_model, "ROOT", tmp_path)
    with pytest.raises(vco.RunError):
        bench_model.regulator_copy()


def test_read_fails_on_a_missing_column_or_a_truncated_file(tmp_path):
    (tmp_path / "a.txt").write_text(" frequency zr zi\n 3e9 1 2\n 3.01e9 1 2\n")
    d = bench_model.read(tmp_path, "a.txt", ["zr", "zi"])
    assert d["zr"][0] == 1
    with pytest.raises(vco.RunError):
        bench_model.read(tmp_path, "a.txt", ["inoise_spectrum"])
    (tmp_path / "b.txt").write_text(" frequency zr zi\n 3e9 1\n")
    with pytest.raises(vco.RunError):
        bench_model.read(tmp_path, "b.txt", ["zr"])
    with pytest.raises(vco.RunError):
        bench_model.read(tmp_path, "c.txt", ["zr"])
