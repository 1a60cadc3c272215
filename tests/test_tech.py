import re

import klayout.db as db
import pytest

from mosaic_warden import tech
from conftest import PDK_ROOT


def kit_layer_map():
    text = (PDK_ROOT / "sky130A" / "libs.tech" / "klayout" / "tech" / "sky130A.lyp").read_text()
    entries = re.findall(r"<name>([^<]*)</name>\s*<source>(\d+)/(\d+)@1</source>", text)
    return {(int(layer), int(datatype)) for _, layer, datatype in entries}


def test_layer_map_is_the_whole_kit_map():
    assert set(tech.LAYERS.values()) == kit_layer_map()


def test_layer_lookup():
    assert tech.layer("li1") == (67, 20)
    assert tech.layer("li1.pin") == (67, 16)
    assert tech.layer("licon") == (66, 44)
    assert tech.layer("prBoundary.boundary") == (235, 4)
    with pytest.raises(KeyError, match="nokit"):
        tech.layer("nokit")


def test_snap_and_grid():
    assert tech.snap(0.1234) == 0.125
    assert tech.snap(0.4649) == 0.465
    assert tech.on_grid(0.235)
    assert not tech.on_grid(0.237)


def region(cell, layout, layer):
    return db.Region(cell.begin_shapes_rec(layout.layer(*layer))).merged()


def test_row_bands_match_the_kit_inverter(kit_gds):
    layout = db.Layout()
    layout.read(str(kit_gds))
    cell = layout.cell("sky130_fd_sc_hd__inv_1")
    width = 1.38

    def extent(name):
        box = region(cell, layout, tech.layer(name)).bbox()
        return (round(box.left * layout.dbu, 3), round(box.bottom * layout.dbu, 3),
                round(box.right * layout.dbu, 3), round(box.top * layout.dbu, 3))

    over = tech.ROW["nwell.overhang"]
    assert extent("nwell") == (-over, tech.ROW["nwell"][0], round(width + over, 3), tech.ROW["nwell"][1])
    for name in ("nsdm", "psdm", "hvtp"):
        assert extent(name) == (0, tech.ROW[name][0], width, tech.ROW[name][1])
    rails = region(cell, layout, tech.layer("met1"))
    bottoms = sorted(round(p.bbox().bottom * layout.dbu, 3) for p in rails.each())
    assert bottoms[0] == tech.ROW["rail.met1"][0]
    assert bottoms[-1] == pytest.approx(tech.ROW_HEIGHT + tech.ROW["rail.met1"][0])


def test_plan_keeps_the_contact_rules():
    plan, rules = tech.PLAN, tech.RULES
    half = rules["licon.size"] / 2
    ndiff_top = plan["ndiff.bottom"] + tech.DEVICES[tech.NFET]["w_min"]
    pdiff_bottom = plan["pdiff.top"] - plan["pfet.w_max"]
    # poly licons against the diffusions: 0.19 um to ndiff, 0.235 um to pdiff in Magic's rules
    assert plan["contact.lower"] - half - ndiff_top >= rules["licon.poly_space_diff"] - 1e-9
    assert pdiff_bottom - (plan["contact.upper"] + half) >= 0.235 - 1e-9
    # npc encloses both contact rows and keeps clear of both gate rows
    low, high = plan["npc"]
    assert plan["contact.lower"] - half - low >= rules["licon.npc_enclose"] - 1e-9
    assert high - plan["contact.upper"] - half >= rules["licon.npc_enclose"] - 1e-9
    assert low - ndiff_top >= rules["npc.space_gate"] - 1e-9
    assert pdiff_bottom - high >= rules["npc.space_gate"] - 1e-9
    # the middle li1 track clears the pads of both rows
    assert plan["li.middle"] - plan["contact.lower"] >= rules["li.width"] + rules["li.space"] - 1e-9
    assert plan["contact.upper"] - plan["li.middle"] >= rules["li.width"] + rules["li.space"] - 1e-9
