"""mirto.bench_logic: reading the benches' output, Icarus's messages, and failed runs."""
import os
from pathlib import Path

import pytest

from mirto import bench_logic
from mirto.bench_logic import LogicError, compile_bench, figure, icarus_messages, simulate

CASES = Path(__file__).resolve().parent / "cases"
FAILURES_3 = (CASES / "logic_failures_3.txt").read_text()
UNKNOWN_25 = (CASES / "logic_unknown_25.txt").read_text()


def failures(text):
    return figure(text, "failures", "checks", "FAIL ")


def test_known_answers():
    assert failures(FAILURES_3) == 3
    assert figure(UNKNOWN_25, "unknown_outputs", "samples", "unknown: ") == 25   # 20 shown of 25
    clean = "checks: 9115 design-model comparisons, 160 known answers\nfailures = 0\n"
    assert failures(clean) == 0


@pytest.mark.parametrize("edit", [
    lambda t: t.replace("failures = 3\n", ""),                          # truncated: no figure
    lambda t: t.rsplit("\n", 3)[0],                                     # cut inside the output
    lambda t: t.replace("failures = 3", "failures = 3x"),
    lambda t: t.replace("failures = 3", "failures = -3"),
    lambda t: t.replace("failures = 3", "failures: 3"),
    lambda t: t.replace("failures = 3", "failures = "),
    lambda t: t + "failures = 3\n",                                     # printed twice
    lambda t: t + "tb_mirto_ctrl.sv:200: $stop called at 100 (1ps)\n",  # figure not the last line
    lambda t: t.replace("checks: 9115", "checks: 0"),                   # no checks ran
    lambda t: t.replace("checks: 9115 design-model comparisons, 160 known answers\n", ""),
    lambda t: t.replace("failures = 3", "failures = 2"),                # three findings shown
    lambda t: t.replace("failures = 3", "failures = 0"),
    lambda t: t.replace("failures = 3", "failures = 4"),
])
def test_garbled_output_fails(edit):
    with pytest.raises(LogicError):
        failures(edit(FAILURES_3))


def test_findings_shown_are_capped():
    assert figure(UNKNOWN_25.replace("= 25", "= 20"), "unknown_outputs", "samples", "unknown: ") == 20
    with pytest.raises(LogicError):       # 20 shown means 20 or more, never 19
        figure(UNKNOWN_25.replace("= 25", "= 19"), "unknown_outputs", "samples", "unknown: ")


def test_icarus_messages():
    cells = [Path("/kit/verilog/sg13g2_udp.v"), Path("/kit/verilog/sg13g2_stdcell.v")]
    sorry = "sorry: ifnone with an edge-sensitive path is not supported."
    text = (f"/kit/verilog/sg13g2_stdcell.v:103: {sorry}\n"
            f"tb/logic/tb_mirto_ctrl.sv:12: {sorry}\n"
            "tb/logic/tb_mirto_ctrl.sv:40: warning: implicit definition of wire 'x'.\n")
    assert icarus_messages(text, cells) == [f"tb/logic/tb_mirto_ctrl.sv:12: {sorry}",
                                            "tb/logic/tb_mirto_ctrl.sv:40: warning: implicit definition of wire 'x'."]
    assert icarus_messages(f"/kit/verilog/sg13g2_stdcell.v:103: {sorry}\n\n", cells) == []


def test_missing_source_fails(tmp_path):
    with pytest.raises(LogicError, match="no such file"):
        compile_bench("logic_broken", [CASES / "logic_nosuchfile.sv"], tmp_path / "x.vvp", [])


def test_compile_error_fails(tmp_path):
    with pytest.raises(LogicError, match="iverilog logic_broken failed"):
        compile_bench("logic_broken", [CASES / "logic_broken.sv"], tmp_path / "x.vvp", [])


def test_unfinished_simulation_fails(tmp_path):
    compile_bench("logic_nofigure", [CASES / "logic_nofigure.sv"], tmp_path / "n.vvp", [])
    text = simulate(tmp_path / "n.vvp", tmp_path / "n.log")
    with pytest.raises(LogicError):
        failures(text)


def test_fatal_simulation_fails(tmp_path):
    compile_bench("logic_fatal", [CASES / "logic_fatal.sv"], tmp_path / "f.vvp", [])
    with pytest.raises(LogicError, match="failed"):
        simulate(tmp_path / "f.vvp", tmp_path / "f.log")


@pytest.fixture
def canned(tmp_path, monkeypatch):
    """bench_logic.run with compile and simulation replaced by canned outputs: the netlist's
    failures 3, unknown outputs 25; the RTL's failures 1, unknown outputs 0."""
    netlist = tmp_path / "mirto_ctrl_syn.v"
    netlist.write_text("// netlist\n")
    monkeypatch.setattr(bench_logic, "NETLIST", netlist)
    monkeypatch.setattr(bench_logic, "DESIGNS", {"netlist": netlist, "rtl": bench_logic.RTL})
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    monkeypatch.setattr(bench_logic, "compile_bench", lambda *args: None)
    one = ("FAIL at 100.5 ns [preset]: sw design 1000, model 0101\n"
           "checks: 9115 design-model comparisons, 160 known answers\nfailures = 1\n")
    clean = "samples: 3298 grid and event samples\nunknown_outputs = 0\n"
    outputs = {"tb_mirto_ctrl.netlist": FAILURES_3, "tb_mirto_ctrl.rtl": one,
               "tb_mirto_ctrl_reset.netlist": UNKNOWN_25, "tb_mirto_ctrl_reset.rtl": clean}
    monkeypatch.setattr(bench_logic, "simulate", lambda image, log: outputs[Path(image).stem])
    return netlist, outputs


def test_netlist_and_rtl_add_up(canned, tmp_path):
    totals, notes = bench_logic.run(tmp_path)
    assert totals == {"failures": 4, "unknown_outputs": 25}
    assert len(notes) == 4


def test_netlist_and_rtl_add_up_either_way(canned, tmp_path):
    _, outputs = canned
    outputs["tb_mirto_ctrl.netlist"], outputs["tb_mirto_ctrl.rtl"] = outputs["tb_mirto_ctrl.rtl"], outputs["tb_mirto_ctrl.netlist"]
    outputs["tb_mirto_ctrl_reset.netlist"], outputs["tb_mirto_ctrl_reset.rtl"] = outputs["tb_mirto_ctrl_reset.rtl"], outputs["tb_mirto_ctrl_reset.netlist"]
    totals, _ = bench_logic.run(tmp_path)
    assert totals == {"failures": 4, "unknown_outputs": 25}


def test_stale_or_missing_netlist_fails(canned, tmp_path):
    netlist, _ = canned
    os.utime(netlist, (0, 0))                           # older than rtl/mirto_ctrl.sv
    with pytest.raises(LogicError, match="older than"):
        bench_logic.run(tmp_path)
    netlist.unlink()
    with pytest.raises(LogicError, match="no gate netlist"):
        bench_logic.run(tmp_path)


def test_bench_prints_no_figure_when_a_run_fails(canned, tmp_path, monkeypatch, capsys):
    _, outputs = canned
    outputs["tb_mirto_ctrl_reset.rtl"] = "samples: 3298 grid and event samples\n"   # stopped early
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(LogicError):
        bench_logic.main()
    assert "=" not in capsys.readouterr().out
