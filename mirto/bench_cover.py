"""Bench `cover`: tuning coverage after trim (command bench of signoff/mirto.toml).

At the corner's process, trims each band at 1.2 V, 27 C and Vtune = V_TRIM (mirto.trim), then
holds that code at the run's supply and temperature ($SIGNOFF_VDD, $SIGNOFF_TEMP) and measures
the carrier at Vtune 0.15 V and 1.05 V. Prints low_fmin_ghz, low_fmax_ghz, high_fmin_ghz,
high_fmax_ghz, the codes, and the simulated points. Exits non-zero when any run fails.

The trim is made once for each process corner, as in production, where the code is chosen at
1.2 V, 27 C and stored: the rows' four supply and temperature points of one corner are four runs
of this command, and the first of them to reach a band trims it and keeps the result in
build/trim/ under a key made of the trim deck's header, the analog cells of the netlist, the
seed and the code that makes the runs (the hop bench, at tt, shares it) (a file lock makes the others wait for it); the others read the
result, print where it came from, and count none of its points (they are counted once, in the
run that made them).
"""
import contextlib
import fcntl
import hashlib
import json
import os
import re
import sys
from pathlib import Path

from . import trim, vco

CACHE = vco.ROOT / "build" / "trim"
# what a trim's result depends on besides the header and the netlist
SOURCES = ("mirto/vco.py", "mirto/trim.py", "mirto/tank.py", "mirto/wave.py", "mirto/bench_cover.py",
           "spice/mirto_analog.spice", "spice/mirto_coil.spice", "tb/cml_div2.spice")


def trimmed(header, netlist, band, folder, log):
    """Trim one band at 1.2 V, 27 C; returns the TrimResult and the points simulated."""
    points = []

    def measure(code):
        run = vco.oscillate(header, netlist, band, code, vco.V_TRIM, folder / f"trim_b{band}_c{code}_{len(points)}")
        points.append(run.points)
        print(f"# trim band {band} code {code}: {run.f_hz / 1e9:.5f} GHz", file=log)
        return run.f_hz

    return trim.trim(measure, vco.F_NOMINAL[band]), sum(points)


ANALOG_TOP = ("mirto_core", "mirto_bias", "mirto_buf", "mirto_bsw_drv", "mirto_drv")   # what mirto_analog instantiates


def analog_cells(netlist):
    """The text of the subcircuits that a short run of mirto_analog uses: the analog top's cells
    and every subcircuit that they instantiate, in the netlist's order (the cells' netlist of
    a whole-circuit bench holds the POR and the logic's cells as well, which no trim run uses)."""
    text = Path(netlist).read_text()
    blocks = {m[1].lower(): m[0] for m in re.finditer(r"(?ims)^\.subckt\s+(\S+).*?^\.ends\b[^\n]*", text)}
    missing = [c for c in ANALOG_TOP if c not in blocks]
    if missing:
        raise vco.RunError(f"{netlist}: no subcircuit {missing}")
    used, todo = set(), list(ANALOG_TOP)
    while todo:
        name = todo.pop()
        if name in used:
            continue
        used.add(name)
        for line in blocks[name].replace("\n+", " ").splitlines():
            words = [w for w in line.split() if "=" not in w]
            if words and words[0][0] in "xX" and words[-1].lower() in blocks:
                todo.append(words[-1].lower())
    return "\n".join(block for name, block in blocks.items() if name in used)


def trim_key(header, netlist, band):
    """The cache key of a band's trim: a hash of everything its runs read (the corner's header at
    1.2 V and 27 C, the analog cells, the code that makes the runs, the seed)."""
    h = hashlib.sha256()
    # the header's comment lines left out: signoff names the run's point there ('* tt temp=-20
    # vdd=1.08'), which the trim at 1.2 V and 27 C does not read (the CI run of 7286883 trimmed
    # at all twelve points for want of this)
    h.update("\n".join(line for line in Path(header).read_text().splitlines()
                       if not line.lstrip().startswith("*")).encode())
    h.update(analog_cells(netlist).encode())
    for path in [vco.ROOT / s for s in SOURCES]:
        h.update(b"\0")
        h.update(path.read_bytes())
    h.update(f"band {band} seed {os.environ.get('SIGNOFF_SEED', '')}".encode())
    return h.hexdigest()[:24]


@contextlib.contextmanager
def locked(path):
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w") as handle:
        fcntl.flock(handle, fcntl.LOCK_EX)
        try:
            yield
        finally:
            fcntl.flock(handle, fcntl.LOCK_UN)


def trimmed_once(header, netlist, band, folder, log, cache=CACHE):
    """(code, points): the band's trim at this process corner, made here or read from the run
    that made it (its points then count 0 here)."""
    key = trim_key(header, netlist, band)
    stored = cache / f"{key}.json"
    with locked(cache / f"{key}.lock"):
        if stored.exists():
            try:
                kept = json.loads(stored.read_text())
                code = int(kept["code"])
                made_in = kept["folder"]
            except (ValueError, KeyError, TypeError) as error:
                raise vco.RunError(f"{stored}: unreadable trim result ({error})") from None
            if not 0 <= code <= 15:
                raise vco.RunError(f"{stored}: code {code} outside 0..15")
            # (not a '# trim band B code C' line: those are the runs that this bench made)
            print(f"# band {band}'s trim read: code {code}, made by the run in {made_in} (same process "
                  f"corner, header and analog cells; its runs and points are counted there)", file=log)
            return code, 0
        result, n = trimmed(header, netlist, band, folder, log)
        tmp = stored.with_suffix(".tmp")
        tmp.write_text(json.dumps({"code": result.code, "f_hz": result.f_hz, "runs": result.measurements,
                                   "folder": str(folder)}))
        tmp.replace(stored)
        return result.code, n


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    netlist = os.environ["SIGNOFF_NETLIST"]
    source = os.environ["SIGNOFF_HEADER"]
    at_trim = folder / "header_trim.spice"
    at_trim.write_text(vco.corner_header(source, vdd=1.2, temp=27))
    points = 0
    for band, name in ((0, "low"), (1, "high")):
        code, n = trimmed_once(str(at_trim), netlist, band, folder, sys.stdout)
        points += n
        print(f"{name}_code = {code}")
        for vtune, figure in ((0.15, "fmin"), (1.05, "fmax")):
            run = vco.oscillate(source, netlist, band, code, vtune, folder / f"cover_b{band}_{figure}")
            points += run.points
            print(f"{name}_{figure}_ghz = {run.f_hz / 1e9:.5f}")
    print(f"points = {points}")


if __name__ == "__main__":
    try:
        main()
    except (trim.TrimError, vco.RunError) as error:
        print(f"cover failed: {error}", file=sys.stderr)
        sys.exit(1)
