"""Layout of mw_dicelatch_1: DICE latch, transparent while GATE is high, with its D and Q inverters in the middle."""

from mosaic_warden import tech
from mosaic_warden.pcells.cell import RowCell, main
from mosaic_warden.pcells.mos import layout_plan

SITES = 26
WIDTH = SITES * tech.SITE_WIDTH
LOWER, MIDDLE, UPPER = 0.93, 1.27, 1.61
# vertical li1 pads in the lower row sit higher, to clear the li1 of the NMOS regions
LOWER_PAD = 0.95
NFET_W, PFET_W, HEADER_W = 0.42, 0.55, 0.42
SHORT, PHASE_L, LONG = 0.15, 0.35, 0.5

# met1 tracks; only GATE uses the top one, so no pad is needed there
TRACKS = (0.59, LOWER, MIDDLE, UPPER, 1.945, 2.27)
# where N1 leaves the CCE's track for the lower one
N1_DROP = 4.585


def island(left, fingers, contacts="", extra="", l=SHORT):
    """x of each source/drain column, each gate centre and each region's extent."""
    centres, gates, length = layout_plan(fingers, contacts, extra, l)
    edges = [0.0] + [g + l for g in gates]
    ends = gates + [length]
    return {
        "left": left,
        "right": round(left + length, 4),
        "columns": [round(left + c, 4) for c in centres],
        "gates": [round(left + g + l / 2, 4) for g in gates],
        "regions": [(round(left + a, 4), round(left + b, 4)) for a, b in zip(edges, ends)],
        "plan": (fingers, contacts, extra, l),
    }


def mirrored(part):
    """The same stack flipped about the middle of the cell."""
    fingers, contacts, extra, l = part["plan"]
    return island(round(WIDTH - part["right"], 4), fingers, contacts[::-1], " ".join(extra.split()[::-1]), l)


# Left half, drawn again mirrored for the right half, where N4, P4 and P4B take the places of N2, P2
# and P2B and N1 and N3 change places. Each core column pairs the devices gated by the node of its own
# island (N2 on the left, N4 on the right), so those nodes never leave their half.
PHASE_N1 = island(0.135, 1, "cc")
PHASE_N2 = island(0.695, 1, "uc", "0 0.085")
CHAIN_N = island(1.715, 4, "ccucc", "0.33 0.04 0.165 0.28 0")
PHASE_P1 = island(0.135, 1, "cc")
PHASE_P2 = island(0.58, 1, "uc", l=PHASE_L)
CHAIN_P = island(1.715, 2, "ccu", l=LONG)
HEADER_P = island(3.335, 1, "uu")
CORE_P = island(3.81, 1, "cc", l=LONG)

# input and output inverters between the halves
BUFFER_N = island(4.94, 4, "ccccc", "0 0 0.12 0 0")
BUFFER_P = island(5.37, 2, "ccc", "0 0.12 0")

NMOS = (PHASE_N1, PHASE_N2, CHAIN_N)
PMOS = ((PHASE_P1, PFET_W), (PHASE_P2, PFET_W), (CHAIN_P, PFET_W), (HEADER_P, HEADER_W), (CORE_P, PFET_W))


def flip(x):
    return round(WIDTH - x, 4)


def flipped(region):
    return (flip(region[1]), flip(region[0]))


# source and drain regions of the storage nodes and phase nets, (x1, x2, well)
REGIONS = {
    "N1": [CHAIN_N["regions"][4] + ("n",), flipped(CORE_P["regions"][1]) + ("p",)],
    "N2": [CHAIN_N["regions"][1] + ("n",), CHAIN_P["regions"][1] + ("p",)],
    "N3": [flipped(CHAIN_N["regions"][4]) + ("n",), CORE_P["regions"][1] + ("p",)],
    "N4": [flipped(CHAIN_N["regions"][1]) + ("n",), flipped(CHAIN_P["regions"][1]) + ("p",)],
    "P2B": [PHASE_N1["regions"][0] + ("n",), PHASE_P1["regions"][0] + ("p",)],
    "P2": [PHASE_N2["regions"][1] + ("n",), PHASE_P2["regions"][1] + ("p",)],
    "P4": [flipped(PHASE_N2["regions"][1]) + ("n",), flipped(PHASE_P2["regions"][1]) + ("p",)],
    "P4B": [flipped(PHASE_N1["regions"][0]) + ("n",), flipped(PHASE_P1["regions"][0]) + ("p",)],
}


def build():
    cell = RowCell("mw_dicelatch_1", SITES)
    nbottom, ntop = tech.PLAN["ndiff.bottom"], tech.snap(tech.PLAN["ndiff.bottom"] + NFET_W)
    ptop = tech.PLAN["pdiff.top"]
    pbottom = tech.snap(ptop - PFET_W)
    nli = cell.contact_li(nbottom, ntop)
    pli = cell.contact_li(pbottom, ptop)

    def pad(x, y, wide=0.145):
        cell.mcon(x, y)
        cell.rect("met1", x - wide, y - 0.115, x + wide, y + 0.115)

    def wire(*points):
        for (x1, y1), (x2, y2) in zip(points, points[1:]):
            if y1 == y2:
                cell.horizontal("met1", y1, min(x1, x2) - 0.07, max(x1, x2) + 0.07)
            else:
                cell.vertical("met1", x1, min(y1, y2) - 0.07, max(y1, y2) + 0.07)

    # devices
    for part in NMOS:
        for placed in (part, mirrored(part)):
            fingers, contacts, extra, l = placed["plan"]
            cell.nmos(placed["left"], fingers, contacts, extra, l=l)
    for part, w in PMOS:
        for placed in (part, mirrored(part)):
            fingers, contacts, extra, l = placed["plan"]
            cell.pmos(placed["left"], fingers, contacts, extra, w=w, l=l)
    fingers, contacts, extra, l = BUFFER_N["plan"]
    cell.nmos(BUFFER_N["left"], fingers, contacts, extra, l=l)
    fingers, contacts, extra, l = BUFFER_P["plan"]
    cell.pmos(BUFFER_P["left"], fingers, contacts, extra, w=PFET_W, l=l)

    def half(at):
        """One half of the latch, named as the left half; `at` maps its x onto the half being drawn."""

        def rect(name, x1, y1, x2, y2):
            a, b = sorted((at(x1), at(x2)))
            cell.rect(name, a, y1, b, y2)

        def vertical(name, x, y1, y2, width=None):
            cell.vertical(name, at(x), y1, y2, width)

        def column(x, bottom=None, top=None):
            vertical("li1", x, nli[0] if bottom is None else bottom, pli[1] if top is None else top)

        def rail(x, well):
            if well == "n":
                vertical("li1", x, 0, nli[1])
            else:
                vertical("li1", x, pli[0], tech.ROW_HEIGHT)

        def contact(x, y, direction="horizontal"):
            cell.poly_contact(at(x), y, pad=direction)

        def mpad(x, y):
            pad(at(x), y)

        def mwire(*points):
            wire(*[(at(x), y) for x, y in points])

        p2b_x, vgnd_x = PHASE_N1["columns"]
        p2_x = PHASE_N2["columns"][1]
        gate_gate, p2b_gate = PHASE_N1["gates"][0], PHASE_N2["gates"][0]
        db_x, n2_x, _, vss_x, n1_x = CHAIN_N["columns"]
        tg_n, cce_n, footer, core = CHAIN_N["gates"]
        header = HEADER_P["gates"][0]
        n3_x = CORE_P["columns"][1]
        vdd_x = CORE_P["columns"][0]

        # phase pair: GATE -> P2B -> P2
        for x in (p2b_x, p2_x):
            column(x)
        rail(vgnd_x, "n")
        rail(vgnd_x, "p")
        vertical("poly", gate_gate, ntop, pbottom)
        vertical("poly", p2b_gate, ntop, pbottom)
        gate_x = gate_gate + 0.125
        contact(gate_x, LOWER_PAD, "vertical")
        rect("li1", gate_x - 0.085, 0.785, gate_x + 0.085, MIDDLE + 0.085)
        inverter_x = 0.94
        contact(inverter_x, UPPER, "vertical")
        rect("poly", PHASE_P2["regions"][0][1], UPPER - 0.075, PHASE_P2["regions"][1][0], pbottom)
        rect("li1", p2b_x - 0.085, UPPER - 0.085, inverter_x, UPPER + 0.085)

        # transmission gate: the NMOS arm ends beside the phase pair, the PMOS arm joins its second gate
        arm_x = 1.47
        rect("poly", tg_n - 0.075, ntop, tg_n + 0.075, LOWER + 0.075)
        rect("poly", arm_x, LOWER - 0.075, tg_n + 0.075, LOWER + 0.075)
        contact(arm_x, LOWER, "vertical")
        rect("li1", p2_x - 0.085, LOWER - 0.085, arm_x, LOWER + 0.085)
        tg_left = CHAIN_P["regions"][0][1]
        rect("poly", tg_left, UPPER - 0.075, tg_left + 0.15, pbottom)
        rect("poly", p2b_gate, UPPER - 0.075, tg_left + 0.15, UPPER + 0.075)

        # storage island: D column, N2 column
        column(db_x)
        column(n2_x)
        mpad(db_x, TRACKS[0])
        mpad(n2_x, MIDDLE)

        # CCE gates: N3 on the NMOS below, N1 on the PMOS above
        cce_n_x = 2.96
        rect("poly", cce_n - 0.075, ntop, cce_n + 0.075, LOWER)
        contact(cce_n_x, LOWER, "vertical")
        rect("li1", cce_n_x - 0.085, LOWER, cce_n_x + 0.085, MIDDLE + 0.085)
        cce_p_x = 3.04
        contact(cce_p_x, UPPER)
        rect("poly", cce_p_x - 0.135, UPPER, cce_p_x + 0.135, pbottom - 0.12)
        rect("li1", cce_p_x - 0.085, UPPER, cce_p_x + 0.085, TRACKS[4] + 0.085)

        # footer and header, fed from met1
        footer_x = 3.44
        rect("poly", footer - 0.075, ntop, footer + 0.075, LOWER)
        contact(footer_x, LOWER)
        contact(header, UPPER)
        rect("poly", header - 0.075, UPPER, header + 0.075, ptop - HEADER_W)
        rail(vss_x, "n")
        rail(vdd_x, "p")

        # core gate, one contact above, fed from the N2 column
        vertical("poly", core, ntop, pbottom)
        core_x = 4.23
        contact(core_x, UPPER)
        rect("poly", core_x - 0.135, UPPER, core_x + 0.135, pbottom - 0.12)

        # N1 below the core gate, its li1 stopping under the middle track
        column(n1_x, top=LOWER + 0.085)
        n1_drop = N1_DROP
        rect("li1", n1_x - 0.085, LOWER - 0.085, n1_drop + 0.085, LOWER + 0.085)
        mpad(n1_drop, LOWER)

        # N3 above the core gate, reached from the CCE on the middle track
        column(n3_x, bottom=MIDDLE - 0.085)
        rect("li1", cce_n_x - 0.085, MIDDLE - 0.085, n3_x + 0.085, MIDDLE + 0.085)

        # met1 of this half
        t0, t1, t2, t3, t4, t5 = TRACKS
        x = at(p2b_x)
        cell.mcon(x, t1 - 0.045)
        cell.rect("met1", x - 0.145, t1 - 0.16, x + 0.145, t1 + 0.07)
        mwire((p2b_x, t1), (footer_x, t1))
        mpad(footer_x, t1)
        mpad(p2_x, t3)
        mwire((p2_x, t3), (header, t3))
        mpad(header, t3)
        mwire((n2_x, t2), (core_x, t2), (core_x, t3))
        mpad(core_x, t3)
        mpad(cce_p_x, t4)
        mwire((cce_p_x, t4), (n1_drop, t4), (n1_drop, t1))
        mpad(gate_x, t2)
        mwire((gate_x, t2), (gate_x, t5))

    half(lambda x: x)
    half(flip)

    # inverters: DB = !D and Q = !N4
    vgnd_a, db_x, vgnd_b, q_x, vgnd_c = BUFFER_N["columns"]
    d_left, d_right, n4_left, n4_right = BUFFER_N["gates"]
    for x in (vgnd_a, vgnd_b, vgnd_c):
        cell.vertical("li1", x, 0, nli[1])
    cell.vertical("li1", BUFFER_P["columns"][1], pli[0], tech.ROW_HEIGHT)
    cell.vertical("li1", db_x, nli[0], pli[1])
    cell.vertical("li1", q_x, nli[0], pli[1])
    pad(db_x, TRACKS[0])

    # D enters on a poly bar in the lower row; both pin pads are wide enough to meet the met1 area rule alone
    d_x = 5.835
    cell.rect("poly", d_left - 0.075, ntop, d_left + 0.075, LOWER_PAD)
    cell.vertical("poly", d_right, ntop, pbottom)
    cell.rect("poly", d_left - 0.075, LOWER_PAD - 0.075, d_x, LOWER_PAD + 0.075)
    cell.poly_contact(d_x, LOWER_PAD, pad="vertical")
    cell.rect("li1", d_x - 0.085, 0.785, d_x + 0.085, MIDDLE + 0.085)
    pad(d_x, MIDDLE, wide=0.185)
    pad(q_x, MIDDLE, wide=0.185)

    # N4 reaches the output gates on a poly bar from the core gate of the right half
    core_n4 = flip(CHAIN_N["gates"][3])
    cell.vertical("poly", n4_left, ntop, pbottom)
    cell.rect("poly", n4_right - 0.075, ntop, n4_right + 0.075, LOWER)
    cell.rect("poly", n4_left - 0.075, LOWER - 0.075, core_n4 + 0.075, LOWER + 0.075)

    # N1 and N3 cross between the halves: N1 low on met1, then on the middle li1 track; N3 high on met1
    t0, t1, t2, t3, t4, t5 = TRACKS
    n1_rise = 6.98
    wire((N1_DROP, t1), (n1_rise, t1), (n1_rise, t2))
    pad(n1_rise, t2)
    cell.rect("li1", n1_rise - 0.085, MIDDLE - 0.085, flip(CORE_P["columns"][1]) + 0.085, MIDDLE + 0.085)
    n3_x, n3_pad = CORE_P["columns"][1], 5.0
    cell.rect("li1", n3_x - 0.085, t4 - 0.085, n3_pad + 0.085, t4 + 0.085)
    pad(n3_pad, t4)
    wire((n3_pad, t4), (flip(N1_DROP), t4))

    # DB and GATE run the length of the cell
    wire((CHAIN_N["columns"][0], t0), (flip(CHAIN_N["columns"][0]), t0))
    gate_x = PHASE_N1["gates"][0] + 0.125
    wire((gate_x, t5), (flip(gate_x), t5))

    # pins
    cell.pin("D", d_x - 0.085, 0.785, d_x + 0.085, MIDDLE + 0.085)
    cell.pin("GATE", gate_x - 0.085, 0.785, gate_x + 0.085, MIDDLE + 0.085)
    cell.pin("Q", q_x - 0.085, nli[0], q_x + 0.085, pli[1])
    return cell


if __name__ == "__main__":
    main(build)
