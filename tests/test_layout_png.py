"""scripts/layout_png.py on a layout drawn here."""
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

SCRIPT = Path(__file__).resolve().parent.parent / "scripts" / "layout_png.py"


def draw(path):
    ly = db.Layout()
    cell = ly.create_cell("top")
    cell.shapes(ly.layer(8, 0)).insert(db.DBox(0, 0, 40, 10))      # Metal1, all but the margin
    ly.write(str(path))
    return path


def run(*args):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, args)],
                          capture_output=True, text=True)


def test_png_size_and_content(tmp_path):
    png = tmp_path / "a.png"
    r = run(draw(tmp_path / "a.gds"), "top", png)
    assert r.returncode == 0, r.stderr
    assert png.stat().st_size < 200_000
    img = lay.PixelBuffer.read_png(str(png))
    assert img.width() == 800 and 180 <= img.height() <= 240     # 40 x 10 um with a margin
    assert img.pixel(2, 2) & 0xffffff == 0xffffff                  # margin: background
    inked = [img.pixel(x, y) & 0xffffff != 0xffffff
             for x in range(100, 700, 3) for y in range(img.height() // 2 - 20, img.height() // 2 + 20)]
    assert sum(inked) > 0.1 * len(inked)                           # the Metal1 box drawn


def test_missing_inputs_fail(tmp_path):
    assert run(tmp_path / "none.gds", "top", tmp_path / "a.png").returncode == 1
    assert run(draw(tmp_path / "a.gds"), "other", tmp_path / "b.png").returncode == 1
    bad = tmp_path / "bad.gds"
    bad.write_bytes(b"garbled" * 20)
    assert run(bad, "top", tmp_path / "c.png").returncode == 1
    assert not (tmp_path / "b.png").exists() and not (tmp_path / "c.png").exists()
