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
   * - series gates
     - 0.42 pitch
     - the 0.27 um the kit's own stacks keep

A gate contact cannot sit between a gate and a diffusion contact whose li1 runs through the
middle of the cell, because the pads do not fit in 0.43 um. The layouts therefore bring a
gate out on a poly arm, which passes under li1, or widen the region beside it (the MOS
PCell's ``extra`` parameter).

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
storage cores"). Four storage nodes form a ring of four CCEs, and D is written into N2 and
N4 through transmission gates. Footers and headers cut the holding devices off while GATE
is high, each transmission gate has its own phase pair, and an output buffer drives Q from
N4. Its 28 transistors sit in seven diffusion islands. The cell is 26 sites
wide (11.96 by 2.72 um, 32.53 um2), against 12 sites (15.01 um2) for
``sky130_fd_sc_hd__dlxtp_1``. The two halves mirror each other about the core, with N2, N1,
P2 and P2B on the left matching N4, N3, P4 and P4B on the right.

.. list-table::
   :header-rows: 1

   * - Island
     - NMOS
     - PMOS
   * - phase pair of N2
     - P2B, gate GATE, VGND, gate P2B, P2
     - P2B, gate GATE, VPWR, gate P2B, P2
   * - N2 island
     - D, gate P2, N2, gate N3, F2, gate P2B, VGND
     - D, gate P2B, N2, gate N1, H2, gate P2, VPWR
   * - core, gate N4
     - N3, gate N4, VGND
     - N1, gate N4, VPWR
   * - core, gate N2
     - VGND, gate N2, N1
     - VPWR, gate N2, N3
   * - N4 island
     - VGND, gate P4B, F4, gate N1, N4, gate P4, D
     - VPWR, gate P4, H4, gate N3, N4, gate P4B, D
   * - phase pair of N4
     - P4, gate P4B, VGND, gate GATE, P4B
     - P4, gate P4B, VPWR, gate GATE, P4B
   * - output buffer
     - QB, gate N4, VGND, gate QB, Q
     - QB, gate N4 (W = 0.42), VPWR, gate QB (W = 0.55), Q

Each core island holds the NMOS and the PMOS that share a gate, so its gate runs through
and needs one contact. The price is that N1 and N3 each have one drain in either core
island, with the NMOS drain of one node under the PMOS drain of the other. The core island
with gate N4 is placed next to the N2 island because its column matches the CCE gate of
the N2 island (N3 on the NMOS, N1 on the PMOS), and the island with gate N2 matches the N4
island the same way. So N1 and N3 cross only once, between the two core islands.

In the N2 and N4 islands every gate is split. The NMOS half is contacted in the lower row
and the PMOS half in the upper row. The transmission gates are brought out on poly arms to
their phase pair. The NMOS arm ends in a contact that the phase pair's outer drain reaches
in li1, and the PMOS arm joins the phase pair's second gate in poly. The footer and header
gates are contacted beside their gates and fed in met1. The region between the CCE gate
and the footer or header gate is widened by 0.205 um so that the two gates' contacts clear
each other.

N3 runs in li1 on the middle track (y = 1.27) from the CCE gate of the N2 island to the
core. It steps up to y = 1.61 in front of the second core island to reach that island's N3
drain. N1 runs the same way from the N4 island. It crosses N3 in met1, dropping from its
track at x = 5.77. The other cross-connections run in met1 on six tracks:

.. list-table::
   :header-rows: 1

   * - y (um)
     - Left half
     - Right half
   * - 0.59
     - N2
     - N4
   * - 0.93
     - P2B, then N2 into its core gate
     - P4B
   * - 1.27
     - GATE
     - GATE
   * - 1.61
     - P2
     - P4
   * - 1.945
     - N1
     - N3
   * - 2.27
     - D
     - D

GATE drops to y = 0.93 while it passes the met1 drop of N1. N4 drops to y = 0.45 beyond
the N4 island, where it passes under the P4B pad on its way to the buffer. Pads on the
track at y = 2.27 are placed only where the track at y = 1.945 is empty.

The PMOS of the buffer's second inverter is 0.55 um wide and the first one's is 0.42 um,
so the second strip overlaps the first one's plain rail end and the diffusion steps there.

Separations between source and drain regions (diffusion less poly), n to n and p to p, as
measured on the GDS by ``tests/test_dice_layout.py``:

.. list-table::
   :header-rows: 1

   * - Pair
     - Separation (um)
   * - N1-N2, N2-N3, N3-N4, N4-N1
     - 1.31 each
   * - N1-N3
     - 1.715
   * - N2-N4
     - 4.865
   * - P2-N2, P4-N4 (the least between a phase net and a node)
     - 1.01
   * - P2B-N2, P4B-N4
     - 2.015
   * - P2-P4 (the least between the phase pairs)
     - 7.445

The cell passes signoff's drc, abutment, lvs, pex, lef, original, logic, liberty and arcs
checks at both corners in the run of ``reports/ci_budget.md``, and the routed block holds it
as its status latch. Its sizes come from the runs of *DICE latch sizing*. On its extracted
netlist every single strike and every periphery strike recovers and both values are written
from ``mw_inv_1`` at both corners, while four of the six node pairs flip it at each value
(*Strike study*).
