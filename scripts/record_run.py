#!/usr/bin/env python3
"""Copy the small result tables of a whole signoff run into the project's record folder.

Usage: scripts/record_run.py BUILD OUT [--wall TEXT] [--startup RUN]
  e.g. build/venv/bin/python scripts/record_run.py build doc/record/ci --wall "1784 s (29.7 min)"

BUILD is the build folder of a clone in which `signoff run` ran on every configuration
(`make check`); BUILD/.. is that clone. OUT receives, each file saying at its top that it is
generated, by this script, from which commit:
  meta.txt              commit (git in BUILD/..), its date, the run's date (the modification
                        time of signoff's report.json), the wall time if given, verdicts
  mirto_values.csv      BUILD/signoff/mirto/spec/values.csv, row by row
  mirto_core_values.csv BUILD/signoff/mirto_core/spec/values.csv
  figures.csv           bench, run, name, value: every `name = number` line that a run printed
                        (command.log and post.log of a command or post step; run.log, ngspice's
                        measures, of a deck)
  trim.csv              bench, run, band, code, f_ghz: every trim run a command bench logged
                        (`# trim band B code C: F GHz`)
  failed.csv            bench, run, message: each `BENCH failed: ...` line of a command bench
  verdicts.csv          config, check, name, status, pending, text: every item of report.json's
                        checks, and each stretch row's note (status 'stretch')
  report_figures.csv    config, name, value: the figures of both reports (e.g. the core's area)
  limits.csv            config, row, figure, min, max, unit, stretch, about: the rows of the
                        clone's signoff/*.toml (the locked limits included)
  corners.csv           name, process, vdd, temp, res, cap: the locked corners
  benches.csv           bench, runs, cells, extracted: the cells each bench simulated (from its
                        runs' cells.spice) and which of them were the drawn core's extraction
  rules.txt             BUILD/layout/rules.txt (scripts/layout_rules.py on the core's GDS)
  points.md             scripts/ci_record.py's table of points and run times of the spec benches
  startup_envelope.csv  t_ns (after en), peak_mv: the per-period peak of the tank's differential
                        voltage v(p) - v(n) of one start-up run (the one with the largest t90
                        unless --startup names another run folder, e.g. startup/tt_temp_85),
                        thinned to at most ENVELOPE_ROWS periods spaced evenly along the curve
Nothing large is copied: no waveform, netlist or log. Exits 1 with a message naming the file
and line on a missing file, a line it cannot parse, or a run that cannot be read.
"""
import argparse
import csv
import io
import json
import re
import subprocess
import sys
import tomllib
from datetime import datetime, timezone
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from mirto import wave  # noqa: E402

ENVELOPE_ROWS = 300
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
NAME = r"[A-Za-z_][\w.]*"          # a figure's name: a word, dots allowed (e.g. low_c0_v0.15_pn_dbc)
# a command bench's printed figure, exactly `name = number`
FIGURE = re.compile(rf"^\s*({NAME})\s*=\s*({NUMBER})\s*$")
# ngspice's measure line: `name = number`, maybe followed by `from= x to= y`, `at= x`, ...
MEASURE = re.compile(rf"^\s*({NAME})\s*=\s*({NUMBER})((?:\s+[a-z]+=\s*{NUMBER})*)\s*$")
ASSIGN = re.compile(rf"^\s*({NAME})\s*=(.*)$")            # any `name = ...` line of a log
TRIM = re.compile(rf"^#\s*trim band (\d+) code (\d+):\s*({NUMBER}) GHz\s*$")
FAILED = re.compile(r"^([A-Za-z_]\w*) failed: (.*)$")
STRETCH = re.compile(r"^stretch row (\S+), (.*)$")
EN_SOURCE = re.compile(r"^\s*ven\s+\S+\s+\S+\s+pwl\s*\((.*)\)", re.IGNORECASE)
TANK = ("v(xdut.xana.p)", "v(xdut.xana.n)")


class RecordError(RuntimeError):
    """A file of the run is missing or cannot be read."""


def need(path):
    if not Path(path).is_file():
        raise RecordError(f"no file {path}")
    return Path(path)


def number(text, where):
    try:
        return float(text)
    except ValueError:
        raise RecordError(f"{where}: '{text}' is not a number") from None


# ---- logs ------------------------------------------------------------------------------------

def command_lines(path):
    """Figures, trim runs and failure lines of a command bench's log (command.log, post.log).
    Every non-blank line must be a `name = number` figure, a `# ...` comment, a
    `BENCH failed: ...` line or the bench's own `BENCH: ...` account of a step; a `# trim`
    comment must be a whole trim line."""
    figures, trims, failed = [], [], []
    bench = Path(path).parent.parent.name     # spec/BENCH/RUN/command.log
    for n, line in enumerate(need(path).read_text(errors="replace").splitlines(), 1):
        s = line.strip()
        if not s:
            continue
        if s.startswith("#"):
            if re.match(r"^#\s*trim\b", s):
                m = TRIM.match(s)
                if not m:
                    raise RecordError(f"{path}:{n}: unparsed trim line: {line!r}")
                trims.append((int(m.group(1)), int(m.group(2)), number(m.group(3), f"{path}:{n}")))
            continue
        m = FIGURE.match(s)
        if m:
            figures.append((m.group(1), number(m.group(2), f"{path}:{n}")))
            continue
        m = FAILED.match(s)
        if m:
            failed.append(m.group(2))
            continue
        if s.startswith(f"{bench}: "):
            continue        # the bench's own account of a step (e.g. flow: which log holds it)
        raise RecordError(f"{path}:{n}: unparsed line: {line!r}")
    return figures, trims, failed


def deck_lines(path):
    """ngspice's measure lines of a deck bench's run.log: every line `name = ...` whose name is
    one word must be a measure (`name = number`, maybe with from=/to=/at= fields); other lines
    (ngspice's own messages, the operating point) are passed over."""
    figures = []
    for n, line in enumerate(need(path).read_text(errors="replace").splitlines(), 1):
        if not ASSIGN.match(line):
            continue
        m = MEASURE.match(line)
        if not m:
            raise RecordError(f"{path}:{n}: unparsed line: {line!r}")
        figures.append((m.group(1), number(m.group(2), f"{path}:{n}")))
    return figures


# ---- the start-up envelope ---------------------------------------------------------------------

def enable_time(deck):
    """The first rising edge of the en source's PWL (`ven NODE 0 pwl(t v t v ...)`) of a
    whole-circuit deck, in seconds."""
    for line in need(deck).read_text(errors="replace").splitlines():
        m = EN_SOURCE.match(line)
        if m:
            values = m.group(1).split()
            if len(values) < 4 or len(values) % 2:
                break
            pts = [(number(values[k], deck), number(values[k + 1], deck)) for k in range(0, len(values), 2)]
            for (t0, v0), (t1, v1) in zip(pts, pts[1:]):
                if v1 > v0:
                    return t0
            break
    raise RecordError(f"{deck}: no en source with a rising edge (ven ... pwl(...))")


def envelope_extract(t, v, t_en, rows=ENVELOPE_ROWS):
    """The per-period peak of v from t_en on (mirto.wave.envelope), as (t - t_en, peak) arrays,
    thinned to at most `rows` periods spaced evenly along the curve as a plot draws it (time and
    peak each scaled to their span), so that the growth keeps its periods and the long settled
    stretch few; the first and last period are kept."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    sel = t >= t_en
    if np.count_nonzero(sel) < 2:
        raise RecordError(f"the trace ends before en ({t_en:g} s)")
    tp, vp = wave.envelope(t[sel], v[sel])
    if tp.size < 2:
        raise RecordError("fewer than two periods after en")
    span_t, span_v = tp[-1] - tp[0], np.ptp(vp)
    step = np.abs(np.diff(tp)) / (span_t or 1.0) + np.abs(np.diff(vp)) / (span_v or 1.0)
    s = np.concatenate([[0.0], np.cumsum(step)])
    keep = np.unique(np.searchsorted(s, np.linspace(0.0, s[-1], min(tp.size, rows))))
    keep = np.unique(np.concatenate([[0], np.minimum(keep, tp.size - 1), [tp.size - 1]]))
    keep = keep[np.linspace(0, keep.size - 1, min(keep.size, rows)).round().astype(int)]
    return tp[keep] - t_en, vp[keep]


def startup_envelope(spec, figures, chosen):
    """Envelope rows of one start-up run: the named run folder, else the run with the largest
    t90_ns in the figures. Returns (run name, t90_ns, rows)."""
    t90 = {run: value for bench, run, name, value in figures if bench == "startup" and name == "t90_ns"}
    if chosen:
        run = chosen.split("/", 1)[-1]
    elif t90:
        run = max(t90, key=lambda r: (t90[r], r))
    else:
        raise RecordError(f"{spec}/startup: no start-up run printed t90_ns")
    folder = spec / "startup" / run / "whole"
    data = wave.read_wrdata(need(folder / "run.txt"))
    missing = [c for c in ("time", *TANK) if c not in data]
    if missing:
        raise RecordError(f"{folder / 'run.txt'}: no column {', '.join(missing)} (has {', '.join(data)})")
    t_en = enable_time(folder / "run.sp")
    tr, pk = envelope_extract(data["time"], data[TANK[0]] - data[TANK[1]], t_en)
    return run, t90.get(run), t_en, tr, pk


# ---- report, configuration, cells --------------------------------------------------------------

def verdicts(config, report):
    """(config, check, name, status, pending, text) of every item of report.json's checks, and
    one 'stretch' row for each stretch row's note."""
    try:
        data = json.loads(need(report).read_text())
        checks = data["checks"]
        rows = []
        for check, body in checks.items():
            for item in body["items"]:
                rows.append((config, check, item["name"], item["status"],
                             "yes" if "pending" in item else "no", item.get("text", "")))
            for note in body.get("notes", []):
                m = STRETCH.match(note)
                if m:
                    rows.append((config, check, m.group(1), "stretch", "no", m.group(2)))
        return data, rows
    except (json.JSONDecodeError, KeyError, TypeError) as e:
        raise RecordError(f"{report}: not a signoff report ({type(e).__name__}: {e})") from None


def limits(clone):
    """The rows of every configuration in the clone's signoff/ (a configuration's `include`
    read first)."""
    rows = []
    configs = sorted(p for p in (clone / "signoff").glob("*.toml") if not p.name.endswith(".limits.toml"))
    if not configs:
        raise RecordError(f"no configuration in {clone / 'signoff'}")
    for path in configs:
        try:
            conf = tomllib.loads(path.read_text())
            specs = []
            inc = conf.get("include")
            for name in ([inc] if isinstance(inc, str) else inc or []):
                specs += tomllib.loads(need(clone / name).read_text()).get("spec", [])
            specs += conf.get("spec", [])
        except tomllib.TOMLDecodeError as e:
            raise RecordError(f"{path}: {e}") from None
        for s in specs:
            rows.append((path.stem, s["name"], s.get("figure", ""), s.get("min", ""), s.get("max", ""),
                         s.get("unit", ""), "yes" if s.get("stretch") else "no", s.get("about", "")))
    return rows


def corners(clone):
    """The corners of the clone's locked limits (signoff/*.limits.toml): name, process, vdd, temp,
    res, cap."""
    rows = []
    for path in sorted((clone / "signoff").glob("*.limits.toml")):
        try:
            conf = tomllib.loads(path.read_text())
        except tomllib.TOMLDecodeError as e:
            raise RecordError(f"{path}: {e}") from None
        for c in conf.get("corner", []):
            rows.append((c["name"], c.get("process", ""), c.get("vdd", ""), c.get("temp", ""),
                         c.get("res", ""), c.get("cap", "")))
    if not rows:
        raise RecordError(f"no [[corner]] in {clone / 'signoff'}/*.limits.toml")
    return rows


def cells_of(run):
    """Cells listed in a run's cells.spice (`* NAME` lines), and those marked extracted."""
    path = run / "cells.spice"
    if not path.is_file():
        return None
    cells, extracted = [], []
    for line in path.read_text(errors="replace").splitlines()[1:]:
        m = re.match(r"^\*\s+(\S+?)(, extracted\b.*)?$", line)
        if m:
            (extracted if m.group(2) else cells).append(m.group(1))
    return sorted(set(cells)), sorted(set(extracted))


# ---- the run -----------------------------------------------------------------------------------

def git(clone, *args):
    r = subprocess.run(["git", "-C", str(clone), *args], capture_output=True, text=True)
    if r.returncode:
        raise RecordError(f"git {' '.join(args)} in {clone}: {r.stderr.strip() or 'failed'}")
    return r.stdout.strip()


def read_runs(spec):
    """figures, trims, failed and bench rows of every BENCH/RUN folder under spec."""
    figures, trims, failed, benches = [], [], [], []
    bench_dirs = sorted(p for p in spec.iterdir() if p.is_dir())
    if not bench_dirs:
        raise RecordError(f"{spec}: no bench folder")
    for bench in bench_dirs:
        runs = sorted(p for p in bench.iterdir() if p.is_dir())
        if not runs:
            raise RecordError(f"{bench}: no run folder")
        seen = set()
        for run in runs:
            logs = [run / n for n in ("command.log", "run.log", "post.log") if (run / n).is_file()]
            if not logs:
                raise RecordError(f"{run}: no command.log or run.log")
            for log in logs:
                if log.name == "run.log":
                    found = deck_lines(log)
                else:
                    found, t, f = command_lines(log)
                    trims += [(bench.name, run.name, *x) for x in t]
                    failed += [(bench.name, run.name, x) for x in f]
                figures += [(bench.name, run.name, name, value) for name, value in found]
            cells = cells_of(run)
            if cells is not None:
                seen.add((" ".join(cells[0]), " ".join(cells[1])))
        if len(seen) > 1:
            raise RecordError(f"{bench}: its runs simulated different cells: {sorted(seen)}")
        cells, extracted = seen.pop() if seen else ("", "")
        benches.append((bench.name, len(runs), cells, extracted))
    return figures, trims, failed, benches


def values(path):
    """signoff's values.csv: its header and rows, checked for the columns it must have."""
    text = need(path).read_text()
    rows = list(csv.reader(io.StringIO(text)))
    if not rows or rows[0][:3] != ["row", "where", "value"]:
        raise RecordError(f"{path}: not signoff's values.csv (header {rows[0] if rows else 'missing'})")
    for n, r in enumerate(rows[1:], 2):
        if len(r) != len(rows[0]):
            raise RecordError(f"{path}:{n}: {len(r)} fields, header has {len(rows[0])}")
        number(r[2], f"{path}:{n}")
    return rows


def write_csv(path, banner, header, rows):
    out = io.StringIO()
    out.write(f"# {banner}\n")
    w = csv.writer(out, lineterminator="\n")
    w.writerow(header)
    w.writerows(rows)
    path.write_text(out.getvalue())


def record(build, out, wall=None, startup=None):
    build, out = Path(build), Path(out)
    if not build.is_dir():
        raise RecordError(f"no folder {build}")
    clone = build.resolve().parent
    spec = build / "signoff/mirto/spec"
    if not spec.is_dir():
        raise RecordError(f"no folder {spec}")
    commit = git(clone, "rev-parse", "HEAD")
    commit_date = git(clone, "log", "-1", "--format=%ci", commit)
    changed = [ln for ln in git(clone, "status", "--porcelain", "--untracked-files=no").splitlines() if ln.strip()]
    report = need(build / "signoff/mirto/report.json")
    core_report = need(build / "signoff/mirto_core/report.json")
    run_date = datetime.fromtimestamp(report.stat().st_mtime, timezone.utc)

    mirto_values = values(spec / "values.csv")
    core_values = values(build / "signoff/mirto_core/spec/values.csv")
    data, verdict_rows = verdicts("mirto", report)
    core_data, core_rows = verdicts("mirto_core", core_report)
    limit_rows = limits(clone)
    corner_rows = corners(clone)
    figures, trims, failed, benches = read_runs(spec)
    rules = need(build / "layout/rules.txt").read_text()
    for n, line in enumerate(rules.splitlines(), 1):
        if line.strip() and not re.match(r"^\w+ \S+ (\w+ \S+ )*(pass|fail|none|exempt)$", line.strip()):
            raise RecordError(f"{build / 'layout/rules.txt'}:{n}: unparsed line: {line!r}")
    r = subprocess.run([sys.executable, str(ROOT / "scripts/ci_record.py"), str(spec)],
                       capture_output=True, text=True)
    if r.returncode:
        raise RecordError(f"scripts/ci_record.py {spec}: {r.stderr.strip() or 'failed'}")
    run, t90, t_en, tr, pk = startup_envelope(spec, figures, startup)

    short = commit[:7]
    banner = (f"generated by scripts/record_run.py from the signoff run of commit {short} "
              f"({run_date:%Y-%m-%d}); do not edit")
    out.mkdir(parents=True, exist_ok=True)
    meta = [f"# {banner}",
            f"commit = {commit}",
            f"commit_short = {short}",
            f"commit_date = {commit_date}",
            f"tree = {'clean' if not changed else f'{len(changed)} tracked files changed'}",
            f"run_date = {run_date:%Y-%m-%d}",
            f"run_time_utc = {run_date:%H:%M} (signoff/mirto/report.json written)",
            f"wall = {wall if wall else 'not given'}",
            f"signoff = {data.get('version', '')}",
            f"verdict_mirto = {data.get('verdict', '')}",
            f"verdict_mirto_core = {core_data.get('verdict', '')}",
            f"spec_seconds = {data['checks'].get('spec', {}).get('seconds', '')}",
            f"faults_seconds = {data['checks'].get('faults', {}).get('seconds', '')}",
            f"startup_envelope_run = startup/{run}",
            f"startup_envelope_en_ns = {t_en * 1e9:g}"]
    (out / "meta.txt").write_text("\n".join(meta) + "\n")
    for name, rows in (("mirto_values.csv", mirto_values), ("mirto_core_values.csv", core_values)):
        write_csv(out / name, banner, rows[0], rows[1:])
    write_csv(out / "figures.csv", banner, ["bench", "run", "name", "value"],
              [(b, r_, n, f"{v:.10g}") for b, r_, n, v in figures])
    write_csv(out / "trim.csv", banner, ["bench", "run", "band", "code", "f_ghz"],
              [(b, r_, band, code, f"{f:.10g}") for b, r_, band, code, f in trims])
    write_csv(out / "failed.csv", banner, ["bench", "run", "message"], failed)
    write_csv(out / "verdicts.csv", banner, ["config", "check", "name", "status", "pending", "text"],
              verdict_rows + core_rows)
    write_csv(out / "report_figures.csv", banner, ["config", "name", "value"],
              [(cfg, k, f"{v:.10g}") for cfg, d in (("mirto", data), ("mirto_core", core_data))
               for k, v in d.get("figures", {}).items() if isinstance(v, (int, float))])
    write_csv(out / "limits.csv", banner, ["config", "row", "figure", "min", "max", "unit", "stretch", "about"],
              limit_rows)
    write_csv(out / "corners.csv", banner, ["name", "process", "vdd", "temp", "res", "cap"], corner_rows)
    write_csv(out / "benches.csv", banner, ["bench", "runs", "cells", "extracted"], benches)
    (out / "rules.txt").write_text(f"# {banner}\n{rules}")
    (out / "points.md").write_text(f"<!-- {banner} -->\n{r.stdout}")
    write_csv(out / "startup_envelope.csv",
              f"{banner}; run startup/{run} (t90 {'not printed' if t90 is None else f'{t90:g} ns'}), en at {t_en * 1e9:g} ns; "
              f"per-period peak of v(p) - v(n), {len(tr)} periods kept evenly along the curve",
              ["t_ns", "peak_mv"], [(f"{a * 1e9:.4f}", f"{b * 1e3:.4f}") for a, b in zip(tr, pk)])
    return out


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("build")
    ap.add_argument("out")
    ap.add_argument("--wall", help="the whole run's wall time, as text (e.g. '1784 s (29.7 min)')")
    ap.add_argument("--startup", help="start-up run folder for the envelope (e.g. startup/tt_temp_85)")
    a = ap.parse_args(argv)
    try:
        out = record(a.build, a.out, a.wall, a.startup)
    except (RecordError, ValueError, OSError) as e:
        print(f"record_run: {e}", file=sys.stderr)
        return 1
    print(f"record_run: wrote {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
