"""MOS finger stack: one diffusion strip crossed by gate fingers."""

from .. import tech
from .geometry import LayoutError, cut_column, draw

R = tech.RULES

# source and drain lengths along the strip
END_CONTACTED = R["licon.diff_enclose"] + R["licon.size"] + R["licon.space_gate"]
END_PLAIN = R["diff.extend_gate"]
INNER_CONTACTED = R["licon.size"] + 2 * R["licon.space_gate"]
# the kit's own stacks keep 0.27 um between series gates
INNER_PLAIN = 0.27


def check_device(device, w, l, fingers):
    if device not in tech.DEVICES:
        raise LayoutError(f"unknown device {device!r}; we draw {', '.join(tech.DEVICES)}")
    limits = tech.DEVICES[device]
    if not isinstance(fingers, int) or isinstance(fingers, bool) or fingers < 1:
        raise LayoutError(f"{device}: fingers must be a whole number of at least 1, not {fingers!r}")
    for name, value in (("w", w), ("l", l)):
        if not isinstance(value, (int, float)) or isinstance(value, bool) or value != value:
            raise LayoutError(f"{device}: {name} must be a number in um, not {value!r}")
    if w < limits["w_min"] - 1e-9:
        raise LayoutError(f"{device}: W = {w} um is below {limits['w_min']} um")
    if w > limits["w_max"] + 1e-9:
        raise LayoutError(f"{device}: W = {w} um is above {limits['w_max']} um; add fingers instead")
    check_length(l, limits["lengths"], device)
    if not (tech.on_grid(w) and tech.on_grid(l)):
        raise LayoutError(f"{device}: W and L must lie on the {tech.GRID} um grid")


def check_length(l, lengths=tech.LENGTHS, device="MOS"):
    if not any(abs(l - allowed) < 1e-9 for allowed in lengths):
        bins = ", ".join(f"{allowed:g}" for allowed in lengths)
        raise LayoutError(f"{device}: L = {l} um is not one of the model's length bins ({bins} um)")


def parse_contacts(contacts, fingers):
    pattern = contacts or "c" * (fingers + 1)
    if len(pattern) != fingers + 1 or set(pattern) - {"c", "u"}:
        raise LayoutError(
            f"contacts {contacts!r} must name each of the {fingers + 1} source and drain regions as c or u"
        )
    return pattern


def parse_extra(extra, fingers):
    if not extra:
        return [0.0] * (fingers + 1)
    try:
        values = [float(v) for v in extra.split()]
    except ValueError as error:
        raise LayoutError(f"extra {extra!r} must be {fingers + 1} lengths in um") from error
    if len(values) != fingers + 1 or any(v < 0 or not tech.on_grid(v) for v in values):
        raise LayoutError(f"extra {extra!r} must be {fingers + 1} lengths in um, each on the grid and not negative")
    return values


def layout_plan(fingers, contacts, extra="", l=tech.LENGTHS[0]):
    """x of each region centre and each gate's left edge, and the strip length.

    `extra` widens regions, for example to make room for gate contacts beside a contact.
    """
    check_length(l)
    pattern = parse_contacts(contacts, fingers)
    widen = parse_extra(extra, fingers)
    regions, gates = [], []
    x = 0.0
    for k, mark in enumerate(pattern):
        end = k in (0, fingers)
        if end:
            size = END_CONTACTED if mark == "c" else END_PLAIN
        else:
            size = INNER_CONTACTED if mark == "c" else INNER_PLAIN
        size += widen[k]
        if k == 0:
            centre = x + size - R["licon.space_gate"] - R["licon.size"] / 2 - widen[k]
        elif k == fingers:
            centre = x + R["licon.space_gate"] + R["licon.size"] / 2 + widen[k]
        else:
            centre = x + size / 2
        regions.append(tech.snap(centre))
        x += size
        if k < fingers:
            gates.append(tech.snap(x))
            x += l
    return regions, gates, tech.snap(x)


def draw_mos(cell, device, w, l, fingers, contacts="", poly_below=None, poly_above=None, extra=""):
    """Draw the stack with its diffusion's lower-left corner at the origin.

    Returns the x of each source or drain region and each gate centre.
    """
    check_device(device, w, l, fingers)
    regions, gates, length = layout_plan(fingers, contacts, extra, l)
    pattern = parse_contacts(contacts, fingers)
    endcap = R["poly.endcap"]
    below = endcap if poly_below is None else poly_below
    above = endcap if poly_above is None else poly_above
    if below < endcap - 1e-9 or above < endcap - 1e-9:
        raise LayoutError(f"poly must pass the diffusion by {endcap} um")

    draw(cell, "diff", 0, 0, length, w)
    for left in gates:
        draw(cell, "poly", left, -below, left + l, w + above)
    for x, mark in zip(regions, pattern):
        if mark == "c":
            ys = cut_column(cell, "licon", x, 0, w, R["licon.diff_enclose_pair"])
            half = R["li.width"] / 2
            reach = R["licon.size"] / 2 + R["li.enclose_licon_pair"]
            draw(cell, "li1", x - half, ys[0] - reach, x + half, ys[-1] + reach)
    return regions, [tech.snap(g + l / 2) for g in gates]


def draw_poly_contact(cell, x, y, pad="horizontal", poly_pad=None):
    """Poly pad, licon and li1 pad centred on (x, y); npc is left to the row bands.

    Each pad is long in its own direction by the larger enclosure, so the two can differ.
    """
    size = R["licon.size"]
    half = size / 2
    for name, direction, wide, narrow in (
        ("poly", poly_pad or pad, R["licon.poly_enclose_pair"], R["licon.poly_enclose"]),
        ("li1", pad, R["li.enclose_licon_pair"], 0.0),
    ):
        if direction not in ("horizontal", "vertical"):
            raise LayoutError(f"pad direction must be horizontal or vertical, not {direction!r}")
        ex, ey = (wide, narrow) if direction == "horizontal" else (narrow, wide)
        draw(cell, name, x - half - ex, y - half - ey, x + half + ex, y + half + ey)
    draw(cell, "licon", x - half, y - half, x + half, y + half)
