import os
import struct
import sys

import klayout.db as db
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import layout_png  # noqa: E402


def write_gds(path, width_um, height_um):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    metal = layout.layer(68, 20)
    top.shapes(metal).insert(db.DBox(0, 0, width_um, height_um))
    layout.write(str(path))


def png_size(path):
    data = path.read_bytes()
    assert data[:8] == b"\x89PNG\r\n\x1a\n"
    return struct.unpack(">II", data[16:24])


def test_picture_keeps_the_aspect_ratio(tmp_path):
    gds, png = tmp_path / "wide.gds", tmp_path / "wide.png"
    write_gds(gds, 400, 100)
    layout_png.render(str(gds), str(png), width=800)
    assert png_size(png) == (800, 200)


def test_tall_cell_is_taller_than_wide(tmp_path):
    gds, png = tmp_path / "tall.gds", tmp_path / "tall.png"
    write_gds(gds, 100, 300)
    layout_png.render(str(gds), str(png), width=400)
    width, height = png_size(png)
    assert (width, height) == (400, 1200)


def test_missing_layout_fails(tmp_path):
    with pytest.raises(Exception):
        layout_png.render(str(tmp_path / "none.gds"), str(tmp_path / "none.png"))
