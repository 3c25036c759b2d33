#!/usr/bin/env python3
"""Points and run times of each bench of a signoff run, for the README's CI record.

Usage: scripts/ci_record.py [SPEC_FOLDER]   (default build/signoff/mirto/spec)
Walks SPEC_FOLDER/BENCH/RUN/ (one RUN folder a corner, at-point or sample), adds the
'No. of Data Rows' that ngspice printed in every log under it (every simulation of that run,
trim and settling runs included; a paused run's rows are counted in its wrdata file), and takes each run's wall time from the first to the last
file it wrote. Prints a Markdown table: bench, runs, points, longest run (min), CPU (min).
Exits 1 when the folder is missing or a run folder holds an ngspice deck (*.sp) but no ngspice
log; a run that holds no deck at all (the logic's Icarus bench, the flow) counts 0 points.
"""
import re
import sys
from pathlib import Path

ROWS = re.compile(r"No\. of Data Rows\s*:\s*(\d+)")
PAUSED = "@@mirto-pause@@"   # mirto.vco.MARK: a run paused and run on in ngspice's pipe mode


def run_figures(run):
    logs = [p for p in run.rglob("*.log") if p.is_file()]
    points = 0
    found = False
    for log in logs:
        text = log.read_text(errors="replace")
        for m in ROWS.finditer(text):
            points += int(m.group(1))
            found = True
        if PAUSED in text and not ROWS.search(text):
            # a paused run (mirto.vco.Session) prints no row count: its wrdata file beside the
            # log holds every time point of the run, under one line of names
            data = log.with_name("run.txt")
            if not data.is_file():
                raise SystemExit(f"ci_record: {log} is a paused run's log with no run.txt beside it")
            with data.open(errors="replace") as f:
                points += sum(1 for line in f if line.strip()) - 1
            found = True
    # symbolic links left out: a link to the logic's image carries the build's time, not the run's
    files = [p for p in run.rglob("*") if p.is_file() and not p.is_symlink()]
    times = [p.stat().st_mtime for p in files]
    wall = (max(times) - min(times)) if times else 0.0
    if not found and not any(p.suffix == ".sp" for p in run.rglob("*.sp")):
        return 0, wall      # a bench that runs no ngspice at all (logic: Icarus; flow: OpenROAD)
    return (points if found else None), wall


def main(argv):
    root = Path(argv[1] if len(argv) > 1 else "build/signoff/mirto/spec")
    if not root.is_dir():
        print(f"ci_record: no folder {root}", file=sys.stderr)
        return 1
    print("| bench | runs | points | longest run (min) | CPU (min) |")
    print("|---|---|---|---|---|")
    total_points = total_cpu = 0.0
    bad = []
    for bench in sorted(p for p in root.iterdir() if p.is_dir()):
        runs = sorted(p for p in bench.iterdir() if p.is_dir())
        figures = [(r, *run_figures(r)) for r in runs]
        bad += [str(r) for r, pts, _ in figures if pts is None]
        pts = sum(p for _, p, _ in figures if p)
        walls = [w for _, _, w in figures]
        total_points += pts
        total_cpu += sum(walls)
        print(f"| {bench.name} | {len(runs)} | {pts:,} | {max(walls, default=0) / 60:.1f} | {sum(walls) / 60:.1f} |")
    print(f"| all | | {int(total_points):,} | | {total_cpu / 60:.0f} |")
    if bad:
        print("ci_record: runs with no ngspice log: " + ", ".join(bad), file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
