"""Layout of mw_inv_1: Y = !A with two fingers in each well."""

from mosaic_warden.pcells.cell import RowCell, main

SITES = 3
ROW_MIDDLE = 1.27


def build():
    cell = RowCell("mw_inv_1", SITES)

    # one strip in each well: rail, gate, Y, gate, rail
    left = 0.135
    nbottom, ntop = cell.nmos(left, 2)
    pbottom, ptop = cell.pmos(left, 2)
    nli = cell.contact_li(nbottom, ntop)
    pli = cell.contact_li(pbottom, ptop)
    left_rail, first_gate, y, second_gate, right_rail = 0.26, 0.475, 0.69, 0.905, 1.12

    # gates joined in poly under Y, one contact on the left
    cell.vertical("poly", first_gate, ntop, pbottom)
    cell.vertical("poly", second_gate, ntop, pbottom)
    cell.horizontal("poly", ROW_MIDDLE, first_gate, second_gate)
    cell.poly_contact(0.35, ROW_MIDDLE, pad="vertical")

    # rails
    for column in (left_rail, right_rail):
        cell.vertical("li1", column, 0, nli[1])
        cell.vertical("li1", column, pli[0], 2.72)

    # Y: shared drains, widened in the middle to reach a met1 track
    cell.vertical("li1", y, nli[0], pli[1])
    cell.rect("li1", y - 0.085, 0.78, 0.935, 1.875)

    # pins
    cell.rect("li1", 0.085, 0.78, 0.435, 1.875)
    cell.pin("A", 0.085, 0.78, 0.435, 1.875)
    cell.pin("Y", y - 0.085, nli[0], y + 0.085, pli[1])
    return cell


if __name__ == "__main__":
    main(build)
