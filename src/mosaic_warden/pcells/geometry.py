"""Drawing primitives shared by our PCells and layout scripts, in um."""

import klayout.db as db

from .. import tech

R = tech.RULES


class LayoutError(ValueError):
    """A PCell request that breaks a device or layout rule."""


def box(x1, y1, x2, y2):
    return db.DBox(tech.snap(x1), tech.snap(y1), tech.snap(x2), tech.snap(y2))


def draw(cell, name, x1, y1, x2, y2):
    if x2 <= x1 or y2 <= y1:
        raise LayoutError(f"empty {name} box ({x1}, {y1}, {x2}, {y2})")
    index = cell.layout().layer(*tech.layer(name))
    cell.shapes(index).insert(box(x1, y1, x2, y2))


def cut_positions(start, stop, size, space, enclose):
    """Centres of as many cuts as fit in [start, stop] with the given enclosure, spread evenly."""
    room = stop - start - 2 * enclose
    if room < size - 1e-9:
        raise LayoutError(f"no room for a {size} um cut in {stop - start:.3f} um")
    pitch = size + space
    count = int((room - size + 1e-9) // pitch) + 1
    span = (count - 1) * pitch
    first = start + (stop - start - span) / 2
    return [tech.snap(first + k * pitch) for k in range(count)]


def cut_column(cell, name, x, y1, y2, enclose):
    """One column of square cuts centred on x between y1 and y2."""
    size = R[f"{name}.size"]
    space = R[f"{name}.space"]
    ys = cut_positions(y1, y2, size, space, enclose)
    for y in ys:
        draw(cell, name, x - size / 2, y - size / 2, x + size / 2, y + size / 2)
    return ys


def pin(cell, net, x1, y1, x2, y2, layer="li1"):
    """A pin shape with its label on the kit's pin purpose, over drawn metal of the same box."""
    draw(cell, f"{layer}.pin", x1, y1, x2, y2)
    index = cell.layout().layer(*tech.layer(f"{layer}.label"))
    centre = box(x1, y1, x2, y2).center()
    cell.shapes(index).insert(db.DText(net, db.DTrans(centre.x, centre.y)))
