Design review
=============

The plan of the library was reviewed before it was built. Each finding below gives the
case that fails, its severity, the fix we took, and what covers it now: a test, a signoff
check, or the row of ``signoff/pending`` that stays open until the part exists.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 8 35 30 22

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R1
     - high
     - A real driver cannot write either latch. All eight transmission gates share the D net,
       and a kit buf_2 on D is pulled to 0.07 V at tt by the twelve holding NMOS, so the latch
       keeps its 0. Writing 0 fails the same way against the holding PMOS. Signoff's arcs drive
       D with an ideal ramp and would not see it.
     - The holding devices of the D-class nodes are cut off while GATE is high: one footer
       NMOS per array column and one header PMOS per array row (one of each per D-class node
       in DICE). A write bench drives D from ``mw_inv_1`` at every corner.
     - Locked rows ``dice_write``, ``hydra_write``, ``hydramux_write``; open as
       ``release:bench:write_*`` and ``mosaic:spec:*_write`` until the latches and
       ``mw_inv_1`` exist.
   * - R2
     - high
     - One strike on a single GATE_B net opens all eight transmission gates for about 0.4 ns
       at tt and 0.55 ns at ss. With D moved after GATE falls, that writes the latch. A
       campaign that strikes only N1 to N16 with D at the stored value cannot show it.
     - Three phase pairs in Hydra-DICE, each serving at most three D-class nodes, and one
       phase pair per transmission gate in DICE. D goes to the complement after GATE falls in
       every case, and every periphery net is struck alone.
     - Locked rows ``*_periphery_strikes`` and ``dice_periphery_failures``; open as
       ``release:bench:seu_*``. Case 1 of the second review below extends this to the Hydra
       rows.
   * - R3
     - high
     - The strike campaign overruns CI: 5,624 runs at two corners plus a fault that reruns
       the whole campaign, 23 to 75 minutes on 2 cores.
     - Each case starts from the hold state, the step is capped at 10 ps with a breakpoint at
       the strike, cases are batched per ngspice process, and a case may cost 0.2 s of one
       core. The CCE-removal fault strikes only the 196 triples that touch the removed CCE,
       at tt.
     - Open as ``release:bench:seu_*`` and ``release:fault:cce_removal``. The stage times in
       ``reports/ci_budget.md`` are to be extended with these benches.
   * - R4
     - high
     - Characterisation overruns CI: one process per table with 4 s of model loading each,
       every side state of ``mw_mux4_1`` swept in full and 5 x 5 constraint tables take 40 to
       65 minutes on 2 cores.
     - One ngspice process per cell and corner, the slowest side state found at two table
       points before one full sweep, 3 x 3 constraint tables seeded from their neighbours.
     - Open as ``release:view:liberty`` and ``mosaic:liberty``.
   * - R5
     - high
     - Yosys refuses the shared tri-state bus (``check -assert``) and ``opt_clean -purge``
       deletes the double-height tap and fill, so the routed check could never see every cell.
     - The mapped netlist goes to the flow as ``SYNTH_NETLIST_FILES``, which skips Yosys.
     - Open as ``release:block:register_file`` and ``mosaic:routed``.
   * - R6
     - medium
     - Abutment by side-zone classes does not reduce the work: sky130_fd_sc_hd has 393 left
       and 417 right classes, about 640,000 pairs, 10 to 28 minutes on one core, and mirrored
       rows meet at any offset.
     - Each cell is judged once against the library's boundary bands, and only a cell that
       breaks the half-spacing rule is merged pairwise with the opposite sides.
     - Open as ``release:kit:abutment`` and ``release:fault:abutment``.
   * - R7
     - medium
     - The platform's tap script staggers taps (14 um in even rows, 28 um in odd rows) and
       leaves a double-height cell 13.5 um between taps, so a wide Hydra-DICE cell cannot be
       legalised.
     - Our own tap script places ``mw_tapdbl_1`` in columns at a 28 um pitch on every pair of
       rows. The tap cell moves to the first wave.
     - Open as ``release:cell:mw_tapdbl_1`` and ``release:block:register_file``.
   * - R8
     - medium
     - No cell of sky130_fd_sc_hd carries prBoundary (235/4): 433 use 236/0 and the tap and
       fill cells carry none, so the kit would report every kit cell.
     - The library description gives an ordered list of outline sources. ``tech.py`` holds
       the whole sky130A layer map.
     - The layer map: ``tests/test_tech.py::test_layer_map_is_the_whole_kit_map``. The
       outline sources: open as ``release:kit:reader`` and ``release:kit:grid``.
   * - R9
     - medium
     - klayout.db's LEF reader keeps only shapes, so CLASS, SITE, SYMMETRY, USE and
       DIRECTION cannot be judged, and an empty or junk LEF reads as zero macros.
     - OpenROAD's OpenDB reads the attributes. GDS cells and LEF macros must match both
       ways, and a LEF with no macros or an unreadable statement ends the kit with exit 2.
     - Open as ``release:kit:reader`` and ``release:kit:abstract``.
   * - R10
     - medium
     - ``[[rebuilt]]`` would compare each view with itself when the build writes over the
       committed files, so a stale commit would pass.
     - Built views go under ``build/`` only. ``[[rebuilt]]`` compares ``build/lef`` with
       ``lef/``, and a committed LEF says in its first line which command made it.
     - Signoff's ``rebuilt`` check on both LEF views, in every CI run. Liberty, Verilog and
       datasheets join it when they are built.
