import re
import tomllib

import klayout.db as db
import pytest

from mosaic_warden import build, tech
from conftest import CELLS, ROOT


def shapes(layout, cell, name):
    return db.Region(cell.begin_shapes_rec(layout.layer(*tech.layer(name))))


@pytest.mark.parametrize("cell_name", CELLS)
def test_gds_is_flat_and_on_the_row(built_cells, cell_name):
    layout = db.Layout()
    layout.read(str(built_cells[cell_name]))
    assert [c.name for c in layout.each_cell()] == [cell_name]
    cell = layout.top_cell()
    outline = shapes(layout, cell, "prBoundary.boundary").bbox()
    assert outline.left == 0 and outline.bottom == 0
    assert (outline.width() * layout.dbu / tech.SITE_WIDTH) == pytest.approx(round(outline.width() * layout.dbu / tech.SITE_WIDTH))
    site = tomllib.loads((ROOT / "cells" / cell_name / "cell.toml").read_text())["site"]
    rows = 2 if site == tech.DOUBLE_SITE else 1
    assert outline.height() * layout.dbu == pytest.approx(rows * tech.ROW_HEIGHT)
    area = shapes(layout, cell, "areaid.standardc")
    assert area.bbox() == outline
    grid = round(tech.GRID / layout.dbu)
    for index in layout.layer_indexes():
        for polygon in db.Region(cell.shapes(index)).each():
            assert all(p.x % grid == 0 and p.y % grid == 0 for p in polygon.each_point_hull())


def devices(cell_name):
    text = (ROOT / "cells" / cell_name / f"{cell_name}.cdl").read_text()
    return re.findall(r"^X\S+\s.*?(sky130_fd_pr__\S+)\s+w=(\S+)\s+l=(\S+)", text, re.M)


@pytest.mark.parametrize("cell_name", CELLS)
def test_schematic_devices_keep_the_finger_rules(cell_name):
    found = devices(cell_name)
    assert found
    for model, w, l in found:
        assert any(abs(float(l) - allowed) < 1e-9 for allowed in tech.LENGTHS), l
        if model == "sky130_fd_pr__nfet_01v8":
            assert float(w) == 0.42
        else:
            assert model == "sky130_fd_pr__pfet_01v8_hvt"
            assert float(w) >= 0.42


@pytest.mark.parametrize("cell_name", CELLS)
def test_views_name_the_pins_of_the_definition(cell_name):
    data = tomllib.loads((ROOT / "cells" / cell_name / "cell.toml").read_text())
    pins = set(data["pins"]) | set(build.SUPPLIES)
    cdl = (ROOT / "cells" / cell_name / f"{cell_name}.cdl").read_text()
    subckt = re.search(rf"^\.SUBCKT {cell_name} (.*)$", cdl, re.M).group(1).split()
    assert set(subckt) == pins
    verilog = (ROOT / "cells" / cell_name / f"{cell_name}.v").read_text()
    header = re.search(rf"module {cell_name} \(([^)]*)\)", verilog).group(1)
    assert {p.strip() for p in header.split(",")} == pins
    for pin, direction in data["pins"].items():
        assert re.search(rf"^\s*{direction} {pin};", verilog, re.M)
    lef = (ROOT / "lef" / f"{cell_name}.lef").read_text()
    for pin, direction in data["pins"].items():
        block = re.search(rf"PIN {pin}\n(.*?)END {pin}", lef, re.S).group(1)
        assert f"DIRECTION {direction.upper()} ;" in block
