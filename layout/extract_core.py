"""The project's extraction of mirto_core (the `extracted` netlist of signoff/mirto_core.toml).

Magic does not extract the kit's varicap (sg13_hv_svaricap), so signoff extracts with Magic a copy of
the layout without the two varicap cells against a copy of the schematic without the two varicaps (a
configuration written to build/); the two varicap instances are then added back, on the nets that the
schematic gives them. The varicaps' own wiring is their model's.
Usage: extract_core.py SCHEMATIC CONFIG OUT.spice  (run from the project's root, with klayout's Python)."""
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db

VARICAP = re.compile(r"^x\S*\s.*\bsg13_hv_svaricap\b", re.I)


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
    out = ["* mirto_core, extracted by the project: Magic's netlist (signoff extract) and the two varicaps",
           *body[1:end], *varicaps, *body[end:]]
    Path(target).write_text("\n".join(out) + "\n")
    farads = sum(float(line.split()[3]) for line in body if re.match(r"^Cw\d+ ", line))
    print(f"extract_core: wrote {target}: {len(varicaps)} varicaps added, {farads * 1e15:.1f} fF of wiring")


if __name__ == "__main__":
    main(*sys.argv[1:4])
