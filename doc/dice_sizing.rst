DICE latch sizing
=================

``mw_dicelatch_1`` keeps its value in four storage nodes, N1 to N4, joined in a ring of four
cross-coupled elements (CCEs). D is written into N2 and N4, so N2 and N4 carry D and N1 and
N3 carry its complement, and Q is buffered from N4. This note shows that the schematic at the
sizes below writes both values from a real driver and recovers from a strike on any single
storage node in every model section of the kit, before the layout is signed off.

The circuit
-----------

A CCE joins two nodes A and B with a PMOS gated by A that pulls B up and an NMOS gated by B
that pulls A down. The device groups of the cell are these:

- The CCE ring holds the value. Its CCEs are (N2, N3) and (N4, N1), which conduct when D is 0,
  and (N1, N2) and (N3, N4), which conduct when D is 1.
- Two transmission gates write D into N2 and N4 while GATE is high.
- Footers and headers cut off the CCE devices that hold N2 and N4 while GATE is high, so the
  driver on D never has to fight them. The NMOS that pull N2 and N4 down have their sources on
  the footers F2 and F4, and the PMOS that pull them up have theirs on the headers H2 and H4.
  N1 and N3 are not gated. They follow N2 and N4 through their own CCE devices.
- Two phase pairs make the gate's two phases from the GATE pin. Each pair serves one
  transmission gate with its footer and header, because N2 and N4 are a same-class pair and
  one struck phase net must not open both gates.
- The output buffer is two inverters that drive Q from N4, so the routed load never sits on a
  storage node.

The chosen sizes are below. Every device has L = 0.15 um, every NMOS is a
sky130_fd_pr__nfet_01v8 and every PMOS a sky130_fd_pr__pfet_01v8_hvt.

.. list-table::
   :header-rows: 1
   :widths: 28 42 15 15

   * - Group
     - Devices
     - NMOS W (um)
     - PMOS W (um)
   * - Phase pairs
     - XMI2BN, XMI2BP, XMI2N, XMI2P, XMI4BN, XMI4BP, XMI4N, XMI4P
     - 0.42
     - 0.42
   * - Transmission gates
     - XMT2N, XMT2P, XMT4N, XMT4P
     - 0.42
     - 0.42
   * - CCE ring
     - XMC23N, XMC23P, XMC41N, XMC41P, XMC12N, XMC12P, XMC34N, XMC34P
     - 0.42
     - 0.42
   * - Footers, one finger per D-class node
     - XMF2, XMF4
     - 0.42
     -
   * - Headers, one finger per D-class node
     - XMH2, XMH4
     -
     - 0.42
   * - Output buffer, first inverter
     - XMB1N, XMB1P
     - 0.42
     - 0.42
   * - Output buffer, second inverter
     - XMB2N, XMB2P
     - 0.42
     - 0.55

That is 28 transistors, 12 of them in the core as the paper counts it.

The bench
---------

``.venv/bin/python -m mosaic_warden.seu.sizing mw_dicelatch_1`` runs six operating points,
and then the two alternatives of the last section at the worst of them. Each point is one
ngspice deck that includes the schematic as it is committed and runs all of its cases in one
``.control`` block with one thread, so the models are loaded once. At most two decks run at
once. Decks, logs and results (``results.txt`` and ``results.json``) go under
``build/sizing/mw_dicelatch_1/``. The command exits with 0 when every case of the chosen sizes
passes, 1 when one fails, and 2 when the bench cannot run, for example on a missing netlist or
driver, an ngspice error or a missing measure.

================  =======  =====  ===========
Operating point   Section  VDD    Temperature
================  =======  =====  ===========
``tt_025C_1v80``  tt       1.8 V  25 C
``ss_100C_1v60``  ss       1.6 V  100 C
``sf_025C_1v80``  sf       1.8 V  25 C
``sf_100C_1v60``  sf       1.6 V  100 C
``fs_025C_1v80``  fs       1.8 V  25 C
``fs_100C_1v60``  fs       1.6 V  100 C
================  =======  =====  ===========

On this kit section sf is the strong-NMOS, weak-PMOS one and fs the weak-NMOS, strong-PMOS
one, as finding C3 of *Design review* (Review of the fixes) records. So fs is the section
where a holding NMOS has the hardest fight.

D is driven by the schematic of ``mw_inv_1`` (two NMOS fingers of 0.42 um and two PMOS fingers
of 0.55 um), whose input is an ideal ramp with a 20% to 80% time of 0.1 ns. GATE is an ideal
ramp of the same slew. VPB is tied to VPWR and VNB to VGND, and Q has no load.

Writes
~~~~~~

A write starts with GATE high and D at the opposite value, so the latch stores that value.
GATE falls at 1 ns, the driver's input moves at 2 ns, and GATE rises at 3 ns for a pulse of
1 ns between its 50% points. The write passes when, 5 ns after GATE falls, N1 to N4 and Q are
each within 10% of VDD of their rails for the written value. The bench also requires every node
to hold the opposite value just before GATE rises, so a latch that changed early cannot pass.
The write time runs from GATE rising through VDD/2 to the later of N2 and N4 crossing VDD/2,
and a second time to Q crossing VDD/2.

Strikes
~~~~~~~

A strike case writes the value with GATE high, lets GATE fall at 1 ns, has the driver move D
to the complement at 2 ns, and strikes at 3 ns. Moving D shows up any transmission gate that
opens. The strike is the double exponential of *mosaic-warden architecture* (The strike
campaign), a charge of 50 fC with tau1 = 5 ps and tau2 = 100 ps, as one EXP current source
whose two delays are equal, so that its integral is exactly the charge. Its peak is 0.427 mA at 15.8 ps. It discharges a node that holds 1 and charges a
node that holds 0. Every storage node is struck alone at both stored values, which makes eight
cases per point.

The time step is capped at 10 ps. ngspice sets no breakpoint at an EXP delay, so the GATE
waveform carries a point at the strike time to force one there.

A case is live when the struck node crosses VDD/2, and it passes when, 5 ns after the strike,
every storage node and Q are within 10% of VDD of their rails. The restore time runs from the
strike to the struck node's last return to within 10% of VDD of its rail. The bench stops with
an error when a struck node moved further away from the other rail than toward it, which is
how a strike of the wrong sign, or one that missed its node, would show.

Margins
~~~~~~~

Two margins sum up the strikes at a point.

- The *contest margin* comes from the strikes that discharge a node. The falling node turns on
  the PMOS of its CCE that pulls a neighbour holding 0 up, and that neighbour's NMOS must keep
  it low. The margin is VDD/2 less the highest level such a neighbour reaches. This is the
  DICE form of the contested node in *mosaic-warden architecture* (The storage cores), and the
  width of the CCE PMOS and the strength of the NMOS set it.
- The *pair margin* follows how a DICE loses its value, which needs both nodes of a same-class
  pair (N1 with N3, or N2 with N4) to flip. For each pair we take the smaller excursion of its
  two nodes toward their other rail, and the margin is VDD/2 less the larger of the two pairs.

A strike that charges a node does the opposite. It turns on an NMOS that pulls a neighbour
holding 1 down against an hvt PMOS, and that neighbour flips at every point and then comes
back with the value kept. That is the usual behaviour of a DICE, so these cases count only in
the pair margin. The worst operating point is the one with the most failing cases, and among
equals the one with the least contest margin.

Results
-------

Every figure in this section comes from run S1, which is
``.venv/bin/python -m mosaic_warden.seu.sizing mw_dicelatch_1`` run on 2026-12-20 on the
working tree of commit 0aac836 with the schematics of ``mw_dicelatch_1`` and of its driver
``mw_inv_1`` as committed in c96dd54. Run S1 took 46 s of wall time for eight decks. The same
command on commit c96dd54 wrote an identical ``results.txt``.

Every write passed and every strike was live and passed at all six points. No case failed,
so there is no listed miss.

.. table:: Write times, run S1

   ================  =======  ===========  ======  =======  ===========  ======
   Operating point   Write 0  N2, N4 (ps)  Q (ps)  Write 1  N2, N4 (ps)  Q (ps)
   ================  =======  ===========  ======  =======  ===========  ======
   ``tt_025C_1v80``  pass     116          182     pass     146          208
   ``ss_100C_1v60``  pass     185          302     pass     232          352
   ``sf_025C_1v80``  pass     110          182     pass     150          196
   ``sf_100C_1v60``  pass     133          222     pass     180          243
   ``fs_025C_1v80``  pass     125          189     pass     142          213
   ``fs_100C_1v60``  pass     153          235     pass     168          262
   ================  =======  ===========  ======  =======  ===========  ======

Every write ended with all nodes and Q at their rails to within a millivolt.

.. table:: Strike margins, run S1

   ================  ==================  ===============  ====================
   Operating point   Contest margin (V)  Pair margin (V)  Longest restore (ps)
   ================  ==================  ===============  ====================
   ``tt_025C_1v80``  0.611 (33.9%)       0.835 (46.4%)    615
   ``ss_100C_1v60``  0.404 (25.3%)       0.727 (45.4%)    794
   ``sf_025C_1v80``  0.680 (37.8%)       0.845 (47.0%)    707
   ``sf_100C_1v60``  0.528 (33.0%)       0.731 (45.7%)    778
   ``fs_025C_1v80``  0.462 (25.7%)       0.828 (46.0%)    551
   ``fs_100C_1v60``  0.181 (11.3%)       0.740 (46.2%)    611
   ================  ==================  ===============  ====================

The percentages are of VDD. The worst point is ``fs_100C_1v60``. There the strike on N2 with
1 stored lifts N3 to 0.62 V, and the strike on N4 lifts N1 to 0.62 V, against a switching
point of 0.8 V. In those contests a rail NMOS (XMC34N or XMC12N) holds the node against a rail
PMOS. The contests on N2 and N4, where the pushing PMOS sits behind a header and the holding
NMOS on a footer, reach 0.44 V at the same point. Writes and restores are slowest at
``ss_100C_1v60``. The pair margin stays between 45% and 47% of VDD everywhere, so no
same-class pair comes near a flip.

In the tables below, *Stored* is the value in the latch, the peak is the struck node's extreme,
and the largest other excursion is that of the other three nodes toward their other rails, with
the node that made it.

.. table:: Strikes at tt_025C_1v80, run S1

   ====  ======  ======  ========  ===========================  ============
   Node  Stored  Result  Peak (V)  Largest other excursion (V)  Restore (ps)
   ====  ======  ======  ========  ===========================  ============
   N1    0       pass    -0.90     0.23 (N2)                    376
   N1    1       pass    2.62      1.67 (N4)                    212
   N2    0       pass    2.64      1.71 (N1)                    287
   N2    1       pass    -0.86     0.29 (N3)                    525
   N3    0       pass    -0.90     0.22 (N4)                    377
   N3    1       pass    2.68      1.71 (N2)                    210
   N4    0       pass    2.61      1.66 (N3)                    303
   N4    1       pass    -0.81     0.28 (N1)                    615
   ====  ======  ======  ========  ===========================  ============

.. table:: Strikes at ss_100C_1v60, run S1

   ====  ======  ======  ========  ===========================  ============
   Node  Stored  Result  Peak (V)  Largest other excursion (V)  Restore (ps)
   ====  ======  ======  ========  ===========================  ============
   N1    0       pass    -1.10     0.25 (N2)                    447
   N1    1       pass    2.83      1.52 (N4)                    284
   N2    0       pass    2.72      1.50 (N1)                    370
   N2    1       pass    -1.05     0.40 (N3)                    649
   N3    0       pass    -1.10     0.25 (N4)                    447
   N3    1       pass    2.84      1.54 (N2)                    282
   N4    0       pass    2.65      1.48 (N3)                    401
   N4    1       pass    -1.02     0.38 (N1)                    794
   ====  ======  ======  ========  ===========================  ============

.. table:: Strikes at sf_025C_1v80, run S1

   ====  ======  ======  ========  ===========================  ============
   Node  Stored  Result  Peak (V)  Largest other excursion (V)  Restore (ps)
   ====  ======  ======  ========  ===========================  ============
   N1    0       pass    -0.90     0.15 (N2)                    408
   N1    1       pass    2.52      1.73 (N4)                    199
   N2    0       pass    2.60      1.75 (N1)                    271
   N2    1       pass    -0.85     0.22 (N3)                    590
   N3    0       pass    -0.90     0.15 (N4)                    408
   N3    1       pass    2.59      1.76 (N2)                    197
   N4    0       pass    2.60      1.71 (N3)                    283
   N4    1       pass    -0.82     0.21 (N1)                    707
   ====  ======  ======  ========  ===========================  ============

.. table:: Strikes at sf_100C_1v60, run S1

   ====  ======  ======  ========  ===========================  ============
   Node  Stored  Result  Peak (V)  Largest other excursion (V)  Restore (ps)
   ====  ======  ======  ========  ===========================  ============
   N1    0       pass    -1.09     0.17 (N2)                    441
   N1    1       pass    2.69      1.55 (N4)                    239
   N2    0       pass    2.64      1.54 (N1)                    313
   N2    1       pass    -1.04     0.27 (N3)                    640
   N3    0       pass    -1.09     0.17 (N4)                    443
   N3    1       pass    2.73      1.57 (N2)                    237
   N4    0       pass    2.60      1.51 (N3)                    330
   N4    1       pass    -1.01     0.26 (N1)                    778
   ====  ======  ======  ========  ===========================  ============

.. table:: Strikes at fs_025C_1v80, run S1

   ====  ======  ======  ========  ===========================  ============
   Node  Stored  Result  Peak (V)  Largest other excursion (V)  Restore (ps)
   ====  ======  ======  ========  ===========================  ============
   N1    0       pass    -0.90     0.35 (N2)                    355
   N1    1       pass    2.70      1.57 (N4)                    228
   N2    0       pass    2.67      1.64 (N1)                    307
   N2    1       pass    -0.86     0.44 (N3)                    480
   N3    0       pass    -0.90     0.35 (N4)                    355
   N3    1       pass    2.75      1.62 (N2)                    225
   N4    0       pass    2.62      1.61 (N3)                    331
   N4    1       pass    -0.82     0.43 (N1)                    551
   ====  ======  ======  ========  ===========================  ============

.. table:: Strikes at fs_100C_1v60, run S1

   ====  ======  ======  ========  ===========================  ============
   Node  Stored  Result  Peak (V)  Largest other excursion (V)  Restore (ps)
   ====  ======  ======  ========  ===========================  ============
   N1    0       pass    -1.10     0.44 (N2)                    389
   N1    1       pass    2.80      1.39 (N4)                    276
   N2    0       pass    2.70      1.44 (N1)                    362
   N2    1       pass    -1.05     0.62 (N3)                    526
   N3    0       pass    -1.10     0.42 (N4)                    390
   N3    1       pass    2.82      1.44 (N2)                    271
   N4    0       pass    2.64      1.41 (N3)                    396
   N4    1       pass    -1.00     0.62 (N1)                    611
   ====  ======  ======  ========  ===========================  ============

The peaks lie far beyond the rails because the schematic gives no diffusion areas, so the
models give its nodes no junction capacitance and no junction diodes. The layout adds
both, so its nodes will swing less. These runs therefore show
which contests are close and how the sizes move them, while the margins that sign the cell off
come from the strike campaign on the extracted netlist.

The alternatives
----------------

At the worst point, ``fs_100C_1v60``, run S1 also ran every write and strike with two other
sizings. Each is a variant netlist that the bench writes into its run folder, and the committed
schematic is not changed. In the first, the four CCE PMOS (XMC12P, XMC23P, XMC34P, XMC41P) are
0.55 um wide instead of 0.42 um. In the second, each footer and header has a second finger as a
parallel device line (XMF2_2, XMF4_2, XMH2_2, XMH4_2).

.. table:: Sizings at fs_100C_1v60, run S1

   =================  =======  =======  ==================  ===============  ============  ==========  ============
   Sizing             Devices  Failing  Contest margin (V)  Pair margin (V)  Restore (ps)  Write (ps)  To Q (ps)
   =================  =======  =======  ==================  ===============  ============  ==========  ============
   Chosen sizes       28       0        0.181 (11.3%)       0.740 (46.2%)    611           168         262
   CCE PMOS 0.55 um   28       0        -0.004 (-0.3%)      0.736 (46.0%)    592           173         269
   Two-finger gating  32       0        0.176 (11.0%)       0.749 (46.8%)    523           187         279
   =================  =======  =======  ==================  ===============  ============  ==========  ============

Restore is the longest restore time of the eight strikes, and the write columns give the slower
of the two values, to the later of N2 and N4 and to Q. Two-finger gating is the variant with a
second finger on each footer and header.

The wider CCE PMOS pushes harder in exactly the contest that is closest. N3 and N1 now reach
0.80 V, the switching point itself, so the contest margin is gone. The cases still pass, but
that contest has nothing left, and the longest restore improves by only 19 ps. The writes are
slightly slower as well, because the wider PMOS gates load N2 and N4.

The second finger on the footers and headers shortens the longest restore by 88 ps but barely
moves the closest contest (0.176 V against 0.181 V), since N1 and N3 are held by rail NMOS that
no footer serves.
On N2 and N4 the doubled header pushes harder while the doubled footer holds harder, and
the highest level of those nodes rises from 0.44 V to 0.52 V. The four extra gates load the
phase nets, which open the transmission gates later, so both writes are about 20 ps slower.
The cell also gains four transistors.

So the chosen sizes stand. At the worst point they keep the largest contest margin and write
fastest with no extra device, and every case passes at all six points. The price is the 88 ps
of restore time that the second finger would save, which matters less than the contest margin
while every strike recovers.

What was not run
----------------

These runs are on the schematic only. Strikes on pairs and triples of storage nodes, strikes
on the periphery nets (phase nets, footer and header sources, the buffer's inner net), other
charges, loads on Q, other GATE slews and device mismatch were not run here. Section ff was
not run, and nothing here ran on the extracted netlist. The strike campaign covers the
extracted netlist with pairs, triples and periphery strikes.

The bench itself is tested in ``tests/test_sizing.py``. The strike source is integrated and
its peak measured in ngspice against the hand figures, a strike of the wrong sign is caught by
the sense check, the pass rules are tried just inside and just outside their limits, and a
missing measure, a deck that stops early and a garbled netlist each fail with the file named.
