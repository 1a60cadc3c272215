import math
import runpy

import klayout.db as db
import pytest

from mosaic_warden import build, tech
from conftest import ROOT

CELL = "mw_dicelatch_1"
SCRIPT = ROOT / "cells" / CELL / f"{CELL}.py"
LIMIT = 1.0
SEARCH = 20.0

STORAGE_PAIRS = [("N1", "N2"), ("N2", "N3"), ("N3", "N4"), ("N4", "N1"), ("N1", "N3"), ("N2", "N4")]
PHASE_PAIRS = [(phase, node) for phase in ("P2", "P2B", "P4", "P4B") for node in ("N1", "N2", "N3", "N4")]
PHASE_PAIRS += [(a, b) for a in ("P2", "P2B") for b in ("P4", "P4B")]


class MeasureError(RuntimeError):
    pass


def script():
    return runpy.run_path(str(SCRIPT))


def read(path):
    if not path.is_file():
        raise MeasureError(f"{path}: no such GDS")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise MeasureError(f"{path}: not a readable GDS ({error})") from error
    if len(layout.top_cells()) != 1:
        raise MeasureError(f"{path}: expected one top cell, found {len(layout.top_cells())}")
    return layout


def node_regions(path, named):
    """Source and drain regions (diffusion less poly) of each named net, by well.

    The layout script's coordinates name one region of each net. Each must match a shape
    of the GDS, and the net's other regions are found through licon, li1, mcon and met1.
    """
    layout = read(path)
    top = layout.top_cells()[0]
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))

    def layer(name):
        return l2n.make_layer(layout.layer(*tech.layer(name)), name.replace(".", "_"))

    diff, poly, licon, li1, mcon, met1 = (layer(n) for n in ("diff", "poly", "licon", "li1", "mcon", "met1"))
    nsdm, psdm = layer("nsdm"), layer("psdm")
    wells = {"n": (diff - poly) & nsdm, "p": (diff - poly) & psdm}
    for well, region in wells.items():
        l2n.register(region, f"{well}sd")
        l2n.connect(region)
        l2n.connect(region, licon)
    for region in (poly, licon, li1, mcon, met1):
        l2n.connect(region)
    l2n.connect(poly, licon)
    l2n.connect(licon, li1)
    l2n.connect(li1, mcon)
    l2n.connect(mcon, met1)
    l2n.extract_netlist()

    dbu = layout.dbu
    found = {}
    for name, boxes in named.items():
        nets = set()
        for x1, x2, well in boxes:
            match = [p for p in wells[well].each()
                     if p.bbox().left == round(x1 / dbu) and p.bbox().right == round(x2 / dbu)]
            if not match:
                raise MeasureError(f"{path}: no {well}-type source/drain region of {name} from x = {x1} to {x2}")
            centre = match[0].bbox().center()
            net = l2n.probe_net(wells[well], db.DPoint(centre.x * dbu, centre.y * dbu))
            if net is None:
                raise MeasureError(f"{path}: region of {name} at x = {x1} is on no net")
            nets.add(net.cluster_id)
            found.setdefault(name, net)
        if len(nets) != 1:
            raise MeasureError(f"{path}: the regions given for {name} lie on {len(nets)} nets")
    clusters = [net.cluster_id for net in found.values()]
    if len(set(clusters)) != len(clusters):
        raise MeasureError(f"{path}: two of {', '.join(found)} are one net")
    return {name: {well: l2n.shapes_of_net(net, region, True) for well, region in wells.items()}
            for name, net in found.items()}, dbu


def separation(a, b, dbu):
    """Least distance in um between two nets' regions, n to n and p to p."""
    least = math.inf
    for well in ("n", "p"):
        if a[well].is_empty() or b[well].is_empty():
            continue
        pairs = a[well].separation_check(b[well], round(SEARCH / dbu))
        least = min([least] + [pair.distance() * dbu for pair in pairs.each()])
    return round(least, 4)


def least(measured):
    return min(measured.items(), key=lambda item: item[1])


def too_close(measured, limit=LIMIT):
    return sorted(pair for pair, value in measured.items() if value < limit - 1e-9)


def measure(path, named, pairs):
    regions, dbu = node_regions(path, named)
    return {pair: separation(regions[pair[0]], regions[pair[1]], dbu) for pair in pairs}


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    folder = tmp_path_factory.mktemp("dice")
    with pytest.MonkeyPatch.context() as patch:
        patch.setenv("MOSAIC_ROOT", str(ROOT))
        return build.gds(CELL, folder / f"{CELL}.gds")


def synthetic(path, boxes):
    """A flat GDS of n-type diffusion boxes, each with its own licon and li1."""
    layout = db.Layout()
    layout.dbu = tech.DBU
    cell = layout.create_cell("case")
    for x1, x2 in boxes:
        for name in ("diff", "li1"):
            cell.shapes(layout.layer(*tech.layer(name))).insert(db.DBox(x1, 0.235, x2, 0.655))
        middle = (x1 + x2) / 2
        cell.shapes(layout.layer(*tech.layer("licon"))).insert(db.DBox(middle - 0.085, 0.36, middle + 0.085, 0.53))
    cell.shapes(layout.layer(*tech.layer("nsdm"))).insert(db.DBox(-1, -0.19, 20, 1.015))
    layout.write(str(path))
    return path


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
