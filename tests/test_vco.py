"""mirto.vco.measure: a short run's figures and guards, on synthetic waveforms."""
import numpy as np
import pytest

from mirto import vco


def run_data(f, amp=0.8, band=0, grow=0.0, drive=1.2, t_end=20e-9, ppp=80, seed=1):
    """Waveforms of a short run: tank sine at f with envelope amp*(1 + grow*t/t_end), outputs at
    half the tank's swing, the band-switch drive bsg - ct constant, 5 mA from the supply."""
    rng = np.random.default_rng(seed)
    t = np.arange(0, t_end, 1 / (f * ppp))
    env = amp * (1 + grow * t / t_end)
    vd = env * np.sin(2 * np.pi * f * t + rng.uniform(0, 2 * np.pi))
    ct = np.full_like(t, 0.5)
    return {"time": t, "v(xdut.p)": 0.5 + vd / 2, "v(xdut.n)": 0.5 - vd / 2,
            "v(outp)": 0.9 + vd / 4, "v(outn)": 0.9 - vd / 4,
            "v(xdut.bsg)": ct + (drive if band == 1 else -0.5), "v(xdut.ct)": ct,
            "i(vdd)": np.full_like(t, -5e-3)}


def test_known_answer_both_bands():
    low = vco.measure(run_data(3.81e9), 0)
    assert low.f_hz == pytest.approx(3.81e9, rel=1e-4)
    assert low.tank_v == pytest.approx(0.8, rel=2e-3) and low.swing_v == pytest.approx(0.4, rel=2e-3)
    assert low.idd_a == pytest.approx(5e-3, rel=1e-6)
    high = vco.measure(run_data(4.88e9, band=1), 1, settled=1.2)
    assert high.f_hz == pytest.approx(4.88e9, rel=1e-4) and high.bsg_ct_v == pytest.approx(1.2)


@pytest.mark.parametrize("f,band", [(4.5e9, 0), (4.2e9, 1), (3.8e9, 1), (5.0e9, 0)])
def test_wrong_side_of_gap_fails(f, band):
    with pytest.raises(vco.RunError, match="not band"):
        vco.measure(run_data(f, band=band), band, settled=1.2)


def test_far_from_band_but_right_side_passes():
    # 5.47 GHz is high above the band (ff, -20 C, code 0 in the first build), yet a high-band run
    assert vco.measure(run_data(5.47e9, band=1), 1, settled=1.2).f_hz == pytest.approx(5.47e9, rel=1e-4)


@pytest.mark.parametrize("grow", [0.01, -0.01])
def test_moving_envelope_is_not_settled(grow):
    with pytest.raises(vco.DriftError, match="envelope"):
        vco.measure(run_data(3.81e9, grow=grow), 0)


def test_small_drift_accepted():
    assert vco.measure(run_data(3.81e9, grow=0.002), 0).tank_v == pytest.approx(0.8, rel=3e-3)


@pytest.mark.parametrize("drive", [1.185, 1.215])
def test_drive_off_its_settled_value_fails(drive):
    with pytest.raises(vco.DriveError):
        vco.measure(run_data(4.88e9, band=1, drive=drive), 1, settled=1.2)


@pytest.mark.parametrize("move", [2e-3, -2e-3])
def test_moving_drive_is_not_settled(move):
    # the drive ramps by `move` over the run: its two windows differ by ~move/2 > 1 mV
    d = run_data(4.88e9, band=1)
    d["v(xdut.bsg)"] = d["v(xdut.bsg)"] + move * 2 * d["time"] / d["time"][-1]
    with pytest.raises(vco.DriftError, match="drive still moves"):
        vco.measure(d, 1, settled=1.2, drive_drift=1e-3)
    # without the bound (every bench but push), the envelope and frequency guards judge
    assert vco.measure(d, 1, settled=1.2).bsg_ct_v == pytest.approx(1.2 + 1.75 * move, abs=3e-4)  # last window centred at 17.5 of 20 ns


def test_drive_moving_under_1_mv_is_settled():
    d = run_data(4.88e9, band=1)
    d["v(xdut.bsg)"] = d["v(xdut.bsg)"] + 1.5e-3 * d["time"] / d["time"][-1]
    assert vco.measure(d, 1, settled=1.2, drive_drift=1e-3).bsg_ct_v == pytest.approx(1.2, abs=2e-3)


def test_drive_off_is_checked_before_the_drift_guards():
    # a driver settled at another centre tap: the drive is 30 mV off and still rising, the
    # envelope still moves; the run must be settled again (DriveError, moving), not run longer
    d = run_data(4.88e9, band=1, drive=1.17, grow=0.01)
    d["v(xdut.bsg)"] = d["v(xdut.bsg)"] + 4e-3 * d["time"] / d["time"][-1]
    with pytest.raises(vco.DriveError) as error:
        vco.measure(d, 1, settled=1.2, drive_drift=1e-3)
    assert error.value.moving and error.value.vct_v == pytest.approx(0.5)


def test_drive_off_but_still_is_not_moving():
    with pytest.raises(vco.DriveError) as error:
        vco.measure(run_data(4.88e9, band=1, drive=1.185), 1, settled=1.2)
    assert not error.value.moving


def test_dead_run_fails():
    d = run_data(3.81e9, amp=0.0)
    with pytest.raises(vco.RunError, match="no oscillation"):
        vco.measure(d, 0)


def test_truncated_run_fails():
    d = {k: v[:40] for k, v in run_data(3.81e9).items()}
    with pytest.raises(vco.RunError):
        vco.measure(d, 0)


def test_drive_off_in_an_unsettled_run_is_moving():
    # the drive is still, but the envelope still grows: a drive off its value is 'moving'
    with pytest.raises(vco.DriveError) as error:
        vco.measure(run_data(4.88e9, band=1, drive=1.185, grow=0.01), 1, settled=1.2)
    assert error.value.moving
