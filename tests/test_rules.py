import os
import subprocess
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "tools" / "rules.py"
PYTHON = os.environ.get("PYTHON_EXE") or "python3"

LAYERS = {
    "Activ": (1, 0),
    "Cont": (6, 0),
    "pSD": (14, 0),
    "NWell": (31, 0),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

# a contacted substrate tie with an N+ area 2 um away
BASE = [
    ("Activ", 0, 0, 1, 1),
    ("pSD", 0, 0, 1, 1),
    ("Cont", 0.42, 0.42, 0.58, 0.58),
    ("Metal1", 0, 0, 1, 1),
    ("Activ", 2, 0, 3, 1),
]


def write(path, boxes, cell="case"):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell)
    for name, x1, y1, x2, y2 in boxes:
        top.shapes(layout.layer(*LAYERS[name])).insert(db.DBox(x1, y1, x2, y2))
    layout.write(str(path))
    return path


def check(path, *options):
    return subprocess.run([PYTHON, str(SCRIPT), str(path), *options],
                          capture_output=True, text=True, timeout=60)


def n_plus(distance):
    """N+ whose far edge lies distance um from the tie."""
    return [("Activ", 2, 0, 1 + distance, 1)]


def pair(layer, width, space, run, other=0.2, y=10.0):
    """A line of the given width and a thinner one space above it over run um."""
    top = y + width + space
    return [(layer, 0, y, run + 2, y + width), (layer, 0, top, run, top + other)]


HELD = {
    "clean": ([], "rules: 0 violations"),
    "n_plus_19.9": (n_plus(19.9), "tie 19.900 um"),
    "n_plus_diagonal_19.94": ([("Activ", 15, 15, 15.1, 15.1)], "tie 19.94"),
    "n_plus_in_nwell": ([("Activ", 40, 0, 41, 1), ("NWell", 39, -1, 42, 2)], "tie 2.000 um"),
    "metal1_0.23": (pair("Metal1", 0.4, 0.23, 2), "smallest space 0.230 um"),
    "metal1_run_0.99": (pair("Metal1", 0.4, 0.21, 0.99), "rules: 0 violations"),
    "metal1_width_0.3": (pair("Metal1", 0.3, 0.21, 2, other=0.3), "rules: 0 violations"),
    "metal3_0.25": (pair("Metal3", 0.4, 0.25, 2), "smallest space 0.250 um"),
    "metal1_10um_0.65": (pair("Metal1", 10.5, 0.65, 11, other=1), "smallest space 0.650 um"),
    "metal1_run_9.9": (pair("Metal1", 10.5, 0.55, 9.9, other=1), "rules: 0 violations"),
    "metal1_width_9.9": (pair("Metal1", 9.9, 0.55, 11, other=1), "rules: 0 violations"),
    "topmetal2_5.1": (pair("TopMetal2", 6, 5.1, 51, other=2), "smallest space 5.100 um"),
    "topmetal2_run_49.9": (pair("TopMetal2", 6, 4.9, 49.9, other=2), "rules: 0 violations"),
}

VIOLATED = {
    "n_plus_20.1": (n_plus(20.1), "LU.b violation"),
    "n_plus_island_20.1": ([("Activ", 21.1, 0, 22, 1)], "LU.b violation"),
    "n_plus_diagonal_20.08": ([("Activ", 15.1, 15.1, 15.2, 15.2)], "LU.b violation"),
    "tie_without_contact": ([("Activ", 30, 0, 31, 1), ("Activ", 32, 0, 33, 1),
                             ("pSD", 32, 0, 33, 1)], "LU.b violation"),
    "metal1_0.21": (pair("Metal1", 0.4, 0.21, 2), "M1.e violation: space 0.210 um"),
    "metal1_run_1.01": (pair("Metal1", 0.4, 0.21, 1.01), "M1.e violation"),
    "metal1_width_0.31": (pair("Metal1", 0.31, 0.21, 2, other=0.3), "M1.e violation"),
    "metal2_0.23": (pair("Metal2", 0.4, 0.23, 2), "M2.e violation: space 0.230 um"),
    "metal5_0.23": (pair("Metal5", 0.4, 0.23, 2), "M5.e violation"),
    "metal1_10um_0.55": (pair("Metal1", 10.5, 0.55, 11, other=1), "M1.f violation: space 0.550 um"),
    "metal4_10um_0.55": (pair("Metal4", 10.5, 0.55, 11, other=1), "M4.f violation"),
    "topmetal2_4.9": (pair("TopMetal2", 6, 4.9, 51, other=2), "TM2.bR violation: space 4.900 um"),
    "topmetal2_run_50.1": (pair("TopMetal2", 6, 4.9, 50.1, other=2), "TM2.bR violation"),
}


@pytest.mark.parametrize("name", HELD)
def test_held(tmp_path, name):
    boxes, expected = HELD[name]
    result = check(write(tmp_path / "case.gds", BASE + boxes))
    assert result.returncode == 0, result.stdout + result.stderr
    assert expected in result.stdout
    assert "violation:" not in result.stdout


@pytest.mark.parametrize("name", VIOLATED)
def test_violated(tmp_path, name):
    boxes, expected = VIOLATED[name]
    result = check(write(tmp_path / "case.gds", BASE + boxes))
    assert result.returncode == 1, result.stdout + result.stderr
    assert expected in result.stdout
    assert "rules: 1 violation" in result.stdout


def test_farthest_point_is_reported(tmp_path):
    result = check(write(tmp_path / "case.gds", BASE + n_plus(20.1)))
    assert "largest N+ distance to a substrate tie 20.100 um" in result.stdout
    assert "violated" in result.stdout
    assert "over (21.000, 0.000) to (21.100, 1.000)" in result.stdout


def test_no_tie(tmp_path):
    boxes = [box for box in BASE if box[0] != "pSD"]
    result = check(write(tmp_path / "case.gds", boxes))
    assert result.returncode == 1
    assert "LU.b violation: no substrate tie" in result.stdout


def test_cell_by_name(tmp_path):
    path = write(tmp_path / "case.gds", BASE, cell="other")
    assert check(path, "--cell", "other").returncode == 0
    result = check(path, "--cell", "nocell")
    assert result.returncode == 2
    assert "no cell nocell" in result.stderr


def test_missing_file(tmp_path):
    result = check(tmp_path / "missing.gds")
    assert result.returncode == 2
    assert "no such file" in result.stderr
    assert result.stdout == ""


@pytest.mark.parametrize("damage", ["text", "truncated"])
def test_garbled_file(tmp_path, damage):
    path = write(tmp_path / "case.gds", BASE + pair("Metal1", 0.4, 0.23, 2))
    if damage == "text":
        path.write_text("this is no layout\n")
    else:
        path.write_bytes(path.read_bytes()[:200])
    result = check(path)
    assert result.returncode == 2
    assert "cannot be read" in result.stderr
    assert result.stdout == ""


@pytest.mark.parametrize("layer, message", [("Activ", "no Activ"), ("Metal1", "no metal")])
def test_missing_layer(tmp_path, layer, message):
    boxes = [box for box in BASE if box[0] != layer]
    result = check(write(tmp_path / "case.gds", boxes))
    assert result.returncode == 2
    assert message in result.stderr
