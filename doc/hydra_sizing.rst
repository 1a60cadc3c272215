Hydra-DICE latch sizing
=======================

``mw_hydralatch_1`` keeps its value in sixteen storage nodes, N1 to N16, laid out as a 4 x 4
array and numbered row by row. Every pair of row neighbours and every pair of column
neighbours is joined by a cross-coupled element (CCE), 24 in all. The D-class nodes, N2, N4,
N5, N7, N10, N12, N13 and N15, form a checkerboard with the other eight. D drives an input
inverter, whose output DB is written into the eight D-class nodes through eight transmission
gates, so the D-class nodes hold the complement of D. Q is one inverter from N4, so Q follows
D. In a row CCE the A end (the PMOS gate) is the D-class node, and in a column CCE it is the
other node, so with 0 on the D-class nodes the twelve row CCEs conduct and the twelve column
CCEs are cut off, and with 1 the other way round.

This note shows how the devices were sized on the schematic, before the layout was drawn. The
bench is the one of *DICE latch sizing*, and the sections below give only what differs for
this cell. As there, a hold state is named by the value on the D-class nodes (*stored 1*
is 1 on N2, N4, N5, N7, N10, N12, N13 and N15, written by D = 0).

The circuit
-----------

The device groups are these:

- The array of 24 CCEs holds the value.
- The input inverter drives DB from D. DB carries eight transmission gates and, while the
  latch is transparent, the eight D-class nodes behind them, so the inverter has two fingers
  of each type.
- Eight transmission gates write DB into the D-class nodes while GATE is high.
- Footers and headers cut off the CCE devices that hold the D-class nodes while GATE is high.
  The row-CCE NMOS that pull a D-class node down have their sources on the footer of that
  node's array column (F1 to F4), and the column-CCE PMOS that pull a D-class node up have
  theirs on the header of its array row (H1 to H4). A strike on one footer or header
  therefore reaches the nodes of one column or one row.
- Three phase pairs, PH1/PH1B, PH2/PH2B and PH3/PH3B, each make the two phases from the GATE
  pin with their own two inverters. Pair 1 serves N2, N7 and N13, pair 2 serves N4, N5 and
  N15, and pair 3 serves N10 and N12, so the two nodes of every contested pair (below) sit on
  different pairs. Each footer and header takes the phase of a D-class node it carries: F1
  from pair 2 (N5), F2 and F4 from pair 3 (N10, N12), F3 from pair 1 (N7), H1 from pair 1
  (N2), H2 and H4 from pair 2 (N5, N15) and H3 from pair 3. That spreads the gating over the
  pairs, with five or six gates on each.
- The output inverter drives Q from N4.

Every NMOS is a sky130_fd_pr__nfet_01v8 finger of 0.42/0.15 um and every PMOS a
sky130_fd_pr__pfet_01v8_hvt. The chosen sizes:

.. list-table::
   :header-rows: 1
   :widths: 26 34 14 26

   * - Group
     - Devices
     - NMOS fingers
     - PMOS W/L (um)
   * - Input inverter
     - XMD1N, XMD2N, XMD1P, XMD2P
     - 2
     - two of 0.5/0.15
   * - Phase pairs, first inverter
     - XMPH1BN, XMPH1BP and the same of pairs 2 and 3
     - 1 each
     - 0.55/0.15
   * - Phase pairs, second inverter
     - XMPH1N, XMPH1P and the same of pairs 2 and 3
     - 1 each
     - 0.55/0.35
   * - Transmission gates
     - XMT2N, XMT2P to XMT15N, XMT15P
     - 1 each
     - 0.55/0.5
   * - Row CCEs
     - XMR2_1N, XMR2_1P to XMR15_16N, XMR15_16P
     - 1 each
     - 0.55/0.5
   * - Column CCEs
     - XMC1_5N, XMC1_5P to XMC16_12N, XMC16_12P
     - 1 each
     - 0.55/0.5
   * - Footers
     - XMF1 to XMF4
     - 1 each
     -
   * - Headers
     - XMH1 to XMH4
     -
     - 0.42/0.15
   * - Output inverter
     - XMO1N, XMO2N, XMOP
     - 2
     - one of 0.55/0.15

That is 91 transistors: the core of 64 that the paper counts (48 CCE devices and 16
transmission-gate devices), 8 gating devices and 19 in the periphery. A CCE device is named by
its A and B nodes (XMR2_1P is the PMOS of the row CCE with A = N2 and B = N1).

Channel lengths
---------------

Channel length was weighed for every group, because the hold leakage of this cell is almost
all off current of hvt PMOS and it has 45 of them. The table gives the choice and what set it.
The figures behind each reason are in the results below.

.. list-table::
   :header-rows: 1
   :widths: 24 12 64

   * - Group
     - L (um)
     - Why
   * - CCE PMOS
     - 0.5
     - At 0.15 um the contested neighbour reaches the switching point at fs_100C_1v60
       (contest margin -2.5% of VDD), and at 0.35 um the margin drops from 24.7% to 19.0%.
       0.5 um is also the least leakage the screen offers.
   * - CCE NMOS
     - 0.15
     - They must win the contests. At 0.35 um the contest margin drops to 16.7% and writing
       1 slows by a quarter.
   * - Transmission-gate PMOS
     - 0.5
     - Every hold state has eight of them with a drain or source at 0 V. At 0.15 um the worst
       state leaks 8.56 times the kit latch instead of 6.19, for 59 ps off D to Q fall.
   * - Transmission-gate NMOS
     - 0.15
     - An NMOS leaks little at any length, and a longer one passes a 1 worse still.
   * - Footers
     - 0.15
     - They sit in series with the NMOS of every contest. At 0.35 um the contest margin drops
       to 14.9%.
   * - Headers
     - 0.15
     - At 0.35 um the contest margin drops to 20.3% and the longest restore grows from 1.30 to
       1.60 ns.
   * - Phase inverters
     - 0.15, then 0.35
     - The second inverter's PMOS is off in every hold state. At 0.35 um it saves 2.1 pW
       against 0.15 um and costs 54 ps of GATE to Q rise.
   * - Input inverter
     - 0.15
     - At 0.35 um its PMOS cannot write 1 within a 1 ns GATE pulse at fs_100C_1v60, the one
       failing case of the alternatives.
   * - Output inverter
     - 0.15
     - At 0.35 um D to Q rise grows from 398 to 558 ps and the leakage barely moves.

The input inverter's fingers are set by the D pin's capacitance, whose limit is twice the
kit latch's D pin, 3.55 fF at tt and 3.32 fF at ss. On the DICE latch an input inverter of
two NMOS fingers and one 0.55 um PMOS finger gives 1.87 fF on the schematic (charge into D
over a full swing with GATE high, at tt) and 2.63 fF in the Liberty of the drawn cell. Two
PMOS fingers of 0.55 um would give 2.47 fF on the schematic, about 3.5 fF drawn by the same
ratio, too close to the limit at ss, and two of 0.5 um give 2.36 fF. Four PMOS fingers would
bring D to Q fall from 638 to 416 ps on the schematic but put the D pin far over its limit.

Candidate screen
----------------

Every (W, L) of the schematic is one that the candidate screen kept. Run H0 (``python -m
mosaic_warden.seu.candidates`` on commit ba154f5) opened the same 42 candidates as run S2 of
*DICE latch sizing*, kept the same 38, and read the same currents. It dropped pfet_01v8_hvt
0.42/0.4, 0.42/0.45 and 0.42/0.5, which fail or leak microamperes in section ss (finding R13
of *Design review*), and nfet_01v8 0.42/0.18. The sizing bench checks every device of every
netlist it runs against that screen, and it refused none.

What the bench adds for this cell
---------------------------------

The operating points, the driver, the write and the single strike are those of *DICE latch
sizing*. The bench adds the contested triples, runs at a second charge, and has an
alternative for every group of the table above.

A node is contested when, in the stored state, one device holds it and at least two devices
that are off now would push it to the other rail once their gate nodes flipped. The bench
finds these from the schematic's CCEs and the stored value, and every pair of such gate
nodes is a contested pair. For this cell that gives four pairs for each value, the skew list
of *Parts of the first release still to be built* (N1 + N9, N8 + N16, N4 + N12 and N5 + N13
with 0 stored, N2 + N4, N13 + N15, N1 + N3 and N14 + N16 with 1 stored). Each contested node
is an edge node of the array, held by its one row or column neighbour. Every triple that
holds a contested pair is struck in section fs, the weak-NMOS section, at both of its
points, which makes 56 triples for each value. All three nodes are hit at the same instant,
each in the sense that moves it off its level. A triple is live when every struck node
crosses VDD/2, and its restore time is that of its slowest struck node. The DICE latch has
no contested node, and ``tests/test_sizing.py`` holds the pairs found in the Hydra-DICE
schematic equal to the skew list.

A pair margin, as the DICE note defines it, is not given, because no pair of nodes loses
this cell's value. The cell definition says so with ``recovers = 3``.

Results at 50 fC
----------------

Every figure in this section comes from run H1, ``python -m mosaic_warden.seu.sizing
mw_hydralatch_1`` on commit 50d397b, with the strike charge of the campaign, 50 fC. Every
write passed and every single strike and contested triple passed at all six points. No case
failed.

.. table:: Write times from GATE rising, run H1

   ================  =============  ======  =============  ======
   Operating point   Write 0:       Q (ps)  Write 1:       Q (ps)
                     D-class (ps)           D-class (ps)
   ================  =============  ======  =============  ======
   ``tt_025C_1v80``  335            382     636            424
   ``ss_100C_1v60``  534            616     957            841
   ``sf_025C_1v80``  308            362     633            392
   ``sf_100C_1v60``  383            447     756            467
   ``fs_025C_1v80``  376            410     589            560
   ``fs_100C_1v60``  491            518     711            723
   ================  =============  ======  =============  ======

The D-class time is that of the last of the eight nodes to cross VDD/2. Writing 1 is the
slow direction, as in the DICE latch, and here the input inverter's two PMOS fingers charge
eight nodes through eight transmission gates.

.. table:: Strikes, run H1

   ================  ==================  ============  ==========  =================  ============
   Operating point   Contest margin (V)  Longest       Dead        Contested triples  Longest
                                         single                    (failing, dead)    triple
                                         restore (ps)  singles                        restore (ps)
   ================  ==================  ============  ==========  =================  ============
   ``tt_025C_1v80``  0.523 (29.1%)       1218          4                              
   ``ss_100C_1v60``  0.463 (28.9%)       1693          0                              
   ``sf_025C_1v80``  0.534 (29.7%)       1358          4                              
   ``sf_100C_1v60``  0.492 (30.8%)       1620          0                              
   ``fs_025C_1v80``  0.507 (28.2%)       1097          4           112 (0, 8)         1703
   ``fs_100C_1v60``  0.395 (24.7%)       1302          0           112 (0, 0)         2060
   ================  ==================  ============  ==========  =================  ============

The dead singles are N6, N8, N9 and N11 with 1 stored, at every point at 25 C. Each of these
nodes holds 0 through two column-CCE NMOS whose gates are at 1 and whose sources are on
VGND, with no footer in series, and 50 fC lifts it to 0.67 V at tt and 0.55 V at
sf_025C_1v80. This is finding F1 of the first review. Each of the eight dead triples at
fs_025C_1v80 has one of these four nodes as its third node. A dead case passes without
testing recovery, so run H2 repeats every case at a higher charge.

The longest restore of a triple, 2.06 ns at fs_100C_1v60, is N2 + N4 + N7 with 1 stored.
Several triples flip the contested node as well, so that four nodes are upset, and the cell
still recovers. With N1 + N3 + N10 and 1 stored, for example, N2 is carried all the way to
0 V at fs_025C_1v80 and comes back in 0.86 ns.

Results at 80 fC
----------------

Run H2, ``python -m mosaic_warden.seu.sizing mw_hydralatch_1 --charge-fc 80 --chosen-only``
on commit ba154f5, strikes every case of run H1 with 80 fC. At sf_025C_1v80, where 50 fC
lifts those nodes least, the two cases N6 and N8 with 1 stored were struck alone at 70, 80
and 100 fC, and 70 fC already carried them to 1.16 and 1.20 V. 80 fC leaves a margin for the
junction capacitance that the drawn cell adds. The charge of the strike campaign on the
extracted netlist is chosen there, from its own first run of the singles.

.. table:: Strikes at 80 fC, run H2

   ================  ==================  ============  =================  ============
   Operating point   Contest margin (V)  Longest       Contested triples  Longest
                                         single                           triple
                                         restore (ps)                     restore (ps)
   ================  ==================  ============  =================  ============
   ``tt_025C_1v80``  0.520 (28.9%)       1266
   ``ss_100C_1v60``  0.454 (28.4%)       1741
   ``sf_025C_1v80``  0.527 (29.3%)       1406
   ``sf_100C_1v60``  0.490 (30.6%)       1668
   ``fs_025C_1v80``  0.504 (28.0%)       1145          112, all pass      1751
   ``fs_100C_1v60``  0.354 (22.1%)       1350          112, all pass      2107
   ================  ==================  ============  =================  ============

Every strike of run H2 was live and every case passed. The writes are those of run H1.

The alternatives
----------------

At the worst point of run H1, ``fs_100C_1v60``, the bench also ran every write and single
strike with twelve other sizings, each changing one group. The side-by-side figures come
from ``python -m mosaic_warden.compare mw_hydralatch_1 --netlist NETLIST`` at tt_025C_1v80,
with the schematic or the alternative's netlist that run H1 wrote as NETLIST and the kit's
extracted ``sky130_fd_sc_hd__dlxtp_1`` beside it, on commit 50d397b for the chosen sizes and
ba154f5 for the others (the two differ only in the sizing bench). The input slew is 0.1 ns
and Q carries 5 fF. *Most leakage* is the largest ratio of our hold leakage to the kit latch's
over the four hold states.

.. table:: Sizings at fs_100C_1v60 (run H1) and side by side at tt_025C_1v80

   ======================  ==============  ============  ==========  ===========  ===========  ========
   Sizing                  Contest margin  Restore (ps)  Write 1     D to Q (ps)  GATE to Q    Most
                           (V)                           (ps)        rise / fall  (ps)         leakage
   ======================  ==============  ============  ==========  ===========  ===========  ========
   Chosen sizes            0.395 (24.7%)   1302          711         398 / 638    488 / 637    6.19
   TG PMOS L 0.15          0.395 (24.7%)   1302          496         366 / 579    424 / 546    8.56
   TG PMOS L 0.35          0.395 (24.7%)   1302          637         385 / 619    469 / 612    7.23
   Phase PMOS L 0.15       0.395 (24.7%)   1302          658         397 / 645    434 / 606    6.44
   CCE PMOS L 0.15         -0.040 (-2.5%)  730           536         362 / 519    457 / 522    8.56
   CCE PMOS L 0.35         0.304 (19.0%)   1039          637         381 / 592    472 / 592    7.12
   CCE NMOS L 0.35         0.267 (16.7%)   1351          905         426 / 736    515 / 732    6.55
   Input PMOS doubled      0.395 (24.7%)   1302          563         401 / 416    488 / 498    6.95
   Input PMOS L 0.35       0.395 (24.7%)   1302          fails       400 / 1084   488 / 933    6.00
   Output PMOS L 0.35      0.395 (24.7%)   1403          716         558 / 643    642 / 642    6.19
   Gating 2 fingers        0.415 (26.0%)   1125          752         399 / 643    526 / 672    6.19
   Footers L 0.35          0.238 (14.9%)   1302          730         398 / 638    494 / 654    6.19
   Headers L 0.35          0.325 (20.3%)   1603          729         398 / 637    513 / 654    6.19
   ======================  ==============  ============  ==========  ===========  ===========  ========

With its input PMOS at L 0.35 um, the latch writes the D-class nodes only 1.04 ns after GATE
rises at fs_100C_1v60, after the 1 ns pulse has ended, and keeps its old value.

Hold leakage
------------

The hold leakage of the schematic beside the kit latch and the DICE latch's schematic, from
``python -m mosaic_warden.compare CELL --netlist cells/CELL/CELL.cdl --corner CORNER`` (run
H1, commit 50d397b). The kit latch is its extracted layout.

.. table:: Hold leakage (pW) of the schematics, run H1

   ================  =========  =====  ===========  ==========  =========  ===========
   State             Hydra-     DICE   dlxtp_1      Hydra-DICE  DICE       dlxtp_1
                     DICE tt    tt     tt           ss 100 C    ss 100 C   ss 100 C
   ================  =========  =====  ===========  ==========  =========  ===========
   D=0 GATE=0 Q=0    26.0       9.57   9.83         10.1        4.06       20.4
   D=0 GATE=0 Q=1    34.6       9.90   5.76         13.1        4.19       20.5
   D=1 GATE=0 Q=0    43.1       14.8   12.4         15.8        5.84       22.0
   D=1 GATE=0 Q=1    50.9       14.9   8.22         16.3        5.33       22.0
   ================  =========  =====  ===========  ==========  =========  ===========

At tt the schematic leaks 2.64, 6.00, 3.49 and 6.19 times the kit latch in these four states,
against the target of four times. The two states with Q = 1 miss it. In those states the
D-class nodes hold 0, so each of the eight transmission-gate PMOS has a terminal at 0 V
under a gate at VDD, and so do the twelve column-CCE PMOS that are cut off. With D = 1 the
input inverter's two PMOS are off as well, and DB at 0 V puts the second terminal of every
transmission-gate PMOS at 0 V too. Twenty PMOS of 0.55/0.5 um at about 0.75 pA each are
already 27 pW, more than the whole target of the state D = 0, Q = 1 (23.0 pW), so no choice
of length among the screened candidates meets it. The kit latch, with its few PMOS of 0.15 um,
leaks least exactly in these states. At ss and 100 C the schematic leaks half to three
quarters of the kit latch, because the long PMOS barely warm up while the kit's short ones
do. The drawn cell adds the junctions that the schematic lacks, which made up most of the
DICE latch's leakage at 100 C.

What was not run
----------------

These runs are on the schematic only. Strikes on pairs, on triples outside the contested
list, on the periphery nets, and in sections other than fs for the triples were not run
here, nor other loads on Q, other GATE slews or device mismatch. Section ff was opened by the
candidate screen but not run in the bench. The strike campaign on the extracted netlist
covers every single, pair and triple and every periphery net, and the characterisation gives
the delays and leakage of the drawn cell.

What the sizes mean for the layout
----------------------------------

The cell is not drawn yet. The sizes above set most of its width: the 32 PMOS of L 0.5 um
(24 CCE and 8 transmission-gate devices) take about 0.78 um each in a strip, so the 16 in
each row fill about 12.5 um, 27 sites, before any other device. The attempts at the layout
in this issue placed every device with the drawn separations of *Parts of the first release
still to be built* in no less than about 43 sites, judged from the layout scripts'
coordinates and not from a GDS. That is about 108 um2, 7.2 times the kit latch, against the
area target of four times (23 sites) and the plan's 26 to 32 sites. The same placements left
11 to 14 nets crossing the worst cut of a row, where li1, met1 and met2 carry about 12 tracks
with their contacts. The furthest of them, on branch hydra-layout2 (commit e4b2186), places
every device in 51 sites (127.6 um2, 8.5 times the kit latch) with every required separation
at 1.0 um or more on its GDS, but only part of it is wired. CCE PMOS of L 0.35 um would save
about 0.15 um a finger, at a contest margin of 19.0% of VDD and 7.12 times the kit latch's
leakage (the alternatives above). The row ``release:cell:mw_hydralatch_1`` of
``signoff/pending`` keeps this open.
