"""Layout of mw_mux2_1: X = S ? A1 : A0 through transmission gates and a two-inverter buffer."""

from mosaic_warden.pcells.cell import RowCell, main

SITES = 9
ROW_LOWER, ROW_MIDDLE, ROW_UPPER = 0.93, 1.27, 1.61


def build():
    cell = RowCell("mw_mux2_1", SITES)

    # S inverter, transmission gates, output buffer
    inverter_left, gates_left, buffer_left = 0.135, 1.11, 2.65
    # the buffer's rail contact sits in a widened region so that both its gates can be contacted
    for left, fingers, extra in ((inverter_left, 1, ""), (gates_left, 2, ""), (buffer_left, 2, "0 0.16 0")):
        nbottom, ntop = cell.nmos(left, fingers, extra=extra)
        pbottom, ptop = cell.pmos(left, fingers, extra=extra)
    nli = cell.contact_li(nbottom, ntop)
    pli = cell.contact_li(pbottom, ptop)
    poly_top, poly_bottom = ntop + 0.13, pbottom - 0.13

    inverter_rail, inverter_gate, s_b = 0.26, 0.475, 0.69
    a0, gate_low, middle, gate_high, a1 = 1.235, 1.45, 1.665, 1.88, 2.095
    outside = 2.435
    mb, buffer_in, buffer_rail, buffer_out, x = 2.775, 2.99, 3.285, 3.58, 3.795

    # S inverter: gate contact on its left, S_B drains joined
    cell.vertical("poly", inverter_gate, poly_top, poly_bottom)
    cell.poly_contact(0.35, ROW_MIDDLE, pad="vertical")
    cell.vertical("li1", inverter_rail, 0, nli[1])
    cell.vertical("li1", inverter_rail, pli[0], 2.72)
    cell.vertical("li1", s_b, nli[0], pli[1])

    # transmission gates: the NMOS of the A0 gate and the PMOS of the A1 gate take S_B
    cell.rect("poly", gate_low - 0.075, poly_top, gate_low + 0.075, ROW_LOWER + 0.075)
    cell.horizontal("poly", ROW_LOWER, 0.895, gate_low + 0.075)
    cell.poly_contact(0.895, ROW_LOWER, pad="vertical")
    cell.rect("li1", s_b, ROW_LOWER - 0.165, 0.895, ROW_LOWER + 0.165)
    cell.rect("poly", gate_low - 0.075, ROW_UPPER - 0.075, gate_low + 0.075, poly_bottom)
    cell.horizontal("poly", ROW_UPPER, inverter_gate - 0.075, gate_low + 0.075)
    cell.rect("poly", gate_high - 0.075, poly_top, gate_high + 0.075, ROW_LOWER + 0.075)
    cell.horizontal("poly", ROW_LOWER, gate_high - 0.075, outside)
    cell.poly_contact(outside, ROW_LOWER, pad="vertical")
    cell.rect("poly", gate_high - 0.075, ROW_UPPER - 0.075, gate_high + 0.075, poly_bottom)
    cell.horizontal("poly", ROW_UPPER, gate_high - 0.075, outside)
    cell.poly_contact(outside, ROW_UPPER, pad="vertical")
    for column in (a0, middle, a1):
        cell.vertical("li1", column, nli[0], pli[1])

    # buffer: M into the first inverter, MB into the second
    cell.vertical("poly", buffer_in, poly_top, poly_bottom)
    cell.vertical("poly", buffer_out, poly_top, poly_bottom)
    cell.poly_contact(3.115, 0.95, pad="vertical")
    cell.poly_contact(3.41, ROW_UPPER, pad="vertical")
    cell.vertical("li1", buffer_rail, 0, nli[1])
    cell.vertical("li1", buffer_rail, pli[0], 2.72)
    cell.vertical("li1", mb, nli[0], pli[1])
    cell.rect("li1", mb, ROW_UPPER - 0.085, 3.41, ROW_UPPER + 0.085)
    cell.vertical("li1", x, nli[0], pli[1])

    # met1: S and S_B over to the A1 gate's contacts, M over to the buffer
    for left, right, y in ((0.35, outside, ROW_LOWER), (s_b, outside, ROW_UPPER)):
        cell.mcon(left, y)
        cell.mcon(right, y)
        cell.horizontal("met1", y, left, right)
        for end in (left, right):
            cell.rect("met1", end - 0.145, y - 0.115, end + 0.145, y + 0.115)
    cell.mcon(middle, ROW_MIDDLE)
    cell.rect("met1", middle - 0.145, ROW_MIDDLE - 0.115, middle + 0.145, ROW_MIDDLE + 0.115)
    cell.horizontal("met1", ROW_MIDDLE, middle, 3.26)
    cell.mcon(3.115, 1.03)
    cell.rect("met1", 2.97, 0.915, 3.26, 1.34)

    # pins
    cell.rect("li1", 0.265, 0.78, 0.435, 1.875)
    cell.pin("S", 0.265, 0.78, 0.435, 1.875)
    for net, column in (("A0", a0), ("A1", a1), ("X", x)):
        cell.pin(net, column - 0.085, nli[0], column + 0.085, pli[1])
    return cell


if __name__ == "__main__":
    main(build)
