"""Layout of mw_einvp_1: Z = !A while TE is high, floating otherwise."""

from mosaic_warden.pcells.cell import RowCell, main

SITES = 4


def build():
    cell = RowCell("mw_einvp_1", SITES)

    # TE inverter, then the tri-state stack with TE/TE_B beside the rails and A beside Z
    left = 0.135
    nbottom, ntop = cell.nmos(left, 3, "ccuc")
    pbottom, ptop = cell.pmos(left, 3, "ccuc")
    nli = cell.contact_li(nbottom, ntop)
    pli = cell.contact_li(pbottom, ptop)
    te_b, rail, z = 0.26, 0.69, 1.54
    inverter, enable, data = 0.475, 0.905, 1.325

    # gates: inverter and A run through, the enable gate is split
    cell.vertical("poly", inverter, ntop, pbottom)
    cell.vertical("poly", data, ntop, pbottom)
    cell.rect("poly", inverter - 0.075, 0.765, enable + 0.075, 1.095)
    cell.poly_contact(rail, 0.93, pad="horizontal")
    cell.vertical("poly", enable, pbottom, 1.61)
    cell.poly_contact(enable, 1.61, pad="horizontal")
    cell.poly_contact(data, 1.10, pad="vertical")

    # rails
    cell.vertical("li1", rail, 0, nli[1])
    cell.vertical("li1", rail, pli[0], 2.72)

    # TE_B from the inverter drains to the upper enable gate
    cell.vertical("li1", te_b, nli[0], pli[1])
    cell.rect("li1", 0.175, 1.525, 1.07, 1.695)

    # Z joins the stack's drains beside the cell's right edge
    cell.rect("li1", z - 0.085, nli[0], 1.75, nli[1])
    cell.rect("li1", z - 0.085, pli[0], 1.75, pli[1])
    cell.rect("li1", 1.58, nli[0], 1.75, pli[1])

    # pins
    cell.rect("li1", 0.525, 0.845, 1.07, 1.355)
    cell.pin("TE", 0.525, 0.845, 1.07, 1.355)
    cell.rect("li1", 1.24, 0.78, 1.41, 1.85)
    cell.pin("A", 1.24, 0.78, 1.41, 1.85)
    cell.pin("Z", 1.58, nli[0], 1.75, pli[1])
    return cell


if __name__ == "__main__":
    main(build)
