Design review
=============

Two readings of the plan found the cases below before the parts they touch were built.
Each finding gives the case that fails, its severity, the fix we took, and what covers it
now: a test, a signoff check, or the row of ``signoff/pending`` that stays open until the
part exists.

First review
------------

The voltages, times and counts in this table are the ones the first review reported with
its findings. They were not run again here.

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
     - ``mw_dicelatch_1`` has a footer and a header on each D-class node. Its schematic
       writes both values with D driven by an inverter of ``mw_inv_1``'s size at tt, ss, sf
       and fs (the sizing run of *DICE latch sizing*). On the extracted netlists, the write
       bench ``write_dice`` drives D through ``mw_inv_1`` and writes both values at both
       locked corners, and the row ``dice_write`` passes in the signoff run of ``.ci/run`` on
       commit fb21861 (*Strike study*, section Writing with a real driver).
       ``hydra_write`` and ``hydramux_write`` stay open as ``release:bench:write_hydra*`` and
       ``mosaic:spec:hydra*_write`` until those latches are built.
   * - R2
     - high
     - One strike on a single GATE_B net opens all eight transmission gates for about 0.4 ns
       at tt and 0.55 ns at ss. With D moved after GATE falls, that writes the latch. A
       campaign that strikes only N1 to N16 with D at the stored value cannot show it.
     - Three phase pairs in Hydra-DICE, each serving at most three D-class nodes, and one
       phase pair per transmission gate in DICE. D goes to the complement after GATE falls in
       every case, and every periphery net is struck alone.
     - ``mw_dicelatch_1`` makes one phase pair from GATE for each transmission gate, with
       that gate's footer and header on it. The strike campaign ``seu_dice`` moves D to the
       complement after GATE falls in every case and strikes each of the ten periphery nets
       alone at both values. All 20 cases recover at both corners, and the rows
       ``dice_periphery_strikes`` and ``dice_periphery_failures`` pass in the signoff run of
       ``.ci/run`` on commit fb21861 (*Strike study*). The Hydra rows stay open as
       ``release:bench:seu_hydra*`` until those latches are built. Case 1 of the second
       review below extends this to them.
   * - R3
     - high
     - The strike campaign overruns CI: 5,624 runs at two corners plus a fault that reruns
       the whole campaign, 23 to 75 minutes on 2 cores.
     - Each case starts from the hold state, the step is capped at 10 ps with a breakpoint at
       the strike, cases are batched per ngspice process, and a case may cost 0.2 s of one
       core. The CCE-removal fault strikes only the 196 triples that touch the removed CCE,
       at tt.
     - The campaign of ``seu_dice`` runs this way (*Strike study*, sections How the bench
       runs and Cost): each process starts from the hold state of one stored value. The cost
       per case straddles 0.2 s on this machine and stays open as
       ``study:strike_case_cost``. Run C2 of ``reports/ci_budget.md`` gives the stage times
       on 2 cores with the benches. The Hydra campaigns and ``release:fault:cce_removal`` stay
       open.
   * - R4
     - high
     - Characterisation overruns CI: one process per table with 4 s of model loading each,
       every side state of ``mw_mux4_1`` swept in full and 5 x 5 constraint tables take 40 to
       65 minutes on 2 cores.
     - One ngspice process per cell and corner, the slowest side state found at two table
       points before one full sweep, 3 x 3 constraint tables seeded from their neighbours.
     - ``mosaic-warden characterise`` runs one ngspice process per cell and corner and finds
       the slowest side state at two table points (``doc/characterisation.rst``). The CI stage
       ``lib`` times it on 2 cores in ``reports/ci_budget.md``. The latch deck searches each
       point of its 3 x 3 setup and hold tables inside ngspice, starting from the point
       before it (*Characterisation*, section Latches).
   * - R5
     - high
     - Yosys refuses the shared tri-state bus (``check -assert``) and ``opt_clean -purge``
       deletes the double-height tap and fill, so the routed check could never see every cell.
     - The mapped netlist goes to the flow as ``SYNTH_NETLIST_FILES``, which skips Yosys.
     - ``block/readout.v`` goes to the flow as ``SYNTH_NETLIST_FILES``. Its four
       ``mw_einvp_1`` share the net ``bus_n``, and the later steps accepted it: the block is
       routed in every CI run and signoff's ``routed`` check passes on it, with
       ``tests/test_block.py`` reading every bit back over the bus in Icarus. The
       double-height tap and fill are not built yet, so their part stays open as
       ``release:block:register_file``.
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
     - Signoff's ``rebuilt`` check in every CI run, on the LEF views, both Liberty files, the
       Verilog models with their specify blocks, and the datasheets with their layout
       pictures. Each is written under ``build/`` and compared with its committed copy.

Second review
-------------

A second reading of the plan and the locked specification found five cases. None of the
parts they touch is built yet, so no case was run on our cells. Each case holds for the
plan as written. The fix of each goes into the description of the part in
*Parts of the first release still to be built*, into a row of our own configuration where a figure can carry it,
and onto the pending list.

.. list-table::
   :header-rows: 1
   :widths: 5 8 35 30 22

   * - Case
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - 1
     - high
     - A periphery strike that flips a Hydra latch passes every locked row, because the
       Hydra rows read ``failures`` and the natural reading of ``failures`` leaves
       periphery cases out, as ``strikes`` does.
     - ``failures`` counts the distinct failing cases of every kind. Our own rows hold
       ``periphery_failures`` of both Hydra cells to zero as well.
     - Rows ``hydra_periphery_failures`` and ``hydramux_periphery_failures``, open until
       those latches are built. The campaign prints ``failures`` as the count of every failing
       case of every kind, and ``tests/test_strike.py`` holds it to the sum of the classes
       with a failing case in each.
   * - 2
     - medium
     - The DICE ``nodes`` figure measures only CCE neighbours, so N1 beside N3 (or N2 beside
       N4), the pairs that flip DICE, can be drawn 0.6 um apart while ``dice_min_um`` still
       reads 1.0 um.
     - The same-class pairs are measured too, at the same 1.0 um, and printed as
       ``dice_class_min_um``.
     - Row ``dice_class_separation``; open as ``release:case:dice_same_class``.
   * - 3
     - high
     - Recovery is limited by the weak-NMOS corner, but the campaign runs only at tt and ss,
       where both devices are slow. A layout that no longer recovers there passes every row.
     - A fixed list of contested triples is run again on the extracted netlist with the
       skewed models, and its failures are printed as ``skew_failures``.
     - Rows ``hydra_skew_failures`` and ``hydramux_skew_failures``; open as
       ``release:case:contested_corners``.
   * - 4
     - medium
     - Two phase inverters drawn side by side let one particle hit two phase nets. In DICE
       that is an ordinary write, and in Hydra it opens up to six D-class nodes. Periphery
       nets are struck only alone and ``nodes`` measures only storage nodes.
     - Phase pairs, footers and headers are held apart from each other and from the nodes
       they can upset, and printed as ``*_periphery_min_um``.
     - Rows ``*_periphery_separation``; open as ``release:case:phase_separation``.
   * - 5
     - medium
     - The kit's abutment check leaves out npc. A cell with a poly contact 0.185 um from its
       side edge keeps every listed layer at half spacing, but its npc ends 0.085 um from
       the edge and two such cells abutted leave 0.17 um, under the 0.27 um rule.
     - npc becomes a boundary layer with its width, spacing and notch rules, as refined in
       finding C5 below.
     - Open as ``release:kit:abutment_npc``.

Review of the fixes
-------------------

The five fixes change the plan, so they were worked through once more on concrete cases
before anything is built on them. The numbers below come from ngspice 45 runs, made for
this review on 2026-12-19, of a schematic model of the Hydra-DICE core (24 CCEs, footers
and headers of two 0.42 um fingers, 1.5 fF on each node, no parasitics). The node capacitance is an assumption, so
the voltages show trends rather than margins. The drive currents were measured with single
0.42/0.15 um devices at 1.8 V and 25 C.

.. list-table::
   :header-rows: 1
   :widths: 5 8 45 42

   * - Id
     - Severity
     - Failing case
     - Fix
   * - C1
     - medium
     - If cases are classed by how many nets are struck, a footer-source strike counts as a
       single as well as a periphery case, and one failing case prints ``failures`` = 2.
       If periphery cases counted in ``strikes``, 20 missing storage cases would go unseen,
       because ``dice_strikes`` >= 28 is exactly 2 x (4 + 6 + 4).
     - Class each case by its kind (single, pair, triple, periphery, skew). ``failures`` is
       the number of distinct failing cases over all kinds. ``strikes`` and
       ``dead_strikes`` count storage cases at the signoff corner only. Deck tests: one
       periphery failure gives failures 1, single 0, periphery 1; one single failure gives
       1, 1, 0.
   * - C2
     - low
     - The natural DICE layout shares the D diffusion between the N2 and N4 transmission
       gates, which puts N2 and N4 about 0.61 um apart. When both nodes lie on one strip, a
       distance taken between whole diffusion polygons is 0 or not taken at all.
     - Measure between the source and drain regions of each net (diffusion less poly).
       Print ``dice_class_min_um`` apart from the locked figure. 1.0 um fits in one row.
   * - C3
     - high
     - On this kit the model section ``sf`` is the strong-NMOS, weak-PMOS one: a 0.42/0.15
       nfet_01v8 gives 214 uA in ``sf``, 185 uA in ``tt`` and 157 uA in ``fs``, and the hvt
       PMOS gives 41.6, 55.5 and 72.1 uA. A bench that runs ``sf`` as its slow-NMOS corner
       runs the easiest case. The contested node (one NMOS through a footer against two
       PMOS) settles at 0.16 V at tt, 0.10 V in ``sf`` and 0.26 V in ``fs`` in the model.
       Signoff hands the bench only the header of its own corner.
     - Name the skew runs by device behaviour (weak NMOS is section ``fs`` here) and test
       the drive order in a deck. Take the model path from signoff's header, change only the
       section, and keep that run's VDD and temperature; fail when the line cannot be read.
       The contested list is fixed by topology: every triple that holds a pair leaving one
       node with two flipped neighbours (N1+N9, N8+N16, N4+N12, N5+N13 for D = 0; N2+N4,
       N13+N15, N1+N3, N14+N16 for D = 1), 112 cases, about 45 core-seconds per cell and
       corner. Count skew cases in ``skew_failures`` and their dead cases apart.
   * - C4
     - medium
     - Phase nets reach diffusion only at their inverters' drains. A hit on one phase
       pair's drain and a storage node flips four nodes: the pair serving N4, N5 and N15
       next to N9 also flips N9. A hit on N1 and N9 with footer column 0 lifts that footer
       to about 1 V while N5 depends on it alone. Folding these distances into the locked
       minimum would hide which rule failed.
     - Measure between groups: each storage node, each phase pair, each footer and header
       source. Require 1.0 um between a phase pair and a storage node, between two phase
       pairs, and between a footer or header and the contested pair it carries. Print
       ``*_periphery_min_um``. Fix the phase-pair assignment as {N2, N7, N13},
       {N4, N5, N15}, {N10, N12}, which splits all four contested pairs.
   * - C5
     - medium
     - Every kit neighbour's npc band reaches the edge at y 0.975 to 1.345 um. Our npc
       stopping 0.135 um from the edge there keeps the half rule but lies 0.135 um from the
       kit band after abutment. A 0.37 um band meeting a taller one makes 0.07 um jogs, not
       a notch.
     - Inside the window y 0.705 to 1.615 um npc keeps 0.27 um from a side edge or crosses
       it; outside it the half rule holds. Check spacing on the merged cell too. Plant four
       cases: 0.085 um (fails), 0.135 um inside the window (fails), 0.135 um outside it
       (passes), a band crossing the edge (passes).
   * - F1
     - medium
     - With D = 1 the complement nodes held by two rail NMOS (N6, N8, N9, N11) peak at only
       0.83 to 0.86 V after 50 fC in the model, so ``hydra_dead_strikes`` <= 0 is at risk;
       158 of 1,392 cases at tt were dead in the model.
     - Run the 32 single-node cases first on the extracted netlist. If nodes stay live by
       too little, the campaign charge is raised to one stated value for every case, and
       the holding NMOS keep their size.
   * - F2
     - low
     - ``hydra_periphery_strikes`` >= 20 cannot be met by one pass over about 16 periphery
       nets (6 phase, 4 footer, 4 header, 2 in the buffer).
     - Every periphery net is struck at both data values, about 32 cases.

Found sound: the intent of case 1's fix, since the DICE rows keep their meaning and
``dice_pair_failures`` >= 1 is still reached (N1 with N3 and N2 with N4 fail at both data
values in the model); that 1.0 um between DICE same-class nodes fits in one row; that the
contested list needs no seed; and that the 112 contested cases recover in the model at
the weak-NMOS section at 1.6 V and 100 C with a one-finger footer, the contested node
staying between 0.10 and 0.34 V.


Second review
-------------

The plan was changed after the first DICE latch was measured: the latches gained an input
stage, channel length became a sizing variable, and the strike campaign got a cost limit per
case. One reviewer worked cases through the changed plan with schematic models of both
latches. The figures in the failing cases are that review's and were not run again here.

.. list-table::
   :header-rows: 1
   :widths: 5 8 35 30 22

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R11
     - high
     - A Hydra-DICE strike case costs 0.56 to 0.72 s of one core at the 10 ps cap, against the
       0.35 s limit, so CI on 2 cores would overrun.
     - The step cap is the lever, taken only where a fixed list of cases gives the verdicts of
       a 1 ps-capped run exactly.
     - Open with the Hydra-DICE strike campaign (``release:bench:seu_hydra``). The DICE cost
       per case stays open as ``study:strike_case_cost``.
   * - R12
     - medium
     - A multi-finger input inverter holds DB so hard that a 50 fC strike on it stays under
       VDD/2, so that periphery case tests nothing.
     - ``dead_strikes`` counts storage cases only, every periphery case prints its peak, and
       the study names each periphery net that the charge does not carry past VDD/2.
     - The DICE periphery peaks in *Strike study* and ``reports/strike_summary.md``.
   * - R13
     - medium
     - A 0.42 um hvt PMOS at L 0.45 or 0.5 um stops ngspice in section ss, and at 0.4 um reads
       microamperes of off current there.
     - Every (W, L) candidate is opened in sections tt, ss, ff, sf and fs at both corner
       temperatures before a sizing run may use it.
     - The candidate screen of *DICE latch sizing*, which drops those three PMOS sizes (and
       the nfet 0.42/0.18 um), the sizing bench's refusal of a device the screen dropped, and
       ``tests/test_candidates.py``, which reruns the ss section on them. For the Hydra-DICE
       latch, run H0 of *Hydra-DICE latch sizing* (the screen again, on commit ba154f5)
       dropped the same four, and runs H1 and H2 checked every device of the schematic and
       of its twelve alternative sizings against it. Every length of the cell is one the
       screen kept.
   * - R14
     - medium
     - With long holding PMOS, a DICE restore time at the 10 ps cap differs from a
       1 ps-capped run by more than 5 ps.
     - Verdicts must agree exactly, and restore times within 1% or 10 ps, whichever is larger.
     - Open with the step-cap study of the Hydra-DICE campaign.
   * - R15
     - low
     - With the input stage, D = 0 puts 1 on the D-class nodes. A bench that set its hold
       state from the old text would label every state with the wrong D and could drive D so
       that DB equals the stored nodes, which hides an opened gate.
     - Tables are written in terms of the value on the D-class nodes, and every bench reaches
       a hold state by a write through the D pin.
     - The sizing bench and the write bench write through D. The strike campaign finds the
       D-class nodes as the ones a transmission gate writes, drives D to the complement of
       their value, and begins each process with a write through D that must leave the node
       map of the cell definition (``test_a_write_through_d_must_leave_the_node_map`` and
       ``test_the_deck_arms_each_strike_at_a_breakpoint_with_the_stated_charge``). For the
       Hydra-DICE latch, runs H1 and H2 of *Hydra-DICE latch sizing* reach every hold state
       by a write through D, with D driven by ``mw_inv_1``, and name each state by the value
       on the eight D-class nodes, which the bench finds from the schematic. The skew list
       of *Parts of the first release still to be built* is named by that value, and
       ``test_contested_pairs_of_the_hydra_latch_are_the_skew_list`` finds the same pairs
       from the schematic's CCEs.
