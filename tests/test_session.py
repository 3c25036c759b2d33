"""mirto.vco.Session and run_until: a run paused and run on reads as the run made in one go; and the
SPICE numbers that a deck's .tran line holds. These runs use ngspice on a small RLC deck (no kit)."""
import numpy as np
import pytest

from mirto import vco, wave

DECK = """* series RLC ringing from an initial charge (Q 20, envelope time constant 2L/R = 4 ns)
c1 a 0 1p
l1 a b 10n
r1 b 0 5
.ic v(a)=1
.tran 2p {t_stop} 0 2p
.control
save time v(a)
run
set wr_singlescale
set wr_vecnames
wrdata run.txt v(a)
quit
.endc
.end
"""


def test_paused_run_is_the_run_made_in_one_go(tmp_path):
    whole = vco.simulate(DECK.format(t_stop="20n"), tmp_path / "whole")
    with vco.Session(DECK.format(t_stop="20n"), tmp_path / "paused", 7e-9) as run:
        first = run.go(7e-9)
        assert 7e-9 <= first["time"][-1] < 7.1e-9
        later = run.go(13e-9)
        assert 13e-9 <= later["time"][-1] < 13.1e-9
        last = run.go(1e-6)            # past the deck's end: the deck's end
    assert last["time"][-1] == pytest.approx(20e-9)
    # ngspice restarts each pause with a short step (a few more time points there); the
    # waveform is the same run's
    assert 0 < len(last["time"]) - len(whole["time"]) < 20
    assert np.max(np.abs(np.interp(whole["time"], last["time"], last["v(a)"]) - whole["v(a)"])) < 1e-3
    f0, _ = wave.frequency(whole["time"], whole["v(a)"], 14e-9, 20e-9)
    f1, _ = wave.frequency(last["time"], last["v(a)"], 14e-9, 20e-9)
    assert f1 == pytest.approx(f0, rel=1e-6)
    assert wave.amplitude(last["time"], last["v(a)"], 14e-9, 20e-9) == pytest.approx(
        wave.amplitude(whole["time"], whole["v(a)"], 14e-9, 20e-9), rel=1e-5)


def test_run_until_ends_once_settled(tmp_path):
    # the ringing (~20 V at first: the inductor's 0.2 A from the operating point, envelope time
    # constant 4 ns) falls below 10 mV after ~30 ns
    def settled(data):
        t, v = data["time"], data["v(a)"]
        return t[-1] > 5e-9 and np.max(np.abs(v[t >= t[-1] - 2e-9])) < 0.01

    data, held = vco.run_until(DECK.format(t_stop="100n"), tmp_path, settled, 5e-9, 2e-9)
    assert held and 25e-9 < data["time"][-1] < 40e-9
    data, held = vco.run_until(DECK.format(t_stop="10n"), tmp_path / "short", settled, 5e-9, 2e-9)
    assert not held and data["time"][-1] == pytest.approx(10e-9)


def test_ngspice_error_fails(tmp_path):
    bad = DECK.format(t_stop="20n").replace("c1 a 0 1p", "c1 a 0 1p\nxq a 0 no_such_subckt")
    with pytest.raises(vco.RunError):
        with vco.Session(bad, tmp_path, 5e-9) as run:
            run.go(10e-9)


@pytest.mark.parametrize("drop", ["run", "quit", "wrdata"])
def test_deck_without_its_control_lines_fails(tmp_path, drop):
    text = "\n".join(ln for ln in DECK.format(t_stop="20n").splitlines() if not ln.startswith(drop))
    with pytest.raises(vco.RunError, match="paused run"):
        vco.Session(text, tmp_path, 5e-9)


@pytest.mark.parametrize("word,value", [("600n", 6e-7), ("2.31234e-08", 2.31234e-8), ("1meg", 1e6), ("8p", 8e-12),
                                        ("10", 10.0), ("1.5ns", 1.5e-9), ("3k", 3e3), ("-2m", -2e-3)])
def test_spice_number_known_answers(word, value):
    assert vco.spice_number(word) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("word", ["", "n600", "1..5n", "{tstop}", "1e-", "abc"])
def test_spice_number_garbled_fails(word):
    with pytest.raises(ValueError):
        vco.spice_number(word)


def test_failed_resume_is_made_again_from_the_start(tmp_path):
    whole = vco.simulate(DECK.format(t_stop="20n"), tmp_path / "whole")
    with vco.Session(DECK.format(t_stop="20n"), tmp_path / "paused", 7e-9) as run:
        good = run.write
        run.write = "wrdata run.txt v(no_such_node)"   # the resume's write fails: an error line
        data = run.go(13e-9)
        assert run.fresh_runs == 2 and 13e-9 <= data["time"][-1] < 13.1e-9
        run.write = good
        data = run.go(1.0)
    assert data["time"][-1] == pytest.approx(20e-9)
    assert np.max(np.abs(np.interp(whole["time"], data["time"], data["v(a)"]) - whole["v(a)"])) < 1e-3
