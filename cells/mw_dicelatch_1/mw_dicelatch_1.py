"""Layout of mw_dicelatch_1: DICE latch, transparent while GATE is high, Q buffered from N4."""

from mosaic_warden.pcells.cell import RowCell, main
from mosaic_warden.pcells.mos import layout_plan

SITES = 26
LOWER, MIDDLE, UPPER = 0.93, 1.27, 1.61
NFET_W, PFET_W, OUT_PFET_W = 0.42, 0.42, 0.55
GATE_LENGTH = 0.15

# met1 tracks, the top one with pads only where the one below is empty
TRACKS = (0.59, LOWER, MIDDLE, UPPER, 1.945, 2.27)
TOP_PAD = 2.225


def island(left, fingers, contacts="", extra=""):
    """x of each source/drain column, each gate centre and each region's extent."""
    centres, gates, length = layout_plan(fingers, contacts, extra)
    edges = [0.0] + [g + GATE_LENGTH for g in gates]
    ends = gates + [length]
    return {
        "left": left,
        "right": round(left + length, 4),
        "columns": [round(left + c, 4) for c in centres],
        "gates": [round(left + g + GATE_LENGTH / 2, 4) for g in gates],
        "regions": [(round(left + a, 4), round(left + b, 4)) for a, b in zip(edges, ends)],
    }


# diffusion islands, left to right
PHASE2 = island(0.135, 2, extra="0 0.16 0")
NODE2 = island(2.0, 3, "ccuc", "0 0 0.205 0")
CORE3 = island(4.005, 1, "cc", "0 0.33")
CORE1 = island(5.285, 1, "cc", "0.285 0")
NODE4 = island(6.52, 3, "cucc", "0 0.205 0 0")
PHASE4 = island(8.85, 2, extra="0 0.16 0")
BUFFER = island(10.39, 2, extra="0 0.16 0")
BUFFER_P1 = island(10.39, 1, "cu")
BUFFER_P2 = island(10.98, 1)

# source and drain regions of the storage nodes and phase nets, (x1, x2, well)
REGIONS = {
    "N1": [CORE3["regions"][0] + ("p",), CORE1["regions"][1] + ("n",)],
    "N2": [NODE2["regions"][1] + ("n",), NODE2["regions"][1] + ("p",)],
    "N3": [CORE3["regions"][0] + ("n",), CORE1["regions"][1] + ("p",)],
    "N4": [NODE4["regions"][2] + ("n",), NODE4["regions"][2] + ("p",)],
    "P2B": [PHASE2["regions"][0] + ("n",), PHASE2["regions"][0] + ("p",)],
    "P2": [PHASE2["regions"][2] + ("n",), PHASE2["regions"][2] + ("p",)],
    "P4": [PHASE4["regions"][0] + ("n",), PHASE4["regions"][0] + ("p",)],
    "P4B": [PHASE4["regions"][2] + ("n",), PHASE4["regions"][2] + ("p",)],
}


def build():
    cell = RowCell("mw_dicelatch_1", SITES)

    def pad(x, y, vertical=False):
        cell.mcon(x, y)
        wide, narrow = (0.115, 0.145) if vertical else (0.145, 0.115)
        cell.rect("met1", x - wide, y - narrow, x + wide, y + narrow)

    def top_pad(x):
        cell.mcon(x, TOP_PAD)
        cell.rect("met1", x - 0.145, TOP_PAD - 0.115, x + 0.145, TRACKS[5] + 0.07)

    def wire(*points):
        for (x1, y1), (x2, y2) in zip(points, points[1:]):
            if y1 == y2:
                cell.horizontal("met1", y1, min(x1, x2) - 0.07, max(x1, x2) + 0.07)
            else:
                cell.vertical("met1", x1, min(y1, y2) - 0.07, max(y1, y2) + 0.07)

    def gate_part(x, well, contact_x, y):
        """One half of a split gate, carried on a poly bridge to its contact."""
        if well == "n":
            cell.rect("poly", x - 0.075, nbottom + NFET_W, x + 0.075, y + 0.075)
        else:
            cell.rect("poly", x - 0.075, y - 0.075, x + 0.075, pbottom)
        cell.horizontal("poly", y, min(x, contact_x), max(x, contact_x))
        cell.poly_contact(contact_x, y)

    def column(x, top=None):
        cell.vertical("li1", x, nli[0], pli[1] if top is None else top)

    def rail(x, well, top=None):
        if well == "n":
            cell.vertical("li1", x, 0, nli[1])
        else:
            cell.vertical("li1", x, pli[0] if top is None else top, 2.72)

    # devices
    for part, fingers, contacts, extra in (
        (PHASE2, 2, "", "0 0.16 0"), (NODE2, 3, "ccuc", "0 0 0.205 0"), (CORE3, 1, "cc", "0 0.33"),
        (CORE1, 1, "cc", "0.285 0"), (NODE4, 3, "cucc", "0 0.205 0 0"), (PHASE4, 2, "", "0 0.16 0"),
    ):
        nbottom, _ = cell.nmos(part["left"], fingers, contacts, extra)
        pbottom, _ = cell.pmos(part["left"], fingers, contacts, extra, w=PFET_W)
    cell.nmos(BUFFER["left"], 2, extra="0 0.16 0")
    # the wider second PMOS shares the first one's plain rail end, so the diffusion steps there
    cell.pmos(BUFFER_P1["left"], 1, "cu", w=PFET_W)
    out_bottom, out_top = cell.pmos(BUFFER_P2["left"], 1, w=OUT_PFET_W)
    nli = cell.contact_li(nbottom, nbottom + NFET_W)
    pli = cell.contact_li(pbottom, pbottom + PFET_W)
    out_li = cell.contact_li(out_bottom, out_top)

    # phase pairs: GATE -> PxB -> Px, as the buffer of mw_mux2_1
    for part, mirror in ((PHASE2, 1), (PHASE4, -1)):
        first, rail_x, last = part["columns"]
        inner, outer = part["gates"] if mirror == 1 else part["gates"][::-1]
        inverted, phase = (first, last) if mirror == 1 else (last, first)
        for x in part["gates"]:
            cell.vertical("poly", x, nbottom + NFET_W, pbottom)
        rail(rail_x, "n")
        rail(rail_x, "p")
        column(first)
        column(last)
        gate_x = inner + mirror * 0.125
        cell.poly_contact(gate_x, 0.95, pad="vertical")
        cell.rect("li1", gate_x - 0.085, 0.785, gate_x + 0.085, MIDDLE + 0.085)
        second_x = outer - mirror * 0.135
        cell.poly_contact(second_x, UPPER, pad="vertical")
        cell.rect("li1", min(inverted, second_x) - 0.085, UPPER - 0.085, max(inverted, second_x) + 0.085,
                  UPPER + 0.085)
        pad(gate_x, MIDDLE)

    # storage islands of N2 and N4
    for part, phases in ((NODE2, PHASE2), (NODE4, PHASE4)):
        mirror = 1 if part is NODE2 else -1
        columns = part["columns"] if mirror == 1 else part["columns"][::-1]
        gates = part["gates"] if mirror == 1 else part["gates"][::-1]
        d_x, node_x, _, rail_x = columns
        gate1, gate2, gate3 = gates
        column(d_x)
        column(node_x)
        rail(rail_x, "n")
        rail(rail_x, "p")

        # TG gates on poly arms to the phase pair
        arm_x = phases["right"] + 0.195 if mirror == 1 else phases["left"] - 0.195
        phase_x = phases["columns"][2] if mirror == 1 else phases["columns"][0]
        gate_part(gate1, "n", arm_x, LOWER)
        cell.rect("li1", min(phase_x, arm_x) - 0.085, LOWER - 0.085, max(phase_x, arm_x) + 0.085, LOWER + 0.085)
        inverter_gate = phases["gates"][1] if mirror == 1 else phases["gates"][0]
        cell.rect("poly", gate1 - 0.075, UPPER - 0.075, gate1 + 0.075, pbottom)
        cell.horizontal("poly", UPPER, min(gate1, inverter_gate) - 0.075, max(gate1, inverter_gate) + 0.075)

        # CCE and footer/header gates, contacted beside their gates
        cce_x = node_x + mirror * 0.42
        gating_x = cce_x + mirror * 0.5
        for y, well in ((LOWER, "n"), (UPPER, "p")):
            gate_part(gate2, well, cce_x, y)
            gate_part(gate3, well, gating_x, y)

    # N3 out of the N2 island and N1 out of the N4 island, on the middle li1 track
    n2_cce = NODE2["columns"][1] + 0.42
    n4_cce = NODE4["columns"][2] - 0.42
    cell.rect("li1", n2_cce - 0.085, LOWER, n2_cce + 0.085, MIDDLE + 0.085)
    cell.rect("li1", n4_cce - 0.085, LOWER, n4_cce + 0.085, MIDDLE + 0.085)
    for x in (n2_cce, n4_cce):
        cell.rect("li1", x - 0.085, UPPER, x + 0.085, TRACKS[4] + 0.085)

    # core: N3/N1 column with gate N4, then N1/N3 column with gate N2
    left_node, core3_rail = CORE3["columns"]
    core1_rail, right_node = CORE1["columns"]
    gate_n4, gate_n2 = CORE3["gates"][0], CORE1["gates"][0]
    for x in (gate_n4, gate_n2):
        cell.vertical("poly", x, nbottom + NFET_W, pbottom)
    for x in (core3_rail, core1_rail):
        rail(x, "n")
        rail(x, "p")
    split = MIDDLE + 0.085
    cell.vertical("li1", left_node, nli[0], split)
    cell.vertical("li1", left_node, split + 0.17, pli[1])
    cell.vertical("li1", right_node, nli[0], split)
    cell.vertical("li1", right_node, split + 0.17, pli[1])

    n4_gate_x = left_node + 0.42
    cell.horizontal("poly", LOWER, gate_n4, n4_gate_x)
    cell.poly_contact(n4_gate_x, LOWER)
    cell.vertical("li1", n4_gate_x, TRACKS[0] - 0.085, LOWER)
    n2_gate_x = 5.06
    cell.horizontal("poly", LOWER, n2_gate_x, gate_n2)
    cell.poly_contact(n2_gate_x, LOWER)

    # N3 steps over N1 in li1, and N1 crosses back in met1
    n3_rise, n1_drop = 5.41, 5.77
    cell.horizontal("li1", MIDDLE, n2_cce - 0.085, n3_rise + 0.085)
    cell.vertical("li1", n3_rise, MIDDLE - 0.085, UPPER + 0.085)
    cell.horizontal("li1", UPPER, n3_rise - 0.085, right_node + 0.085)
    cell.horizontal("li1", MIDDLE, n1_drop - 0.085, n4_cce + 0.085)

    # output buffer: N4 -> QB -> Q
    qb_x, buffer_rail, q_x = BUFFER["columns"]
    gate_in, gate_out = BUFFER["gates"]
    cell.vertical("poly", gate_in, nbottom + NFET_W, pbottom)
    cell.vertical("poly", gate_out, nbottom + NFET_W, out_bottom)
    rail(buffer_rail, "n")
    cell.vertical("li1", BUFFER_P2["columns"][0], out_li[0], 2.72)
    cell.vertical("li1", qb_x, nli[0], pli[1])
    cell.vertical("li1", q_x, nli[0], out_li[1])
    in_x, out_x = gate_in + 0.125, gate_out - 0.17
    cell.poly_contact(in_x, 0.95, pad="vertical")
    cell.poly_contact(out_x, UPPER, pad="vertical")
    cell.rect("li1", qb_x - 0.085, UPPER - 0.085, out_x + 0.085, UPPER + 0.085)

    # met1
    t0, t1, t2, t3, t4, t5 = TRACKS
    p2b_x, _, p2_x = PHASE2["columns"]
    p4_x, _, p4b_x = PHASE4["columns"]
    n2_gating, n4_gating = n2_cce + 0.5, n4_cce - 0.5
    gate_west, gate_east = PHASE2["gates"][0] + 0.125, PHASE4["gates"][1] - 0.125
    nets = {
        "P2B": [(p2b_x, t1), (n2_gating, t1)],
        "P2": [(p2_x, t3), (n2_gating, t3)],
        "P4B": [(p4b_x, t1), (n4_gating, t1)],
        "P4": [(p4_x, t3), (n4_gating, t3)],
        "N1": [(n2_cce, t4), (left_node, t4), (n1_drop, t4), (n1_drop, t2)],
        "N3": [(right_node, t4), (n4_cce, t4)],
    }
    for name, points in nets.items():
        wire(*points)
        ends = [points[-1]] + ([points[1]] if len(points) > 2 else [])
        if name in ("P2B", "P4B"):
            # mcon below the track, so that the pad keeps clear of the GATE pad beside it
            x = points[0][0]
            cell.mcon(x, t1 - 0.045)
            cell.rect("met1", x - 0.145, t1 - 0.16, x + 0.145, t1 + 0.07)
        else:
            ends.append(points[0])
        for x, y in ends:
            pad(x, y)
    n2_rise = n2_gating + 0.4
    wire((NODE2["columns"][1], t0), (n2_rise, t0), (n2_rise, t1), (n2_gate_x, t1))
    pad(NODE2["columns"][1], t0)
    pad(n2_gate_x, t1)
    # N4 passes under the P4B pad on a lower, pad-free track
    n4_low, n4_jog = 0.45, 8.42
    wire((n4_gate_x, t0), (n4_jog, t0), (n4_jog, n4_low), (in_x, n4_low), (in_x, 0.95))
    pad(n4_gate_x, t0)
    pad(NODE4["columns"][2], t0)
    pad(in_x, 0.95)
    gate_down, gate_up = 5.415, right_node
    wire((gate_west, t2), (gate_down, t2), (gate_down, t1), (gate_up, t1), (gate_up, t2), (gate_east, t2))
    d_west, d_east = NODE2["columns"][0], NODE4["columns"][3]
    cell.horizontal("met1", t5, d_west - 0.145, d_east + 0.145)
    top_pad(d_west)
    top_pad(d_east)

    # pins
    cell.pin("D", d_west - 0.085, nli[0], d_west + 0.085, pli[1])
    cell.pin("GATE", gate_west - 0.085, 0.785, gate_west + 0.085, MIDDLE + 0.085)
    cell.pin("Q", q_x - 0.085, nli[0], q_x + 0.085, out_li[1])
    return cell


if __name__ == "__main__":
    main(build)
