"""Row frame, supply rails and well taps on the kit's unithd row conventions."""

from .. import tech
from .geometry import LayoutError, cut_column, cut_positions, draw, pin

R = tech.RULES
ROW = tech.ROW


def _band(y1, y2, mirrored, base):
    """A band of a VGND-bottom row, flipped about the row's middle in a mirrored row."""
    if mirrored:
        y1, y2 = tech.ROW_HEIGHT - y2, tech.ROW_HEIGHT - y1
    return base + y1, base + y2


def draw_rails(cell, width, rows=1, labels=True):
    """met1 rails over li1 rails, joined by mcons on the site grid."""
    height = rows * tech.ROW_HEIGHT
    if width <= 0:
        raise LayoutError("a row cell needs a width of at least one site")
    sites = round(width / tech.SITE_WIDTH)
    for k in range(rows + 1):
        y = k * tech.ROW_HEIGHT
        draw(cell, "met1", 0, y + ROW["rail.met1"][0], width, y + ROW["rail.met1"][1])
        draw(cell, "li1", 0, y + ROW["rail.li1"][0], width, y + ROW["rail.li1"][1])
        half = R["mcon.size"] / 2
        for s in range(sites):
            x = tech.SITE_WIDTH / 2 + s * tech.SITE_WIDTH
            draw(cell, "mcon", x - half, y - half, x + half, y + half)
        if labels:
            net = "VGND" if k % 2 == 0 else "VPWR"
            pin(cell, net, 0, y + ROW["rail.met1"][0], width, y + ROW["rail.met1"][1], layer="met1")
            # body pins as the kit labels them: VNB on the substrate under VGND, VPB on the n-well under VPWR
            body, layer = ("VNB", "pwell") if net == "VGND" else ("VPB", "nwell")
            x = tech.SITE_WIDTH / 2
            pin(cell, body, x - half, y - half, x + half, y + half, layer=layer)
    return height


def draw_row(cell, sites, rows=1, labels=True):
    """Outline, standard-cell area, wells, implants, npc and rails of a cell `sites` wide.

    A second row is the first one mirrored about y = 2.72, so it shares the VPWR rail.
    """
    if not isinstance(sites, int) or isinstance(sites, bool) or sites < 1:
        raise LayoutError(f"sites must be a whole number of at least 1, not {sites!r}")
    if rows not in (1, 2):
        raise LayoutError(f"rows must be 1 or 2, not {rows!r}")
    width = sites * tech.SITE_WIDTH
    height = rows * tech.ROW_HEIGHT
    draw(cell, "prBoundary.boundary", 0, 0, width, height)
    draw(cell, "areaid.standardc", 0, 0, width, height)

    over = ROW["nwell.overhang"]
    bands = {"nwell": ROW["nwell"], "nsdm": ROW["nsdm"], "psdm": ROW["psdm"], "hvtp": ROW["hvtp"],
             "npc": tech.PLAN["npc"]}
    for name, band in bands.items():
        spans = [_band(*band, k % 2 == 1, k * tech.ROW_HEIGHT) for k in range(rows)]
        left, right = (-over, width + over) if name == "nwell" else (0, width)
        for y1, y2 in _merged(spans):
            draw(cell, name, left, y1, right, y2)
    draw_rails(cell, width, rows, labels)
    return width, height


def _merged(spans):
    """Touching or overlapping y spans joined, so that the shared n-well of a double row is one piece."""
    out = []
    for y1, y2 in sorted(spans):
        if out and y1 <= out[-1][1] + 1e-9:
            out[-1] = (out[-1][0], max(out[-1][1], y2))
        else:
            out.append((y1, y2))
    return out


def draw_tap(cell, kind, x1, y1, x2, y2):
    """A substrate (ptap) or well (ntap) tap with one licon column, li1 over it, its implant
    and, for an ntap, the n-well around it."""
    if kind not in ("ptap", "ntap"):
        raise LayoutError(f"tap kind must be ptap or ntap, not {kind!r}")
    draw(cell, "tap", x1, y1, x2, y2)
    x = (x1 + x2) / 2
    ys = cut_column(cell, "licon", x, y1, y2, R["licon.diff_enclose_pair"])
    half = R["li.width"] / 2
    reach = R["licon.size"] / 2 + R["li.enclose_licon_pair"]
    draw(cell, "li1", x - half, min(y1, ys[0] - reach), x + half, max(y2, ys[-1] + reach))
    implant = R["tap.enclose_implant"]
    draw(cell, "psdm" if kind == "ptap" else "nsdm", x1 - implant, y1 - implant, x2 + implant, y2 + implant)
    if kind == "ntap":
        well = R["nwell.enclose_ntap"]
        draw(cell, "nwell", x1 - well, y1 - well, x2 + well, y2 + well)
    return ys


# enclosure of each cut by the layers it joins
CUTS = {
    "licon": "licon.diff_enclose_pair",
    "mcon": "met1.enclose_mcon_pair",
    "via": "met1.enclose_via_pair",
}


def draw_contact_array(cell, cut, x1, y1, x2, y2, below=None, above=None):
    """A grid of licon, mcon or via cuts filling a box, with the layers it joins drawn over the box."""
    if cut not in CUTS:
        raise LayoutError(f"cut must be one of {', '.join(CUTS)}, not {cut!r}")
    enclose = R[CUTS[cut]]
    size, space = R[f"{cut}.size"], R[f"{cut}.space"]
    for x in cut_positions(x1, x2, size, space, enclose):
        cut_column(cell, cut, x, y1, y2, enclose)
    for name in (below, above):
        if name:
            draw(cell, name, x1, y1, x2, y2)
