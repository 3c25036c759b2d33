"""The project's extraction of mirto_core (the `extracted` netlist of signoff/mirto_core.toml).

Magic does not extract the kit's varicap (sg13_hv_svaricap), so signoff extracts with Magic a copy of
the layout without the two varicap cells against a copy of the schematic without the two varicaps (a
configuration written to build/); the two varicap instances are then added back, on the nets that the
schematic gives them. The varicaps' own wiring is their model's.
Magic writes each finger of a MOS and each MIM unit as a device of its own (358 MOS for the
schematic's 24); parallel ones are merged back into one instance as the schematic draws them
(a MOS: the sum of its fingers' widths with ng = their count, and each net's junction areas and
perimeters summed onto it; a MIM: m = the count), which keeps each run's cost near the
schematic's. Series devices and wiring capacitors are kept as extracted.
Usage: extract_core.py SCHEMATIC CONFIG OUT.spice  (run from the project's root, with klayout's Python)."""
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db

VARICAP = re.compile(r"^x\S*\s.*\bsg13_hv_svaricap\b", re.I)
MOS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
JUNCTION = ("ad", "as", "pd", "ps")


def si(text):
    """A SPICE number with its unit suffix (u, p, n, f) as a float."""
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    text = text.lower()
    return float(text[:-1]) * scale[text[-1]] if text[-1] in scale else float(text)


def merge_parallel(lines):
    """Merge parallel MOS fingers and MIM units (same model, gate, bulk and size; drain and source
    in either order) into one instance each; other lines pass unchanged, in order."""
    out, groups = [], {}
    for line in lines:
        words = line.split()
        if not words or words[0][0] not in "xX":
            out.append(line)
            continue
        params = dict(w.split("=", 1) for w in words if "=" in w)
        nodes = [w for w in words[1:] if "=" not in w]
        model = nodes.pop()
        if model in MOS and len(nodes) == 4 and "ng" not in params and "m" not in params:
            d, g, s, b = nodes
            key = (model, g, b, frozenset((d, s)), params["w"], params["l"],
                   tuple(sorted((k, v) for k, v in params.items() if k not in JUNCTION + ("w",))))
        elif model == "cap_cmim" and len(nodes) == 2 and "m" not in params:
            key = (model, *nodes, params["w"], params["l"])
        else:
            out.append(line)
            continue
        if key not in groups:
            groups[key] = {"name": words[0], "nodes": nodes, "model": model, "params": params, "units": []}
            out.append(key)
        groups[key]["units"].append((nodes, params))
    text = []
    for item in out:
        if not isinstance(item, tuple):
            text.append(item)
            continue
        group = groups[item]
        units, nodes, params = group["units"], group["nodes"], dict(group["params"])
        if group["model"] == "cap_cmim":
            extra = f" m={len(units)}" if len(units) > 1 else ""
            text.append(f"{group['name']} {nodes[0]} {nodes[1]} cap_cmim l={params['l']} w={params['w']}{extra}")
            continue
        d, g, s, b = nodes
        area = {"d": [0.0, 0.0], "s": [0.0, 0.0]}   # [area, perimeter] on the first unit's d and s
        for (ud, _, us, _), p in units:
            for net, a, per in ((ud, "ad", "pd"), (us, "as", "ps")):
                side = "d" if net == d else "s"
                if d == s:          # a shorted unit: halves to each side
                    for k in "ds":
                        area[k][0] += si(p.get(a, "0")) / 2
                        area[k][1] += si(p.get(per, "0")) / 2
                else:
                    area[side][0] += si(p.get(a, "0"))
                    area[side][1] += si(p.get(per, "0"))
        width = sum(si(p["w"]) for _, p in units)
        rest = " ".join(f"{k}={v}" for k, v in params.items() if k not in JUNCTION + ("w", "l"))
        text.append(f"{group['name']} {d} {g} {s} {b} {group['model']} ad={area['d'][0]:.6g} pd={area['d'][1]:.6g} "
                    f"as={area['s'][0]:.6g} ps={area['s'][1]:.6g} w={width:.6g} l={params['l']} ng={len(units)}"
                    + (f" {rest}" if rest else ""))
    return text


def main(schematic, config, target):
    work = Path(target).parent / "novaricap"
    work.mkdir(parents=True, exist_ok=True)
    lines = Path(schematic).read_text().splitlines()
    varicaps = [line for line in lines if VARICAP.match(line)]
    if len(varicaps) != 2:
        sys.exit(f"extract_core: expected 2 varicaps in {schematic}, found {len(varicaps)}")
    (work / "schematic").mkdir(exist_ok=True)
    (work / "schematic" / "mirto_core.spice").write_text("\n".join(line for line in lines if line not in varicaps) + "\n")
    text = Path(config).read_text()
    gds = re.search(r'(?m)^layout = "(.*)"$', text)
    layout = db.Layout()
    layout.read(gds.group(1))
    cells = [cell for cell in layout.each_cell() if cell.name.startswith("SVaricap")]
    if not cells:
        sys.exit(f"extract_core: no SVaricap cell in {gds.group(1)}")
    for cell in cells:
        layout.delete_cell(cell.cell_index())
    layout.write(str(work / "mirto_core.gds"))
    text = text.replace(gds.group(0), f'layout = "{work}/mirto_core.gds"')
    text = re.sub(r'(?m)^extracted = .*$', "", text)  # this copy is extracted by Magic itself
    text, count = re.subn(r'(?m)^schematic = .*$', f'schematic = "{work}/schematic/mirto_core.spice"', text)
    if count != 1:
        sys.exit(f"extract_core: {config} has no single schematic line")
    (work / "core.toml").write_text(text)
    done = subprocess.run(["signoff", "extract", str(work / "core.toml"), "--to", str(work / "magic")], capture_output=True, text=True)
    print(done.stdout + done.stderr, end="")
    magic = work / "magic" / "mirto_core.spice"
    if done.returncode:
        sys.exit("extract_core: signoff extract failed")
    body = magic.read_text().splitlines()
    end = next(n for n, line in enumerate(body) if line.lower().startswith(".ends"))
    out = ["* mirto_core, extracted by the project: Magic's netlist (signoff extract), its parallel fingers",
           "* and MIM units merged, and the two varicaps",
           *merge_parallel(body[1:end]), *varicaps, *body[end:]]
    Path(target).write_text("\n".join(out) + "\n")
    farads = sum(float(line.split()[3]) for line in body if re.match(r"^Cw\d+ ", line))
    print(f"extract_core: wrote {target}: {len(varicaps)} varicaps added, {farads * 1e15:.1f} fF of wiring")


if __name__ == "__main__":
    main(*sys.argv[1:4])
