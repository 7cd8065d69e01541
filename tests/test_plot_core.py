"""plot_core: a PNG of small cells drawn here, within its size, with true text; a missing cell
fails."""

from __future__ import annotations

import os
import struct
import subprocess
import sys
from pathlib import Path

import klayout.db as kdb
import pytest

from wavegen import ROOT

SCRIPT = ROOT / "layout" / "plot_core.py"
LYP = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"


@pytest.fixture(autouse=True)
def kit_layers():
    """the picture needs the kit's layer properties: without them every test here fails"""
    assert LYP.is_file(), f"no layer properties of the kit at {LYP} (is PDK_ROOT set?)"


def block(path, name, w, h):
    ly = kdb.Layout()
    ly.dbu = 0.001
    top = ly.create_cell(name)
    top.shapes(ly.layer(1, 0)).insert(kdb.DBox(0, 0, w, h))
    top.shapes(ly.layer(8, 0)).insert(kdb.DBox(0.5, 0.5, w - 0.5, 1.0))
    ly.write(str(path))
    return path


def plot(out, *gds):
    return subprocess.run([sys.executable, str(SCRIPT), "-o", str(out), *map(str, gds)],
                          cwd=ROOT, capture_output=True, text=True, timeout=120)


def chunks(path):
    data, pos, out = path.read_bytes(), 8, []
    while pos < len(data):
        n, kind = struct.unpack(">I4s", data[pos:pos + 8])
        out.append((kind, data[pos + 8:pos + 8 + n]))
        pos += 12 + n
    return out


def test_png_of_two_cells(tmp_path):
    a = block(tmp_path / "a.gds", "blk_a", 40.0, 20.0)
    b = block(tmp_path / "b.gds", "blk_b", 25.0, 10.0)
    out = tmp_path / "core.png"
    r = plot(out, a, b)
    assert r.returncode == 0, r.stderr
    assert 0 < out.stat().st_size < 300_000
    parts = chunks(out)
    assert parts[0][0] == b"IHDR"
    w, h = struct.unpack(">II", parts[0][1][:8])
    assert w <= 1200 and h <= 600 and (w == 1200 or h == 600)
    text = dict(body.split(b"\0", 1) for kind, body in parts if kind == b"tEXt")
    assert text[b"Title"].endswith(b"blk_a, blk_b")
    assert b"blk_a  40.0 x 20.0 um" in text[b"Description"]
    assert b"blk_b  25.0 x 10.0 um" in text[b"Description"]


def test_missing_cell_fails(tmp_path):
    a = block(tmp_path / "a.gds", "blk_a", 40.0, 20.0)
    out = tmp_path / "core.png"
    r = plot(out, a, tmp_path / "cb_corr.gds")
    assert r.returncode == 1 and r.stdout == ""
    assert len(r.stderr.splitlines()) == 1 and "no such file" in r.stderr
    assert not out.exists()
