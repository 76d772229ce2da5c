"""Tests of layout/rules.py on small layouts built in memory."""

import os
import subprocess
import sys

import klayout.db as db
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "layout", "rules.py")
sys.path.insert(0, os.path.join(ROOT, "layout"))

import rules  # noqa: E402

LAYERS = rules.kit_layers()


class Sketch:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("top")

    def box(self, name, left, bottom, right, top):
        layer = self.layout.layer(*LAYERS[name])
        self.top.shapes(layer).insert(db.DBox(left, bottom, right, top))

    def tie(self, left, bottom, right, top):
        for name in ("Activ.drawing", "pSD.drawing"):
            self.box(name, left, bottom, right, top)
        self.box("Cont.drawing", left + 0.1, bottom + 0.1, left + 0.26, bottom + 0.26)

    def save(self, folder):
        path = str(folder / "sketch.gds")
        self.layout.write(path)
        return path


def figures(sketch, folder):
    result = subprocess.run([sys.executable, SCRIPT, sketch.save(folder)],
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    values = {}
    for line in result.stdout.splitlines():
        name, value = line.split("=")
        values[name.strip()] = float(value)
    return values


def test_kit_layer_numbers():
    assert LAYERS["Activ.drawing"] == (1, 0)
    assert LAYERS["Metal1.drawing"] == (8, 0)
    assert LAYERS["TopMetal2.drawing"] == (134, 0)


def test_clean_layout(tmp_path):
    sketch = Sketch()
    sketch.tie(-1, -1, 0, 3)
    sketch.box("Activ.drawing", 5, 0, 15, 2)
    sketch.box("Metal1.drawing", 0, 0, 1, 5)
    sketch.box("Metal1.drawing", 1.25, 0, 1.5, 5)
    assert figures(sketch, tmp_path) == {"lub_far_um2": 0.0, "wide_space_errors": 0}


# LU.b

@pytest.mark.parametrize("left, far", [(20.5, 1.0), (19.5, 0.5), (18.5, 0.0)])
def test_n_plus_far_from_tie(tmp_path, left, far):
    sketch = Sketch()
    sketch.tie(-1, -1, 0, 3)
    sketch.box("Activ.drawing", left, 0, left + 1, 1)
    assert figures(sketch, tmp_path)["lub_far_um2"] == pytest.approx(far, abs=0.01)


def test_n_plus_inside_well_is_not_counted(tmp_path):
    sketch = Sketch()
    sketch.tie(-1, -1, 0, 3)
    sketch.box("Activ.drawing", 30, 0, 31, 1)
    sketch.box("NWell.drawing", 29, -1, 32, 2)
    assert figures(sketch, tmp_path)["lub_far_um2"] == 0.0


def test_tie_without_contact_does_not_count(tmp_path):
    sketch = Sketch()
    sketch.box("Activ.drawing", -1, -1, 0, 3)
    sketch.box("pSD.drawing", -1, -1, 0, 3)
    sketch.box("Activ.drawing", 5, 0, 6, 1)
    assert figures(sketch, tmp_path)["lub_far_um2"] == pytest.approx(1.0, abs=0.01)


def test_tie_inside_well_does_not_count(tmp_path):
    sketch = Sketch()
    sketch.tie(-1, -1, 0, 3)
    sketch.box("NWell.drawing", -2, -2, 1, 4)
    sketch.box("Activ.drawing", 5, 0, 6, 1)
    assert figures(sketch, tmp_path)["lub_far_um2"] == pytest.approx(1.0, abs=0.01)


# wide-metal spacing

def pair(sketch, name, width, space, run):
    sketch.box(name, 0, 0, width, run)
    sketch.box(name, width + space, 0, width + space + 0.3, run)


@pytest.mark.parametrize("name, width, space, run, errors", [
    ("Metal1.drawing", 0.31, 0.21, 1.1, 1),
    ("Metal1.drawing", 0.29, 0.21, 1.1, 0),
    ("Metal1.drawing", 0.31, 0.23, 1.1, 0),
    ("Metal1.drawing", 0.31, 0.21, 0.9, 0),
    ("Metal2.drawing", 0.40, 0.23, 1.1, 1),
    ("Metal2.drawing", 0.38, 0.23, 1.1, 0),
    ("Metal5.drawing", 0.40, 0.23, 1.1, 1),
    ("Metal3.drawing", 10.5, 0.5, 10.5, 1),
    ("Metal3.drawing", 10.5, 0.5, 9.5, 0),
    ("Metal4.drawing", 9.5, 0.5, 10.5, 0),
    ("Metal1.drawing", 10.5, 0.59, 10.5, 1),
    ("Metal1.drawing", 10.5, 0.61, 10.5, 0),
    ("TopMetal2.drawing", 5.5, 4.5, 51, 1),
    ("TopMetal2.drawing", 5.5, 4.5, 49, 0),
    ("TopMetal2.drawing", 4.5, 4.5, 51, 0),
])
def test_wide_space(tmp_path, name, width, space, run, errors):
    sketch = Sketch()
    pair(sketch, name, width, space, run)
    assert figures(sketch, tmp_path)["wide_space_errors"] == errors


def test_wide_line_in_a_cell_below_top(tmp_path):
    sketch = Sketch()
    child = sketch.layout.create_cell("child")
    layer = sketch.layout.layer(*LAYERS["Metal2.drawing"])
    child.shapes(layer).insert(db.DBox(0, 0, 0.5, 2))
    sketch.top.insert(db.DCellInstArray(child.cell_index(), db.DTrans()))
    sketch.top.insert(db.DCellInstArray(child.cell_index(), db.DTrans(db.DVector(0.72, 0))))
    assert figures(sketch, tmp_path)["wide_space_errors"] == 2


# bad input

def run_script(*arguments):
    return subprocess.run([sys.executable, SCRIPT, *arguments], capture_output=True, text=True,
                          timeout=60)


def test_missing_file(tmp_path):
    result = run_script(str(tmp_path / "none.gds"))
    assert result.returncode != 0
    assert "lub_far_um2" not in result.stdout


def test_garbled_file(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58 not a stream file")
    result = run_script(str(path))
    assert result.returncode != 0
    assert "wide_space_errors" not in result.stdout


def test_missing_kit(tmp_path):
    sketch = Sketch()
    sketch.tie(-1, -1, 0, 3)
    result = run_script(sketch.save(tmp_path), "--pdk-root", str(tmp_path / "nokit"))
    assert result.returncode != 0


def test_netlist_of_the_layout(tmp_path):
    sketch = Sketch()
    sketch.tie(-1, -1, 0, 3)
    netlist = tmp_path / "top.spice"
    netlist.write_text(".subckt top a b\nR1 a b 1k\n.ends\n")
    result = run_script(sketch.save(tmp_path), "--netlist", str(netlist))
    assert result.returncode == 0, result.stderr
    assert "lub_far_um2 = 0.000" in result.stdout


def test_netlist_of_another_cell(tmp_path):
    sketch = Sketch()
    sketch.tie(-1, -1, 0, 3)
    netlist = tmp_path / "other.spice"
    netlist.write_text(".subckt other a b\nR1 a b 1k\n.ends\n")
    result = run_script(sketch.save(tmp_path), "--netlist", str(netlist))
    assert result.returncode != 0
    assert "lub_far_um2" not in result.stdout


def test_missing_netlist(tmp_path):
    sketch = Sketch()
    sketch.tie(-1, -1, 0, 3)
    result = run_script(sketch.save(tmp_path), "--netlist", str(tmp_path / "none.spice"))
    assert result.returncode != 0
