import runpy

import klayout.db as db
import pytest

from mosaic_warden import build, tech
from conftest import ROOT
from separation import MeasureError, least, measure, separation, synthetic, too_close

CELL = "mw_dicelatch_1"
SCRIPT = ROOT / "cells" / CELL / f"{CELL}.py"

STORAGE_PAIRS = [("N1", "N2"), ("N2", "N3"), ("N3", "N4"), ("N4", "N1"), ("N1", "N3"), ("N2", "N4")]
PHASE_PAIRS = [(phase, node) for phase in ("P2", "P2B", "P4", "P4B") for node in ("N1", "N2", "N3", "N4")]
PHASE_PAIRS += [(a, b) for a in ("P2", "P2B") for b in ("P4", "P4B")]


def script():
    return runpy.run_path(str(SCRIPT))


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    folder = tmp_path_factory.mktemp("dice")
    with pytest.MonkeyPatch.context() as patch:
        patch.setenv("MOSAIC_ROOT", str(ROOT))
        return build.gds(CELL, folder / f"{CELL}.gds")


def test_width_and_pins(drawn):
    layout = db.Layout()
    layout.read(str(drawn))
    top = layout.top_cell()
    outline = db.Region(top.begin_shapes_rec(layout.layer(*tech.layer("prBoundary.boundary")))).bbox()
    assert outline.width() * layout.dbu == pytest.approx(script()["SITES"] * tech.SITE_WIDTH)
    labels = {s.text_string for s in top.shapes(layout.layer(*tech.layer("li1.label"))).each() if s.is_text()}
    assert {"D", "GATE", "Q"} <= labels
    pins = db.Region(top.shapes(layout.layer(*tech.layer("li1.pin"))))
    assert pins.count() >= 3


def test_storage_nodes_are_kept_apart(drawn):
    measured = measure(drawn, script()["REGIONS"], STORAGE_PAIRS)
    assert too_close(measured) == [], measured


def test_phase_nets_are_kept_from_the_nodes_and_each_other(drawn):
    measured = measure(drawn, script()["REGIONS"], PHASE_PAIRS)
    assert too_close(measured) == [], measured


def test_one_separation_by_hand(drawn):
    # NMOS row: the P2 end of the phase pair's second stack, then the widened D end and TG gate of the chain
    phase_pair_right = 0.695 + 0.25 + 0.15 + 0.265 + 0.085
    node_region_left = 1.715 + 0.265 + 0.33 + 0.15
    assert node_region_left - phase_pair_right == pytest.approx(1.015)
    measured = measure(drawn, script()["REGIONS"], [("P2", "N2")])
    assert measured[("P2", "N2")] == pytest.approx(node_region_left - phase_pair_right)


def test_a_pair_just_under_the_limit_is_caught(tmp_path):
    path = synthetic(tmp_path / "close.gds", [(0.0, 0.3), (1.295, 1.6), (2.6, 2.9)])
    named = {"A": [(0.0, 0.3, "n")], "B": [(1.295, 1.6, "n")], "C": [(2.6, 2.9, "n")]}
    measured = measure(path, named, [("A", "B"), ("B", "C")])
    assert measured == {("A", "B"): pytest.approx(0.995), ("B", "C"): pytest.approx(1.0)}
    assert too_close(measured) == [("A", "B")]


def test_least_picks_the_smaller_in_either_order():
    assert least({("A", "B"): 1.3, ("C", "D"): 1.1}) == (("C", "D"), 1.1)
    assert least({("C", "D"): 1.1, ("A", "B"): 1.3}) == (("C", "D"), 1.1)


def test_separation_takes_the_closer_well_in_either_order():
    dbu = tech.DBU

    def net(n, p):
        return {"n": db.Region(db.Box(n, 0, n + 300, 420)), "p": db.Region(db.Box(p, 2000, p + 300, 2420))}

    near_n, near_p = net(1500, 2000), net(2000, 1500)
    assert separation(net(0, 0), near_n, dbu) == pytest.approx(1.2)
    assert separation(net(0, 0), near_p, dbu) == pytest.approx(1.2)
    assert separation(near_n, net(0, 0), dbu) == pytest.approx(1.2)


def test_a_missing_gds_names_the_file(tmp_path):
    path = tmp_path / "absent.gds"
    with pytest.raises(MeasureError, match="absent.gds"):
        measure(path, {"A": [(0, 1, "n")]}, [])


def test_a_garbled_gds_names_the_file(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x00\x07not a stream")
    with pytest.raises(MeasureError, match="garbled.gds"):
        measure(path, {"A": [(0, 1, "n")]}, [])


def test_a_region_not_in_the_layout_names_the_file(tmp_path):
    path = synthetic(tmp_path / "shifted.gds", [(0.0, 0.3)])
    with pytest.raises(MeasureError, match="shifted.gds.*A"):
        measure(path, {"A": [(0.05, 0.3, "n")]}, [])
