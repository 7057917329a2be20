import os
import shutil
import struct
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
INLINE = ROOT / "tools" / "svg_inline.awk"


def run(command, **options):
    return subprocess.run(command, capture_output=True, text=True, timeout=120, **options)


def inline(text):
    return run(["awk", "-f", str(INLINE)], input=text)


def test_classes_are_written_inline():
    result = inline((CASES / "classes.svg").read_text())
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert "class=" not in result.stdout
    assert ".l0{" not in result.stdout
    assert "text {font-family: Sans-Serif;}" in lines
    assert '<rect style="fill: #ffffff;stroke: #ffffff;" x="0" y="0" width="20" height="10"/>' \
        in lines
    # a style of the element's own comes after the class style, so it still wins
    assert '<path style="fill: #229900;stroke: #229900;stroke-width: 0.5;fill:none;" ' \
        'd="M2 5 A3 3 0 0 0 8 5"/>' in lines
    assert '<path style="fill: #229900;stroke: #229900;stroke-width: 0.5;" d="M10 2L18 8"/>' \
        '<path style="fill: #ffffff;stroke: #ffffff;" d="M1 1L2 2"/>' in lines


def test_unknown_class_fails():
    text = (CASES / "classes.svg").read_text().replace('class="l4" d=', 'class="l7" d=')
    result = inline(text)
    assert result.returncode != 0
    assert "no style for class l7" in result.stderr


def png_size(path):
    header = path.read_bytes()[:24]
    assert header[:8] == b"\x89PNG\r\n\x1a\n", f"{path} is not a PNG"
    return struct.unpack(">II", header[16:24])


def test_schematic_picture(tmp_path):
    for name in ("xschem", "convert", "make"):
        assert shutil.which(name), f"{name} is not installed"
    home = tmp_path / "home"
    home.mkdir()
    target = tmp_path / "png" / "netlist_cell.png"
    result = run(["make", "-C", str(ROOT), f"SCH_DIR={CASES}", f"PNG_DIR={target.parent}",
                  str(target)], env=dict(os.environ, HOME=str(home)))
    assert result.returncode == 0, f"{result.stdout}\n{result.stderr}"
    width, height = png_size(target)
    assert width > 1000 and height > 400


def test_schematic_picture_fails_without_its_converter(tmp_path):
    home = tmp_path / "home"
    home.mkdir()
    target = tmp_path / "png" / "netlist_cell.png"
    result = run(["make", "-C", str(ROOT), f"SCH_DIR={CASES}", f"PNG_DIR={target.parent}",
                  "CONVERT=false", str(target)], env=dict(os.environ, HOME=str(home)))
    assert result.returncode != 0
    assert not target.exists()
