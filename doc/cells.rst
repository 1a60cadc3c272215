Row plan and the first cells
============================

Every cell is drawn by its layout script in ``cells/CELL/CELL.py`` from our PCells, on the
bands of the kit's unithd rows (rails, n-well, implants and hvtp as in
``sky130_fd_sc_hd__inv_1``). Inside those bands we use one plan for every single-height
cell, so that cells drawn later line up with the first ones.

Row plan
--------

.. list-table::
   :header-rows: 1

   * - Item
     - Place (um)
     - Reason
   * - NMOS fingers
     - diffusion from y = 0.235, W = 0.42
     - the only NMOS width we draw
   * - PMOS fingers
     - diffusion up to y = 2.485, W up to 0.55
     - Magic keeps a poly licon 0.235 um from pdiff (licon.9 with psdm.5a), and the
       upper contact row sits at 1.61
   * - gate contacts
     - two rows, y = 0.93 and y = 1.61
     - 0.19 um from ndiff and 0.235 um from pdiff
   * - li1 track between them
     - y = 1.27
     - 0.17 um clear of the pads of both rows
   * - npc
     - one band across the cell, y = 0.745 to 1.795
     - encloses both contact rows by 0.1 um and keeps 0.09 um from every gate
   * - contacted gate pitch
     - 0.43
     - licon 0.17 um with 0.055 um to each gate
   * - gate length
     - 0.15, or a longer length bin of the model up to 0.5 (``tech.LENGTHS``)
     - a longer gate adds its extra length to the pitch
   * - series gates
     - 0.42 pitch
     - the 0.27 um the kit's own stacks keep

A gate contact cannot sit between a gate and a diffusion contact whose li1 runs through the
middle of the cell, because the pads do not fit in 0.43 um. The layouts therefore bring a
gate out on a poly arm, which passes under li1, or widen the region beside it (the MOS
PCell's ``extra`` parameter). A 0.5 um gate is the exception: its contact fits directly
below it, between the two li1 columns on either side.

mw_einvp_1
----------

Z = !A while TE is high. The TE inverter and the tri-state stack share one diffusion in
each well: TE_B, the inverter's gate, the rail contact, the enable gate, A, and Z. The
enable gate is split, TE on the NMOS and TE_B on the PMOS. Its NMOS half joins the
inverter's gate in poly, so TE needs one contact. Z is taken out along the right edge of
the cell to leave room for A's gate contact. The cell is 4 sites wide.

mw_mux2_1
---------

X = S ? A1 : A0. It has three diffusion islands: the S inverter, the two transmission gates
and the output buffer (two inverters sharing a rail contact).

.. list-table::
   :header-rows: 1

   * - Island
     - NMOS
     - PMOS
   * - S inverter
     - VGND, gate S, S_B
     - VPWR, gate S, S_B
   * - transmission gates
     - A0, gate S_B, M, gate S, A1
     - A0, gate S, M, gate S_B, A1
   * - buffer
     - MB, gate M, VGND, gate MB, X
     - MB, gate M, VPWR, gate MB, X

The transmission gates keep A0, M and A1 in the same columns in both wells, so their gates
cross instead: each gate is split and brought out on poly arms. The arms to the left reach
the S inverter (S in poly, S_B through a contact beside the S_B strip), and the arms to the
right end in two contacts between the islands. S, S_B and M cross over to the right in
met1. The cell is 9 sites wide.

Both cells pass signoff's drc, abutment, lvs, pex, lef, original and logic checks at both
corners in the run of ``reports/ci_budget.md``.

mw_inv_1
--------

Y = !A, with the drive taken from fingers: two NMOS fingers (0.84 um) and two PMOS fingers
(1.1 um) against 0.65 and 1.0 um in ``sky130_fd_sc_hd__inv_1``. Each well has one strip in
the order rail, gate, Y, gate, rail, so Y takes the middle column and both ends go to the
rail. The two gates are joined in poly under Y on the middle track (y = 1.27), and A is
contacted to the left of the first gate at x = 0.35, as the S inverter of mw_mux2_1 is.

A strip of two contacted fingers is 1.11 um long, and with half the diffusion spacing
(0.135 um) kept to each side it fills 1.38 um exactly, so the cell is 3 sites wide like the
kit's. The A pin spans x = 0.085 to 0.435, which holds an mcon on the li1 track at x = 0.23
and on the met1 track at x = 0.17. Y is widened to x = 0.935 between y = 0.78 and 1.875,
so an mcon also fits on the met1 track at x = 0.85.

The cell passes signoff's drc, abutment, lvs, pex, lef, original, logic, liberty and arcs
checks at both corners in the run of ``reports/ci_budget.md``. In the routed block it is the
bus receiver.

mw_dicelatch_1
--------------

This is the DICE latch of the architecture plan (mosaic-warden architecture, section "The
storage cores"). Four storage nodes form a ring of four CCEs. An input inverter makes DB
from D, and DB is written into N2 and N4 through transmission gates. Footers and headers
cut the holding devices off while GATE is high, each transmission gate has its own phase
pair, and one inverter drives Q from N4. The 30 transistors sit in five diffusion islands,
and the cell is 26 sites wide (11.96 by 2.72 um, 32.53 um2), against 12 sites (15.01 um2)
for ``sky130_fd_sc_hd__dlxtp_1``. The two halves mirror each other about the inverters in
the middle, with N2, P2 and P2B on the left matching N4, P4 and P4B on the right. N1 and N3
change places between the halves.

.. list-table::
   :header-rows: 1

   * - Island
     - NMOS
     - PMOS
   * - phase pair of N2
     - P2B, gate GATE, VGND, gate P2B, P2
     - P2B, gate GATE, VPWR, gate P2B (L = 0.35), P2
   * - N2 island
     - DB, gate P2, N2, gate N3, F2, gate P2B, VGND, gate N2, N1
     - DB, gate P2B, N2, gate N1, H2, gate P2 (W = 0.42), VPWR, gate N2, N3
   * - inverters
     - VGND, gate D, DB, gate D, VGND, gate N4, Q, gate N4, VGND
     - DB, gate D, VPWR, gate N4, Q
   * - N4 island
     - N3, gate N4, VGND, gate P4B, F4, gate N1, N4, gate P4, DB
     - N1, gate N4, VPWR, gate P4 (W = 0.42), H4, gate N3, N4, gate P4B, DB
   * - phase pair of N4
     - P4, gate P4B, VGND, gate GATE, P4B
     - P4, gate P4B (L = 0.35), VPWR, gate GATE, P4B

The PMOS rows set the width. Every PMOS gate of a storage island is 0.5 um long except the
header's, so the PMOS strip of an island is 3.125 um long against 2.775 um for its NMOS
strip. The header is 0.42 um wide, so the strip narrows under it. Each step is at least
0.25 um from the long gate beside it and 0.075 um from the header's endcap.

Each island ends in a core column whose gate is the island's own node: XMC12N and XMC23P
on the left, XMC34N and XMC41P on the right. N2 and N4 therefore stay in their half, and
only N1 and N3 cross the middle. At each end of the middle, the NMOS drain of one of those
nodes lies under the PMOS drain of the other. N1 and N3 must be 1.0 um apart there in both
wells, and the inverters fill that space. Their strip holds the two D fingers around DB
and the two N4 fingers around Q. N4 reaches the output gates on a poly bar in the lower
row, from the core gate of the N4 island.

The transmission gates are brought out on poly arms to their phase pair, as in
``mw_mux2_1``. The NMOS arm ends in a contact that the phase pair's outer drain reaches in
li1, and the PMOS arm joins the phase pair's second gate in poly. The footer gate is
contacted in the lower row and the header gate in the upper row, and both are fed in met1.
The CCE gates are contacted above their NMOS and below their PMOS. The node on the NMOS CCE
gate (N3 in the N2 island, N1 in the N4 island) runs in li1 on the middle track (y = 1.27)
to the PMOS drain of the core column. Wires in met1 use these tracks:

.. list-table::
   :header-rows: 1

   * - y (um)
     - Nets
   * - 0.59
     - DB, from the D column of one island through the inverters to the other
   * - 0.93
     - P2B and P4B to their footers, N1 from the N2 island to x = 6.98
   * - 1.27
     - N2 and N4 from their node columns to their core gates, N1 down to the li1 track, pads
       of D and Q, and GATE's pads at the phase pairs
   * - 1.61
     - P2 and P4 to their headers, and the last step up to each core gate
   * - 1.945
     - N1 from the CCE of the N2 island, N3 from the N2 island to the CCE of the N4 island
   * - 2.27
     - GATE, joining the two phase pairs

N1 leaves its CCE track at x = 4.585 and crosses the middle on the track at y = 0.93. At
x = 6.98 it steps up to the li1 track, which the N4 island's CCE uses to reach N1. N3 stays
on the track at y = 1.945 and drops to its NMOS drain at x = 7.375. Only GATE uses the top
track, because a pad there would come too close to a wire on the track below. The pins D
and Q are on li1 in the middle, each with a met1 pad that is wide enough to meet the met1
area rule on its own, and GATE is on li1 at the left phase pair.

Separations between source and drain regions (diffusion less poly), n to n and p to p, as
measured on the GDS by ``tests/test_dice_layout.py``:

.. list-table::
   :header-rows: 1

   * - Pair
     - Separation (um)
   * - N1-N2, N3-N4 (the least between two nodes)
     - 1.445
   * - N2-N3, N4-N1
     - 1.815
   * - N1-N3
     - 2.28
   * - N2-N4
     - 6.4
   * - P2-N2, P4-N4 (the least between a phase net and a node)
     - 1.015
   * - P2B-N2, P4B-N4
     - 2.06
   * - P2-P4 (the least between the phase pairs)
     - 9.07

This layout passes signoff's drc, abutment, lvs, lef and original checks. Its sizes come
from the runs of *DICE latch sizing*. The Liberty, the strike study and the routed block
have not yet been rebuilt from this layout.
