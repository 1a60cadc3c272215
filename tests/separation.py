"""Drawn separation between the source and drain regions of named nets, read from a built GDS."""

import math

import klayout.db as db

from mosaic_warden import tech

LIMIT = 1.0
SEARCH = 20.0


class MeasureError(RuntimeError):
    pass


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
    of the GDS, and the net's other regions are found through licon, li1, mcon, met1, via
    and met2, so that a net carried between the rows of a double-height cell stays one net.
    """
    layout = read(path)
    top = layout.top_cells()[0]
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))

    def layer(name):
        return l2n.make_layer(layout.layer(*tech.layer(name)), name.replace(".", "_"))

    diff, poly, licon, li1, mcon, met1, via, met2 = (
        layer(n) for n in ("diff", "poly", "licon", "li1", "mcon", "met1", "via", "met2"))
    nsdm, psdm = layer("nsdm"), layer("psdm")
    wells = {"n": (diff - poly) & nsdm, "p": (diff - poly) & psdm}
    for well, region in wells.items():
        l2n.register(region, f"{well}sd")
        l2n.connect(region)
        l2n.connect(region, licon)
    for region in (poly, licon, li1, mcon, met1, via, met2):
        l2n.connect(region)
    l2n.connect(poly, licon)
    l2n.connect(licon, li1)
    l2n.connect(li1, mcon)
    l2n.connect(mcon, met1)
    l2n.connect(met1, via)
    l2n.connect(via, met2)
    l2n.extract_netlist()

    dbu = layout.dbu
    found = {}
    for name, boxes in named.items():
        nets = set()
        for box in boxes:
            x1, x2, well = box[:3]
            match = [p for p in wells[well].each()
                     if p.bbox().left == round(x1 / dbu) and p.bbox().right == round(x2 / dbu)]
            # a double-height cell can hold the same extent in both rows, so a y inside the region picks one
            if len(box) > 3:
                match = [p for p in match if p.bbox().bottom <= round(box[3] / dbu) <= p.bbox().top]
            if not match:
                raise MeasureError(f"{path}: no {well}-type source/drain region of {name} from x = {x1} to {x2}")
            if len(match) > 1:
                raise MeasureError(f"{path}: {len(match)} {well}-type regions run from x = {x1} to {x2}; "
                                   f"give a y for {name}")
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


def synthetic(path, boxes, rows=(0.0,)):
    """A flat GDS of n-type diffusion boxes, each with its own licon and li1, repeated at each row offset."""
    layout = db.Layout()
    layout.dbu = tech.DBU
    cell = layout.create_cell("case")
    for base in rows:
        for x1, x2 in boxes:
            for name in ("diff", "li1"):
                cell.shapes(layout.layer(*tech.layer(name))).insert(db.DBox(x1, base + 0.235, x2, base + 0.655))
            middle = (x1 + x2) / 2
            cell.shapes(layout.layer(*tech.layer("licon"))).insert(
                db.DBox(middle - 0.085, base + 0.36, middle + 0.085, base + 0.53))
        cell.shapes(layout.layer(*tech.layer("nsdm"))).insert(db.DBox(-1, base - 0.19, 20, base + 1.015))
    layout.write(str(path))
    return path
