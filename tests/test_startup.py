"""mirto.startup: the 90% start-up time (design review R9)."""
import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from mirto.startup import StartupError, t90

ROOT = Path(__file__).resolve().parent.parent
BAND = (4.7e9, 5.1e9)
T_EN = 20e-9


def trace(amp_of_t, f=4.9e9, t_end=T_EN + 500e-9, ppp=20, seed=0):
    """Differential sine with envelope amp_of_t(t), about ppp points a period, uneven steps."""
    rng = np.random.default_rng(seed)
    n = int(t_end * f * ppp)
    t = np.concatenate([[0.0], np.cumsum(rng.uniform(0.7, 1.3, n) / (f * ppp))])
    t = t[t <= t_end]
    return t, amp_of_t(t) * np.sin(2 * np.pi * f * t + 1.0)


def logistic(t, final=0.62, tm=T_EN + 200e-9, tau=10e-9):
    """Exponential growth from ~1 nV at enable, settling at `final`: 90% at tm + tau ln 9."""
    return final / (1 + np.exp(-(t - tm) / tau))


def test_growing_sine():
    t, v = trace(logistic)
    r = t90(t, v, T_EN, BAND)
    assert r.t90 == pytest.approx(200e-9 + 10e-9 * math.log(9), abs=0.5e-9)   # 221.97 ns
    assert r.final == pytest.approx(0.62, rel=1e-3)
    assert r.f_hz == pytest.approx(4.9e9, rel=1e-5)


def test_t90_counts_from_enable():
    t, v = trace(logistic)
    late = t90(t, v, T_EN - 15e-9, BAND)
    assert late.t90 == pytest.approx(t90(t, v, T_EN, BAND).t90 + 15e-9, abs=1e-12)


def test_dip_below_90_counts_last():
    # the envelope passes 90% at ~222 ns, dips to 80% at 300 ns, recovers: t90 is after the dip
    def amp(t):
        return logistic(t) * (1 - 0.2 * np.exp(-((t - T_EN - 300e-9) / 15e-9) ** 2))

    t, v = trace(amp)
    r = t90(t, v, T_EN, BAND)
    # analytic: 1 - 0.2 exp(-x^2) = 0.9 (logistic ~ 1 there) at x = sqrt(ln 2)
    assert r.t90 == pytest.approx(300e-9 + 15e-9 * math.sqrt(math.log(2)), abs=0.5e-9)


def test_settle_tolerance_edges():
    # the envelope still rising over the last 100 ns: 1% and 1.5% pass; 2.5% and 5% fail (R9)
    def ramp(rise):
        return lambda t: 0.6 * (1 + rise * np.clip((t - T_EN - 400e-9) / 100e-9, 0, 1)) \
            * np.clip((t - T_EN) / 50e-9, 0, 1)

    t, v = trace(ramp(0.01))
    assert t90(t, v, T_EN, BAND).final == pytest.approx(0.603, rel=2e-3)
    t, v = trace(ramp(0.015))
    assert t90(t, v, T_EN, BAND).final == pytest.approx(0.6045, rel=2e-3)
    for rise in (0.025, 0.05):
        t, v = trace(ramp(rise))
        with pytest.raises(StartupError, match="not settled"):
            t90(t, v, T_EN, BAND)
    t, v = trace(ramp(-0.05))                   # falling by 5%, the other order
    with pytest.raises(StartupError, match="not settled"):
        t90(t, v, T_EN, BAND)


def test_dead_trace_fails():
    # R9: only small noise (5 mV): the noise must not read as a final amplitude
    rng = np.random.default_rng(3)
    t = np.linspace(0, T_EN + 500e-9, 200_000)
    v = 5e-3 * rng.standard_normal(t.size)
    with pytest.raises(StartupError, match="below 300 mV"):
        t90(t, v, T_EN, BAND)
    with pytest.raises(StartupError, match="no oscillation"):
        t90(t, np.zeros_like(t), T_EN, BAND)


def test_weak_oscillation_fails():
    t, v = trace(lambda t: logistic(t, final=0.25))
    with pytest.raises(StartupError, match="250.* below 300 mV"):
        t90(t, v, T_EN, BAND)


@pytest.mark.parametrize("f", [3.8e9, 5.3e9])
def test_out_of_band_fails(f):
    # R9: a settled 0.6 V oscillation at 3.8 GHz (stalled boost, low band) when the band is
    # 4.7-5.1 GHz fails; so does one above the band
    t, v = trace(logistic, f=f)
    with pytest.raises(StartupError, match="outside the band"):
        t90(t, v, T_EN, BAND)
    assert t90(t, v, T_EN, (0.95 * f, 1.05 * f)).t90 > 0


def test_trace_too_short_fails():
    t, v = trace(logistic, t_end=T_EN + 150e-9)      # cut off mid-growth
    with pytest.raises(StartupError):
        t90(t, v, T_EN, BAND)
    t, v = trace(logistic, t_end=T_EN + 80e-9)
    with pytest.raises(StartupError, match="shorter than"):
        t90(t, v, T_EN, BAND)


def test_nan_fails():
    t, v = trace(logistic)
    v[5000] = np.nan
    with pytest.raises(ValueError, match="NaN"):
        t90(t, v, T_EN, BAND)


# ---- CLI

def write_wrdata(path, t, v):
    """wrdata layout (wr_singlescale, wr_vecnames): a names line, then time v(outp) v(outn)."""
    np.savetxt(path, np.column_stack([t, v / 2, -v / 2]), fmt="%.10e",
               header="time v(outp) v(outn)", comments="")


def run_cli(*args):
    return subprocess.run([sys.executable, "-m", "mirto.startup", *map(str, args)],
                          cwd=ROOT, capture_output=True, text=True)


def test_cli(tmp_path):
    t, v = trace(logistic)
    p = tmp_path / "start.txt"
    write_wrdata(p, t, v)
    r = run_cli(p, "--enable", T_EN, "--band", *BAND, "--plus", "v(outp)", "--minus", "v(outn)")
    assert r.returncode == 0, r.stderr
    out = {k: float(x) for k, x in (line.split(" = ") for line in r.stdout.splitlines())}
    assert list(out) == ["t90_ns", "final_mv", "f_ghz"]
    assert out["t90_ns"] == pytest.approx(221.97, abs=0.5)
    assert out["final_mv"] == pytest.approx(620, rel=1e-3)
    assert out["f_ghz"] == pytest.approx(4.9, rel=1e-5)
    # outp and outn swapped: a sign slip inverts v but must not change the figures much
    r2 = run_cli(p, "--enable", T_EN, "--band", *BAND, "--plus", "v(outn)", "--minus", "v(outp)")
    assert r2.returncode == 0 and "final_mv = 6" in r2.stdout


def test_cli_fails(tmp_path):
    t, v = trace(logistic)
    p = tmp_path / "start.txt"
    write_wrdata(p, t, v)
    lines = p.read_text().splitlines()
    trunc = tmp_path / "trunc.txt"                       # cut mid-row
    trunc.write_text("\n".join(lines[:30000]) + "\n" + lines[30000][:25] + "\n")
    r = run_cli(trunc, "--enable", T_EN, "--band", *BAND)
    assert r.returncode == 1 and "fields" in r.stderr and r.stdout == ""
    short = tmp_path / "short.txt"                       # cut at a row: ends mid-growth
    short.write_text("\n".join(lines[:30000]) + "\n")
    r = run_cli(short, "--enable", T_EN, "--band", *BAND)
    assert r.returncode == 1 and "mirto.startup:" in r.stderr
    r = run_cli(p, "--enable", T_EN, "--band", 3.7e9, 3.9e9)
    assert r.returncode == 1 and "outside the band" in r.stderr
    r = run_cli(p, "--enable", T_EN, "--band", *BAND, "--plus", "v(out)")
    assert r.returncode == 1 and "no column 'v(out)'" in r.stderr
    r = run_cli(tmp_path / "absent.txt", "--enable", T_EN, "--band", *BAND)
    assert r.returncode == 1 and "no such file" in r.stderr


# ---- against the steady amplitude of a settled short run (R17, R19)

def test_reference_sets_the_90_percent_level():
    t, v = trace(logistic)
    r = t90(t, v, T_EN, BAND, reference=0.62)
    assert r.final == 0.62
    assert r.t90 == pytest.approx(200e-9 + 10e-9 * math.log(9), abs=0.5e-9)
    # a reference 1.5% higher moves the 90% level up and t90 later, still within tolerance
    later = t90(t, v, T_EN, BAND, reference=0.62 * 1.015)
    assert later.final == pytest.approx(0.6293) and later.t90 > r.t90


@pytest.mark.parametrize("ratio", [1.03, 0.97])
def test_envelope_off_the_reference_fails(ratio):
    # settled at 0.62 V, but the settled short run says 3% more (or less): not the final amplitude
    t, v = trace(logistic)
    with pytest.raises(StartupError, match="off the settled short run"):
        t90(t, v, T_EN, BAND, reference=0.62 * ratio)


def test_still_rising_envelope_fails_against_reference():
    # the first build's failure (R19): 1.5% rise over the last 100 ns passes the spread test,
    # but the envelope is still 4% below the steady amplitude
    def amp(t):
        return 0.6 * (1 + 0.015 * np.clip((t - T_EN - 400e-9) / 100e-9, 0, 1)) * np.clip((t - T_EN) / 50e-9, 0, 1)

    t, v = trace(amp)
    assert t90(t, v, T_EN, BAND).final == pytest.approx(0.6045, rel=3e-3)
    with pytest.raises(StartupError, match="off the settled short run"):
        t90(t, v, T_EN, BAND, reference=0.6 * 1.055)


def held_data(amp_of_t, t_end):
    from mirto import bench_startup
    t, v = trace(amp_of_t, t_end=t_end)
    return {"time": t, bench_startup.TANK_P: 0.55 + v / 2, bench_startup.TANK_N: 0.55 - v / 2}


def test_early_end_once_the_envelope_has_held_300_ns():
    from mirto import bench_startup
    check = bench_startup.held(T_EN, 0.62)
    # logistic: within 2 % of 0.62 from ~T_EN + 240 ns on
    assert not check(held_data(logistic, T_EN + 450e-9))
    assert check(held_data(logistic, T_EN + 600e-9))


@pytest.mark.parametrize("final", [0.62 * 1.03, 0.62 * 0.97])
def test_early_end_not_on_another_amplitude(final):
    from mirto import bench_startup
    assert not bench_startup.held(T_EN, 0.62)(held_data(lambda t: logistic(t, final=final), T_EN + 900e-9))


def test_early_end_not_while_the_envelope_creeps():
    from mirto import bench_startup
    # settles with a 250 ns tail (R19): 4 % low 300 ns before the end
    creep = lambda t: 0.62 * (1 - 0.1 * np.exp(-(t - T_EN) / 250e-9)) * (t > T_EN)
    assert not bench_startup.held(T_EN, 0.62)(held_data(creep, T_EN + 500e-9))


def test_early_end_not_on_a_dead_tank():
    from mirto import bench_startup
    assert not bench_startup.held(T_EN, 0.62)(held_data(lambda t: 0.0 * t, T_EN + 900e-9))
