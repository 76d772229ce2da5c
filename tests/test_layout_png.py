"""Tests of layout/png.py on a small layout built in memory."""

import os
import subprocess
import sys

import klayout.db as db

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "layout", "png.py")


def run_script(*arguments):
    return subprocess.run([sys.executable, SCRIPT, *arguments], capture_output=True, text=True,
                          timeout=60)


def test_renders_a_layout(tmp_path):
    layout = db.Layout()
    top = layout.create_cell("top")
    top.shapes(layout.layer(8, 0)).insert(db.DBox(0, 0, 10, 2))
    gds = str(tmp_path / "top.gds")
    layout.write(gds)
    png = tmp_path / "top.png"
    result = run_script(gds, str(png), "--width", "200", "--height", "100")
    assert result.returncode == 0, result.stderr
    assert png.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_missing_layout(tmp_path):
    result = run_script(str(tmp_path / "none.gds"), str(tmp_path / "none.png"))
    assert result.returncode != 0
    assert not (tmp_path / "none.png").exists()
