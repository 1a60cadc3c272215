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
