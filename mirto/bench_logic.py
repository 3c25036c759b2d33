"""Bench `logic` (command bench of signoff/mirto.toml): the control logic mirto_ctrl in Icarus.

Two benches, each compiled and run on the gate netlist that `make rtl` writes
(build/rtl/mirto_ctrl_syn.v, with the kit's cell models, as ngspice's d_cosim loads it) and on
the RTL (rtl/mirto_ctrl.sv; its two delay cells from the same cell models):

  tb/logic/tb_mirto_ctrl.sv        design against the reference model tb/logic/mirto_ctrl_ref.sv
                                   and known answers; prints `failures = N`
  tb/logic/tb_mirto_ctrl_reset.sv  outputs sampled for x and z from the power-on reset on;
                                   prints `unknown_outputs = N`

The figures of the netlist and the RTL add up: failures = N, unknown_outputs = N. The bench
exits non-zero and prints no figure when a source or the netlist is missing, the netlist is older
than the RTL or its synthesis script, Icarus prints anything but the cell models' known 'sorry'
lines, a simulation fails, does not end in time or ends without its figure, or its output can't
be read. Logs and images go to $SIGNOFF_DIR (build/logic when run outside signoff).

usage: python -m mirto.bench_logic
"""
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TB = ROOT / "tb" / "logic"
NETLIST = ROOT / "build" / "rtl" / "mirto_ctrl_syn.v"
RTL = ROOT / "rtl" / "mirto_ctrl.sv"
SYNTH = ROOT / "rtl" / "synth.tcl"
DESIGNS = {"netlist": NETLIST, "rtl": RTL}
# bench top, its sources after the design, the figure it prints, its line of work done, and
# the line that it prints for each of the first SHOWN findings
BENCHES = (
    ("tb_mirto_ctrl", ("mirto_ctrl_ref.sv", "tb_mirto_ctrl.sv"), "failures", "checks", "FAIL "),
    ("tb_mirto_ctrl_reset", ("tb_mirto_ctrl_reset.sv",), "unknown_outputs", "samples", "unknown: "),
)
SHOWN = 20            # findings that the benches print in full (all are counted)
TIMEOUT_S = 120       # one compile or one simulation (each takes well under a second)
# Icarus cannot model the cells' edge-sensitive ifnone timing paths and says so; timing is not
# simulated (zero-delay cells), so these lines alone are let through.
SORRY = "sorry: ifnone with an edge-sensitive path is not supported."


class LogicError(RuntimeError):
    """A bench that could not be built or run, or whose output can't be read."""


def cell_models():
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise LogicError("PDK_ROOT is not set: the kit's cell models can't be found")
    folder = Path(pdk) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "verilog"
    return [folder / "sg13g2_udp.v", folder / "sg13g2_stdcell.v"]


def icarus_messages(text, cells):
    """The lines of Icarus's compile output that are not the cell models' known 'sorry'."""
    names = tuple(str(c) for c in cells)
    return [line for line in text.splitlines()
            if line.strip() and not (line.startswith(names) and line.endswith(SORRY))]


def compile_bench(top, sources, image, cells):
    """iverilog -g2012 -s TOP; raises LogicError on a missing source, a failed compile or any
    message but the cell models' known ones."""
    for source in sources:
        if not Path(source).is_file():
            raise LogicError(f"{source}: no such file")
    command = ["iverilog", "-g2012", "-s", top, "-o", str(image)] + [str(s) for s in sources]
    try:
        done = subprocess.run(command, capture_output=True, text=True, timeout=TIMEOUT_S)
    except FileNotFoundError:
        raise LogicError("iverilog is not installed") from None
    except subprocess.TimeoutExpired:
        raise LogicError(f"iverilog {top}: no result in {TIMEOUT_S} s") from None
    Path(image).with_suffix(".compile.log").write_text(done.stdout + done.stderr)
    other = icarus_messages(done.stdout + done.stderr, cells)
    if done.returncode != 0 or other or not Path(image).is_file():
        raise LogicError(f"iverilog {top} failed (exit {done.returncode}): " + " | ".join(other[:5]))


def simulate(image, log):
    """vvp -n IMAGE; its output, written to LOG too. Raises LogicError on a failed run."""
    try:
        done = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=TIMEOUT_S)
    except FileNotFoundError:
        raise LogicError("vvp is not installed") from None
    except subprocess.TimeoutExpired:
        raise LogicError(f"vvp {image}: no end in {TIMEOUT_S} s") from None
    Path(log).write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise LogicError(f"vvp {image} failed (exit {done.returncode}), see {log}")
    return done.stdout + done.stderr


def figure(text, name, work, finding):
    """The count that a bench prints as its last line, `NAME = N`.

    Its output must hold exactly one line starting with NAME, of that form, as the last line
    (a run that stopped early has none); a line 'WORK: K ...' with K > 0 before it (the bench ran
    its checks); and as many lines starting with FINDING as the bench prints for N findings
    (min(N, SHOWN)). Anything else raises LogicError."""
    lines = [line.rstrip() for line in text.splitlines() if line.strip()]
    hits = [k for k, line in enumerate(lines) if line.startswith(name)]
    if len(hits) != 1:
        raise LogicError(f"{len(hits)} lines start with '{name}' (one expected)")
    match = re.fullmatch(rf"{re.escape(name)} = (\d+)", lines[hits[0]])
    if not match:
        raise LogicError(f"unreadable figure line '{lines[hits[0]]}'")
    if hits[0] != len(lines) - 1:
        raise LogicError(f"'{name}' is not the last line of the output")
    count = int(match.group(1))
    done = [re.fullmatch(rf"{re.escape(work)}: (\d+)\b.*", line) for line in lines[:hits[0]]]
    done = [int(m.group(1)) for m in done if m]
    if len(done) != 1 or done[0] <= 0:
        raise LogicError(f"no '{work}: K' line with K > 0 before '{name}'")
    shown = sum(1 for line in lines if line.startswith(finding))
    if shown != min(count, SHOWN):
        raise LogicError(f"'{name} = {count}' but {shown} lines start with '{finding.strip()}'")
    return count


def run(folder):
    """Both benches on the netlist and the RTL; returns {figure: sum} and a line for each run."""
    cells = cell_models()
    if not NETLIST.is_file():
        raise LogicError(f"{NETLIST}: no gate netlist (make rtl)")
    for source in (RTL, SYNTH):
        if NETLIST.stat().st_mtime < source.stat().st_mtime:
            raise LogicError(f"{NETLIST} is older than {source.name} (make rtl)")
    totals, notes = {}, []
    for top, sources, name, work, finding in BENCHES:
        totals[name] = 0
        for kind, design in DESIGNS.items():
            image = folder / f"{top}.{kind}.vvp"
            compile_bench(top, cells + [design] + [TB / s for s in sources], image, cells)
            text = simulate(image, folder / f"{top}.{kind}.log")
            count = figure(text, name, work, finding)
            totals[name] += count
            lines = [line for line in text.splitlines() if line.startswith(f"{work}:")]
            notes.append(f"{top} on the {kind}: {count} {name.replace('_', ' ')} ({lines[0]})")
    return totals, notes


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic")
    folder.mkdir(parents=True, exist_ok=True)
    totals, notes = run(folder)
    for note in notes:
        print(f"# {note}")
    for name, count in totals.items():
        print(f"{name} = {count}")


if __name__ == "__main__":
    try:
        main()
    except (LogicError, OSError) as error:
        print(f"logic bench failed: {error}", file=sys.stderr)
        sys.exit(1)
