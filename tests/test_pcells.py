import klayout.db as db
import pytest

from mosaic_warden import tech
from mosaic_warden.pcells import LayoutError, place
from mosaic_warden.pcells.mos import layout_plan


@pytest.fixture
def layout():
    layout = db.Layout()
    layout.dbu = tech.DBU
    return layout


def area_um2(cell, layout, *names):
    regions = [db.Region(cell.begin_shapes_rec(layout.layer(*tech.layer(n)))) for n in names]
    result = regions[0]
    for other in regions[1:]:
        result = result & other
    return result.area() * layout.dbu ** 2


@pytest.mark.parametrize("device,w", [(tech.NFET, 0.415), (tech.PFET, 0.415), (tech.NFET, 0.425), (tech.PFET, 1.005)])
def test_width_just_past_a_device_limit_is_refused(layout, device, w):
    with pytest.raises(LayoutError, match="W ="):
        place(layout, "Mos", device=device, w=w, fingers=1)


@pytest.mark.parametrize("device,w", [(tech.NFET, 0.42), (tech.PFET, 0.42), (tech.PFET, 1.0)])
def test_width_at_a_device_limit_is_drawn(layout, device, w):
    assert place(layout, "Mos", device=device, w=w, fingers=1) is not None


@pytest.mark.parametrize("device", [tech.NFET, tech.PFET])
@pytest.mark.parametrize("l", [0.145, 0.155, 0.2, 0.55])
def test_length_off_the_model_bins_is_refused(layout, device, l):
    with pytest.raises(LayoutError, match="L ="):
        place(layout, "Mos", device=device, w=0.42, l=l, fingers=1)


def test_layout_plan_refuses_a_length_off_the_bins():
    with pytest.raises(LayoutError, match="L ="):
        layout_plan(1, "cc", l=0.2)


@pytest.mark.parametrize("device", [tech.NFET, tech.PFET])
@pytest.mark.parametrize("l", tech.LENGTHS)
def test_every_bin_length_is_drawn(layout, device, l):
    assert place(layout, "Mos", device=device, w=0.42, l=l, fingers=1) is not None


def poly_boxes(cell, layout):
    gates = db.Region(cell.begin_shapes_rec(layout.layer(*tech.layer("poly")))).merged()
    return sorted((p.bbox() for p in gates.each()), key=lambda box: box.left)


def test_long_gate_is_drawn_at_its_length(layout):
    cell = place(layout, "Mos", device=tech.PFET, w=0.55, l=0.5, fingers=2, contacts="cuc")
    boxes = poly_boxes(cell, layout)
    assert [box.width() * layout.dbu for box in boxes] == pytest.approx([0.5, 0.5])
    # two gates of 0.55 x 0.5
    assert area_um2(cell, layout, "poly", "diff") == pytest.approx(0.55, abs=1e-6)


@pytest.mark.parametrize("fingers", [0, -1])
def test_finger_count_below_one_is_refused(layout, fingers):
    with pytest.raises(LayoutError, match="fingers"):
        place(layout, "Mos", device=tech.NFET, w=0.42, fingers=fingers)


@pytest.mark.parametrize("params,message", [
    ({"w": 0.42, "fingers": 1}, "missing parameters \\['device'\\]"),
    ({"device": tech.NFET, "fingers": 1}, "missing parameters \\['w'\\]"),
    ({"device": tech.NFET, "w": "0.42x", "fingers": 1}, "w must be a number"),
    ({"device": tech.NFET, "w": 0.42, "fingers": 1.5}, "fingers must be a whole number"),
    ({"device": "nokit_nfet", "w": 0.42, "fingers": 1}, "unknown device"),
    ({"device": tech.NFET, "w": 0.42, "fingers": 2, "contacts": "cxc"}, "contacts"),
    ({"device": tech.NFET, "w": 0.42, "fingers": 2, "extra": "0 0.1"}, "extra"),
    ({"device": tech.NFET, "w": 0.42, "fingers": 1, "width": 1.0}, "unknown parameters"),
])
def test_missing_or_garbled_parameter_fails(layout, params, message):
    with pytest.raises(LayoutError, match=message):
        place(layout, "Mos", **params)


def test_other_pcells_refuse_garbled_requests(layout):
    with pytest.raises(LayoutError, match="sites"):
        place(layout, "Row", sites=0)
    with pytest.raises(LayoutError, match="missing"):
        place(layout, "Row")
    with pytest.raises(LayoutError, match="ptap or ntap"):
        place(layout, "Tap", kind="nokit")
    with pytest.raises(LayoutError, match="no room"):
        place(layout, "ContactArray", cut="mcon", width=0.2, height=0.29)
    with pytest.raises(LayoutError, match="no PCell"):
        place(layout, "Resistor")


@pytest.mark.parametrize("device,w,fingers,expected", [
    # W x L x fingers: 0.42 x 0.15 x 3, 0.55 x 0.15 x 2 and 1.0 x 0.15 x 1
    (tech.NFET, 0.42, 3, 0.189),
    (tech.PFET, 0.55, 2, 0.165),
    (tech.PFET, 1.0, 1, 0.15),
])
def test_drawn_gate_area_is_w_times_l_times_fingers(layout, device, w, fingers, expected):
    cell = place(layout, "Mos", device=device, w=w, fingers=fingers, contacts="c" + "u" * (fingers - 1) + "c")
    assert area_um2(cell, layout, "poly", "diff") == pytest.approx(expected, abs=1e-6)


def test_contacted_gate_pitch(layout):
    cell = place(layout, "Mos", device=tech.NFET, w=0.42, fingers=2)
    lefts = [box.left * layout.dbu for box in poly_boxes(cell, layout)]
    # licon 0.17 um with 0.055 um to each gate
    assert lefts[1] - lefts[0] == pytest.approx(0.43)


@pytest.mark.parametrize("l", [0.35, 0.5])
def test_contacted_pitch_grows_by_the_length(layout, l):
    cell = place(layout, "Mos", device=tech.PFET, w=0.55, l=l, fingers=2)
    lefts = [box.left * layout.dbu for box in poly_boxes(cell, layout)]
    # the 0.28 um contacted region between the gates stays, whatever the length
    assert lefts[1] - lefts[0] == pytest.approx(0.28 + l)
    regions, gates, length = layout_plan(2, "", l=l)
    assert gates[1] - gates[0] == pytest.approx(0.28 + l)
    assert length == pytest.approx(layout_plan(2, "")[2] + 2 * (l - 0.15))


def test_row_frame_bands(layout):
    cell = place(layout, "Row", sites=3)
    width = 3 * tech.SITE_WIDTH
    outline = db.Region(cell.begin_shapes_rec(layout.layer(*tech.layer("prBoundary.boundary")))).bbox()
    assert outline.width() * layout.dbu == pytest.approx(width)
    assert outline.height() * layout.dbu == pytest.approx(tech.ROW_HEIGHT)
    mcons = db.Region(cell.begin_shapes_rec(layout.layer(*tech.layer("mcon"))))
    assert mcons.count() == 2 * 3


def test_double_row_shares_the_middle_rail(layout):
    cell = place(layout, "Row", sites=2, rows=2)
    nwell = db.Region(cell.begin_shapes_rec(layout.layer(*tech.layer("nwell"))))
    # drawn as one piece, not two that happen to overlap
    assert nwell.count() == 1
    box = nwell.bbox()
    assert box.bottom * layout.dbu == pytest.approx(tech.ROW["nwell"][0])
    assert box.top * layout.dbu == pytest.approx(2 * tech.ROW_HEIGHT - tech.ROW["nwell"][0])
    assert box.left * layout.dbu == pytest.approx(-tech.ROW["nwell.overhang"])


def spans(cell, layout, name):
    """(bottom, top) of each merged piece of a layer, in um, lowest first."""
    region = db.Region(cell.begin_shapes_rec(layout.layer(*tech.layer(name)))).merged()
    return sorted((round(p.bbox().bottom * layout.dbu, 4), round(p.bbox().top * layout.dbu, 4))
                  for p in region.each())


def test_double_row_outline_and_rails(layout):
    cell = place(layout, "Row", sites=3, rows=2)
    width = 3 * tech.SITE_WIDTH
    height = 2 * tech.ROW_HEIGHT
    for name in ("prBoundary.boundary", "areaid.standardc"):
        box = db.Region(cell.begin_shapes_rec(layout.layer(*tech.layer(name)))).bbox()
        assert (box.left, box.bottom) == (0, 0)
        assert (box.width() * layout.dbu, box.height() * layout.dbu) == pytest.approx((width, height))
    rails = db.Region(cell.begin_shapes_rec(layout.layer(*tech.layer("met1.pin")))).merged()
    boxes = sorted((p.bbox() for p in rails.each()), key=lambda box: box.bottom)
    assert [box.center().y * layout.dbu for box in boxes] == pytest.approx([0, tech.ROW_HEIGHT, height])
    assert all(box.width() * layout.dbu == pytest.approx(width) for box in boxes)
    assert spans(cell, layout, "met1") == [(-0.24, 0.24), (2.48, 2.96), (5.2, 5.68)]
    assert spans(cell, layout, "li1") == [(-0.085, 0.085), (2.635, 2.805), (5.355, 5.525)]
    labels = db.Texts(cell.begin_shapes_rec(layout.layer(*tech.layer("met1.label"))))
    named = sorted((t.y * layout.dbu, t.string) for t in labels.each())
    assert [net for _, net in named] == ["VGND", "VPWR", "VGND"]


@pytest.mark.parametrize("name", ["nsdm", "psdm", "hvtp", "npc"])
def test_double_row_bands_are_mirrored_about_the_middle(layout, name):
    cell = place(layout, "Row", sites=2, rows=2)
    pieces = spans(cell, layout, name)
    mirrored = sorted((round(2 * tech.ROW_HEIGHT - top, 4), round(2 * tech.ROW_HEIGHT - bottom, 4))
                      for bottom, top in pieces)
    assert pieces == mirrored
    # the lower half is the single row's band
    band = tech.PLAN["npc"] if name == "npc" else tech.ROW[name]
    assert pieces[0][0] == pytest.approx(band[0])


def test_double_row_keeps_the_n_implant_off_the_middle(layout):
    cell = place(layout, "Row", sites=2, rows=2)
    assert spans(cell, layout, "nsdm") == [(-0.19, 1.015), (4.425, 5.63)]
    assert spans(cell, layout, "psdm") == [(1.355, 4.085)]


@pytest.mark.parametrize("rows", [0, 3])
def test_row_count_past_two_is_refused(layout, rows):
    with pytest.raises(LayoutError, match="rows must be 1 or 2"):
        place(layout, "Row", sites=2, rows=rows)


def count(cell, layout, name):
    return db.Region(cell.begin_shapes_rec(layout.layer(*tech.layer(name)))).count()


@pytest.mark.parametrize("cut,width,height,cuts", [
    # licon 0.17 at 0.17 spacing with 0.06 enclosure: (0.29 + 0.34) holds two across
    ("licon", 0.63, 0.29, 2),
    ("mcon", 0.29, 0.29, 1),
    ("mcon", 0.65, 0.65, 4),
    ("via", 0.32, 0.32, 1),
])
def test_contact_array_fills_its_box(layout, cut, width, height, cuts):
    cell = place(layout, "ContactArray", cut=cut, width=width, height=height)
    assert count(cell, layout, cut) == cuts


@pytest.mark.parametrize("kind,implant", [("ptap", "psdm"), ("ntap", "nsdm")])
def test_tap_draws_its_implant_and_well(layout, kind, implant):
    cell = place(layout, "Tap", kind=kind, width=0.29, height=0.75)
    assert count(cell, layout, "licon") == 2
    assert count(cell, layout, implant) == 1
    assert count(cell, layout, "nwell") == (1 if kind == "ntap" else 0)


def test_row_cell_keeps_pmos_under_the_contact_row():
    from mosaic_warden.pcells.cell import RowCell

    cell = RowCell("mw_case_1", 4)
    assert cell.pmos(0.135, 1, w=tech.PLAN["pfet.w_max"]) == (1.935, 2.485)
    with pytest.raises(LayoutError, match="upper contact row"):
        cell.pmos(0.135, 1, w=tech.PLAN["pfet.w_max"] + 0.005)


def test_row_cell_passes_the_length_on():
    from mosaic_warden.pcells.cell import RowCell

    cell = RowCell("mw_case_1", 4)
    cell.nmos(0.135, 1, l=0.35)
    cell.pmos(0.135, 1, w=0.55, l=0.5)
    top = cell.finish()
    gates = db.Region(top.begin_shapes_rec(cell.layout.layer(*tech.layer("poly")))) & \
        db.Region(top.begin_shapes_rec(cell.layout.layer(*tech.layer("diff"))))
    widths = sorted(p.bbox().width() * cell.layout.dbu for p in gates.each())
    assert widths == pytest.approx([0.35, 0.5])
    with pytest.raises(LayoutError, match="L ="):
        cell.nmos(0.135, 1, l=0.2)


def diffusion_spans(top, layout, device_layer):
    region = db.Region(top.begin_shapes_rec(layout.layer(*tech.layer("diff")))) & \
        db.Region(top.begin_shapes_rec(layout.layer(*tech.layer(device_layer))))
    return sorted((round(p.bbox().bottom * layout.dbu, 4), round(p.bbox().top * layout.dbu, 4))
                  for p in region.merged().each())


def test_row_cell_mirrors_fingers_into_the_upper_row():
    from mosaic_warden.pcells.cell import RowCell

    cell = RowCell("mw_case_1", 6, rows=2)
    assert cell.nmos(0.135, 1, row=1) == pytest.approx((4.785, 5.205))
    assert cell.pmos(0.135, 1, w=0.55, row=1) == pytest.approx((2.955, 3.505))
    cell.nmos(1.5, 2)
    cell.pmos(1.5, 2, w=0.55)
    top = cell.finish()
    assert diffusion_spans(top, cell.layout, "nsdm") == [(0.235, 0.655), (4.785, 5.205)]
    assert diffusion_spans(top, cell.layout, "psdm") == [(1.935, 2.485), (2.955, 3.505)]
    # every upper gate crosses its diffusion from the contact row's side
    poly = db.Region(top.begin_shapes_rec(cell.layout.layer(*tech.layer("poly"))))
    upper = [p.bbox() for p in poly.merged().each() if p.bbox().bottom * cell.layout.dbu > 4]
    assert upper and all(box.bottom * cell.layout.dbu == pytest.approx(4.785 - 0.13) for box in upper)
    assert cell.level(tech.PLAN["contact.lower"], row=1) == pytest.approx(4.51)


def test_row_cell_refuses_a_row_it_does_not_have():
    from mosaic_warden.pcells.cell import RowCell

    with pytest.raises(LayoutError, match="no row 1"):
        RowCell("mw_case_1", 4).nmos(0.135, 1, row=1)
    with pytest.raises(LayoutError, match="no row 2"):
        RowCell("mw_case_1", 4, rows=2).pmos(0.135, 1, row=2)
