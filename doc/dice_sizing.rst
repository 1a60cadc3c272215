DICE latch sizing
=================

``mw_dicelatch_1`` keeps its value in four storage nodes, N1 to N4, joined in a ring of four
cross-coupled elements (CCEs). D drives an input inverter, whose output DB is written into N2
and N4 through two transmission gates, so N2 and N4 (the D-class nodes) hold the complement of
D and N1 and N3 hold D. Q is one inverter from N4, so Q follows D. This note shows how the
devices were sized on the schematic: the candidate (W, L) of each device were first opened in
every model section, and the schematic at the chosen sizes writes both values from a real
driver and recovers from a strike on any single storage node in every model section, before
the layout is signed off. Like the benches, it names a hold state by the value on N2 and N4
(*stored 1* is N2 = N4 = 1, written by D = 0).

The circuit
-----------

A CCE joins two nodes A and B with a PMOS gated by A that pulls B up and an NMOS gated by B
that pulls A down. The device groups of the cell are these:

- The CCE ring holds the value. Its CCEs are (N2, N3) and (N4, N1), which conduct when N2 and
  N4 hold 0, and (N1, N2) and (N3, N4), which conduct when they hold 1.
- The input inverter drives DB from D, so that the D pin sees two small gates instead of both
  transmission gates and, while the latch is transparent, N2 and N4 themselves.
- Two transmission gates write DB into N2 and N4 while GATE is high.
- Footers and headers cut off the CCE devices that hold N2 and N4 while GATE is high, so the
  input inverter never has to fight them. The NMOS that pull N2 and N4 down have their sources
  on the footers F2 and F4, and the PMOS that pull them up have theirs on the headers H2 and
  H4. N1 and N3 are not gated.
- Two phase pairs make the gate's two phases from the GATE pin. Each pair serves one
  transmission gate with its footer and header, because N2 and N4 are a same-class pair and
  one struck phase net must not open both gates.
- The output inverter drives Q from N4.

The chosen sizes are below. Every NMOS is a sky130_fd_pr__nfet_01v8 finger of 0.42/0.15 um and
every PMOS a sky130_fd_pr__pfet_01v8_hvt.

.. list-table::
   :header-rows: 1
   :widths: 26 40 14 20

   * - Group
     - Devices
     - NMOS fingers
     - PMOS W/L (um)
   * - Input inverter
     - XMD1N, XMD2N, XMDP
     - 2
     - one of 0.55/0.15
   * - Phase pairs, first inverter
     - XMI2BN, XMI2BP, XMI4BN, XMI4BP
     - 1 each
     - 0.55/0.15
   * - Phase pairs, second inverter
     - XMI2N, XMI2P, XMI4N, XMI4P
     - 1 each
     - 0.55/0.35
   * - Transmission gates
     - XMT2N, XMT2P, XMT4N, XMT4P
     - 1 each
     - 0.55/0.5
   * - CCE ring
     - XMC12N, XMC12P, XMC23N, XMC23P, XMC34N, XMC34P, XMC41N, XMC41P
     - 1 each
     - 0.55/0.5
   * - Footers
     - XMF2, XMF4
     - 1 each
     -
   * - Headers
     - XMH2, XMH4
     -
     - 0.42/0.15
   * - Output inverter
     - XMO1N, XMO2N, XMOP
     - 2
     - one of 0.55/0.15

That is 30 transistors. The core as the paper counts it is 12 (the CCE ring and the
transmission gates), with 4 gating devices and 14 in the periphery.

Where the leakage comes from
----------------------------

At 25 C nearly all of the cell's hold leakage flows into the drains of hvt PMOS whose gate is
high while the drain is low. The current does not depend on the source: a 0.55/0.15 um hvt
PMOS with its gate at 1.8 V gives 1.43 pA into a drain at 0 V (run S2 below), and the same
whether its source sits at 1.8 V or at 0 V
(``test_an_off_pmos_leaks_into_a_low_drain_whatever_its_source``), so a transmission-gate
PMOS with both terminals at 0 V draws that current into each of them. An off 0.42/0.15 um NMOS gives 0.042 pA. So each hold state costs one unit for
every such PMOS terminal, and the choice is which PMOS to lengthen, which weakens it, or to
leave out. The test ``test_the_latch_leaks_what_its_off_devices_add_up_to`` adds the
candidate screen's currents of the off devices in the state D = 0, GATE = 0, Q = 1 and finds
the schematic's own supply current to within 0.1%.

.. list-table:: PMOS terminals held low under a high gate in each hold state
   :header-rows: 1
   :widths: 22 14 64

   * - Hold state
     - Stored
     - PMOS
   * - D=0 GATE=0 Q=0
     - 1
     - XMI2P, XMI4P, XMC23P, XMC41P, XMOP
   * - D=0 GATE=0 Q=1
     - 0
     - XMI2P, XMI4P, XMT2P and XMT4P on their node side, XMC12P, XMC34P
   * - D=1 GATE=0 Q=0
     - 1
     - XMDP, XMI2P, XMI4P, XMT2P and XMT4P on their DB side, XMC23P, XMC41P, XMOP
   * - D=1 GATE=0 Q=1
     - 0
     - XMDP, XMI2P, XMI4P, XMT2P and XMT4P on both sides, XMC12P, XMC34P

The state D = 1, Q = 1 has the most units and the kit latch leaks least there
(sky130_fd_sc_hd__dlxtp_1 draws 8.22 pW in the side-by-side bench at tt), so that state sets
the lengths. The transmission-gate PMOS count four times in it, the second phase inverters
and the CCE PMOS twice, and every finger of the input inverter's PMOS once. The lengths were
then chosen group by group:

- The CCE PMOS are the one group that costs no speed when weak, and a weak CCE PMOS is what
  the contest margin asks for (see Margins). They are 0.55/0.5 um.
- The transmission-gate PMOS are 0.55/0.5 um. At 0.15 um the cell writes a 1 into N2 and N4
  much faster (see The alternatives), but the four units of state D = 1, Q = 1 would reach
  19.7 pW.
- The second phase inverters drive P2 and P4 high when GATE rises. They are 0.55/0.35 um, a
  compromise between the GATE to Q delay and two units in every hold state.
- The input inverter has one PMOS finger. Its second finger cuts the D to Q fall by about a
  quarter and costs one unit in both D = 1 states.
- Every other device stays at 0.15 um. The headers are 0.42 um wide to load the phase nets
  less, and the output inverter has a second NMOS finger to pull Q down as soon as N4 rises.

Candidate screen
----------------

Every (W, L) that a sizing run may use is first opened in every model section. ``python -m
mosaic_warden.seu.candidates`` writes one ngspice deck for each candidate and section, because
a model that fails its parameter check stops the whole process. Each deck reads the channel
off current with 1.8 V across the device and gmin at 1e-15, at 25 C and 100 C (the
temperatures of the locked corners). The grid holds the finger widths that a row cell can draw
(0.42, 0.5 and 0.55 um) at the model's length bins from 0.15 to 0.5 um, for both devices.
Results go to ``build/sizing/candidates/results.txt`` and ``results.json``.

A candidate is dropped when a section stops ngspice, or when one of its currents lies more
than ten times from the median of its neighbours' currents at the same section and
temperature. The neighbours are the candidates one step away in width at the same length or
in length at the same width. A current with no neighbour within the factor is left out of the
others' medians, so one wild candidate does not drop the good ones beside it. Ten is wider
than the model's ordinary steps between bins, the largest of which is 3.6 times (pfet
0.55/0.15 against its neighbours in section ff at 100 C).

The screen of run S2 (below) dropped four candidates and kept 38:

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Candidate
     - Why
   * - pfet_01v8_hvt 0.42/0.4
     - 9.7 uA of off current in section ss, against about 1 pA for its neighbours
   * - pfet_01v8_hvt 0.42/0.45 and 0.42/0.5
     - section ss stops ngspice (``Fatal: Dsub ... is negative``)
   * - nfet_01v8 0.42/0.18
     - 0.046 pA in section fs at 100 C, 14 times under its neighbours' median

These are the cases of finding R13 of the design review. The sizing bench refuses a netlist
with a device that the screen dropped or never opened, and names the device.

.. table:: Off current (pA) of the chosen PMOS sizes, run S2

   ===========  =======  =======  =======  =======  =======  =======
   Candidate    tt 25C   tt 100C  ss 25C   ss 100C  ff 25C   fs 25C
   ===========  =======  =======  =======  =======  =======  =======
   0.55/0.15    1.43     6.06     1.60     1.99     1.55     1.86
   0.55/0.35    1.05     1.07     1.39     1.40     0.781    1.05
   0.55/0.5     0.747    0.755    0.875    0.880    0.637    0.747
   0.42/0.15    2.26     3.84     2.59     2.66     2.01     2.64
   ===========  =======  =======  =======  =======  =======  =======

A wider PMOS leaks less at 0.15 um and 25 C (2.26 pA at 0.42 um, 1.43 pA at 0.55 um), and more
at 100 C in sections tt, ff and fs. The choices above rest on the lengths, where every section
and both temperatures move the same way, and not on that width trend.

The bench
---------

``.venv/bin/python -m mosaic_warden.seu.sizing mw_dicelatch_1`` runs six operating points,
and then the alternatives of the last section at the worst of them. Each point is one ngspice
deck that includes the schematic as it is committed and runs all of its cases in one
``.control`` block with one thread, so the models are loaded once. At most two decks run at
once. Decks, logs and results (``results.txt`` and ``results.json``) go under
``build/sizing/mw_dicelatch_1/``. The command exits with 0 when every case of the chosen sizes
passes, 1 when one fails, and 2 when the bench cannot run, for example on a missing netlist,
driver or candidate screen, an ngspice error or a missing measure.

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
ramp of the same slew. VPB is tied to VPWR and VNB to VGND, and Q has no load. The bench finds
the D-class nodes as the ones a transmission gate writes, and takes from the cell definition
that they hold the complement of D, so it drives D to the complement of the value it stores.

Writes
~~~~~~

A write starts with GATE high and D at the level that stores the opposite value. GATE falls
at 1 ns, the driver's input moves at 2 ns, and GATE rises at 3 ns for a pulse of 1 ns between
its 50% points. The write passes when, 5 ns after GATE falls, N1 to N4 and Q are each within
10% of VDD of their rails for the written value. The bench also requires every node to hold
the opposite value just before GATE rises, so a latch that changed early cannot pass. The
write time runs from GATE rising through VDD/2 to the later of N2 and N4 crossing VDD/2, and
a second time to Q crossing VDD/2.

Strikes
~~~~~~~

A strike case writes the value through D with GATE high, lets GATE fall at 1 ns, has the
driver move D to the complement at 2 ns, and strikes at 3 ns. Moving D shows up any
transmission gate that opens. The strike is the double exponential of *mosaic-warden
architecture* (The strike campaign), a charge of 50 fC with tau1 = 5 ps and tau2 = 100 ps, as
one EXP current source whose two delays are equal, so that its integral is exactly the charge.
It discharges a node that holds 1 and charges a node that holds 0. Every storage node is
struck alone at both stored values, which makes eight cases per point. The time step is
capped at 10 ps, and the GATE waveform carries a point at the strike time to force a
breakpoint there.

A case is live when the struck node crosses VDD/2, and it passes when, 5 ns after the strike,
every storage node and Q are within 10% of VDD of their rails. The restore time runs from the
strike to the struck node's last return to within 10% of VDD of its rail. The bench stops with
an error when a struck node moved further away from the other rail than toward it.

Margins
~~~~~~~

- The *contest margin* comes from the strikes that discharge a node. The falling node turns on
  the PMOS of its CCE that pulls a neighbour holding 0 up, and that neighbour's NMOS must keep
  it low. The margin is VDD/2 less the highest level such a neighbour reaches.
- The *pair margin* follows how a DICE loses its value, which needs both nodes of a same-class
  pair (N1 with N3, or N2 with N4) to flip. For each pair we take the smaller excursion of its
  two nodes toward their other rail, and the margin is VDD/2 less the larger of the two pairs.

The worst operating point is the one with the most failing cases, and among equals the one
with the least contest margin.

Results
-------

Every figure in this section comes from run S2: ``python -m mosaic_warden.seu.candidates``
and then ``python -m mosaic_warden.seu.sizing mw_dicelatch_1``, run on 2026-12-20 on commit
ba26a88. The side-by-side figures come from ``python -m mosaic_warden.compare
mw_dicelatch_1 --netlist NETLIST --corner CORNER`` on the same commit, with the schematic (or
the alternative's netlist that the sizing bench wrote) as NETLIST and the kit's extracted
``sky130_fd_sc_hd__dlxtp_1`` beside it.

Every write passed and every strike was live and passed at all six points. No case failed,
so there is no listed miss.

.. table:: Write times from GATE rising, run S2

   ================  ===========  ======  ===========  ======
   Operating point   Write 0:     Q (ps)  Write 1:     Q (ps)
                     N2, N4 (ps)          N2, N4 (ps)
   ================  ===========  ======  ===========  ======
   ``tt_025C_1v80``  188          225     361          301
   ``ss_100C_1v60``  291          354     574          575
   ``sf_025C_1v80``  174          215     326          224
   ``sf_100C_1v60``  215          264     403          288
   ``fs_025C_1v80``  205          239     353          389
   ``fs_100C_1v60``  258          298     434          510
   ================  ===========  ======  ===========  ======

Writing 1 into N2 and N4 is the slow direction. It is carried by the 0.55/0.5 um
transmission-gate PMOS and by the transmission-gate NMOS, which passes a 1 only up to a
threshold under VDD, while DB is pulled up by the input inverter's one PMOS finger.

.. table:: Strike margins, run S2

   ================  ==================  ===============  ====================
   Operating point   Contest margin (V)  Pair margin (V)  Longest restore (ps)
   ================  ==================  ===============  ====================
   ``tt_025C_1v80``  0.710 (39.4%)       0.809 (44.9%)    990
   ``ss_100C_1v60``  0.543 (33.9%)       0.686 (42.9%)    1310
   ``sf_025C_1v80``  0.747 (41.5%)       0.812 (45.1%)    1128
   ``sf_100C_1v60``  0.618 (38.6%)       0.688 (43.0%)    1318
   ``fs_025C_1v80``  0.656 (36.4%)       0.805 (44.7%)    880
   ``fs_100C_1v60``  0.501 (31.3%)       0.683 (42.7%)    1021
   ================  ==================  ===============  ====================

The percentages are of VDD. The worst point is ``fs_100C_1v60``. The least contest margin
there is 31.3% of VDD, against 11.3% for the sizes of run S1 (all PMOS 0.42/0.15 um), because
a 0.55/0.5 um CCE PMOS pushes a neighbour far less hard. The price is a slower restore of a
discharged node, which the same weak PMOS must pull back up: the longest restore is 1.32 ns
at ``sf_100C_1v60``, against 0.79 ns in run S1.

.. table:: Strikes at fs_100C_1v60, run S2

   ====  ======  ======  ========  ===========================  ============
   Node  Stored  Result  Peak (V)  Largest other excursion (V)  Restore (ps)
   ====  ======  ======  ========  ===========================  ============
   N1    0       pass    -1.15     0.29 (N2)                    584
   N1    1       pass    2.63      1.50 (N4)                    291
   N2    0       pass    2.60      1.58 (N1)                    407
   N2    1       pass    -1.02     0.30 (N3)                    770
   N3    0       pass    -1.15     0.28 (N4)                    567
   N3    1       pass    2.67      1.62 (N2)                    291
   N4    0       pass    2.56      1.56 (N3)                    462
   N4    1       pass    -1.01     0.29 (N1)                    1021
   ====  ======  ======  ========  ===========================  ============

*Stored* is the value on N2 and N4. The peaks lie far beyond the rails because the schematic
gives no diffusion areas, so its nodes have no junction capacitance and no junction diodes.
These runs show which contests are close and how the sizes move them, while the margins that
sign the cell off come from the strike campaign on the extracted netlist (*Strike study*).

The alternatives
----------------

At the worst point, ``fs_100C_1v60``, run S2 also ran every write and strike with five other
sizings, each a variant netlist that the bench writes into its run folder. Each changes one
group: the transmission-gate PMOS, the second phase inverters' PMOS or the CCE PMOS at
0.15 um, a second PMOS finger in the input inverter, and a second finger on each footer and
header.

.. table:: Sizings at fs_100C_1v60, run S2

   ======================  ==================  ============  ============  ==========
   Sizing                  Contest margin (V)  Restore (ps)  Write 1 (ps)  To Q (ps)
   ======================  ==================  ============  ============  ==========
   Chosen sizes            0.501 (31.3%)       1021          434           510
   TG PMOS L 0.15          0.501 (31.3%)       1021          283           331
   Phase PMOS L 0.15       0.501 (31.3%)       1021          386           463
   CCE PMOS L 0.15         -0.008 (-0.5%)      640           365           442
   Input PMOS 2 fingers    0.501 (31.3%)       1021          375           440
   Gating 2 fingers        0.500 (31.2%)       898           471           546
   ======================  ==================  ============  ============  ==========

No alternative failed a case. With the CCE PMOS at 0.15 um, though, the contested neighbour
reaches the switching point itself, so that contest has nothing left. That alone keeps the
CCE PMOS long, whatever their leakage.

The side-by-side bench shows what each alternative costs in delay and leakage beside the kit
latch, with a 0.1 ns input slew and 5 fF on Q:

.. table:: Side-by-side at tt_025C_1v80 on the schematic, run S2

   =========================  ===============  ===============  ===============  ==============
   Sizing                     D to Q (ps)      GATE to Q (ps)   Most leakage     In state
                              rise / fall      rise / fall      against the kit
   =========================  ===============  ===============  ===============  ==============
   Chosen sizes               215 / 390        307 / 418        1.81 times       D=1 GATE=0 Q=1
   TG PMOS L 0.15             204 / 324        285 / 328        2.40 times       D=1 GATE=0 Q=1
   Phase PMOS L 0.15          214 / 393        260 / 379        1.98 times       D=1 GATE=0 Q=1
   CCE PMOS L 0.15            207 / 347        299 / 372        2.14 times       D=0 GATE=0 Q=1
   Input PMOS 2 fingers       217 / 293        307 / 361        2.12 times       D=1 GATE=0 Q=1
   Gating 2 fingers           216 / 394        336 / 450        1.81 times       D=1 GATE=0 Q=1
   sky130_fd_sc_hd__dlxtp_1   376 / 275        351 / 314
   =========================  ===============  ===============  ===============  ==============

.. table:: Hold leakage (pW) of the schematic beside the kit latch, run S2

   ================  ========  =====  ===========  =====
   State             tt 25 C   Kit    ss 100 C     Kit
   ================  ========  =====  ===========  =====
   D=0 GATE=0 Q=0    9.57      9.83   4.06         20.4
   D=0 GATE=0 Q=1    9.90      5.76   4.19         20.5
   D=1 GATE=0 Q=0    14.8      12.4   5.84         22.0
   D=1 GATE=0 Q=1    14.9      8.22   5.33         22.0
   ================  ========  =====  ===========  =====

Only the chosen sizes and the doubled gating stay within twice the kit latch's hold leakage
in every state at tt, and the doubled gating adds four devices and is slower everywhere. The
second input finger is the cheapest speed on offer, a quarter off the D to Q fall, but it
puts state D = 1, Q = 1 at 2.12 times the kit. We took the leakage target and pay for it in
the edges where Q falls. Those write a 1 into N2 and N4, and on the schematic at tt they are
390 ps from D and 418 ps from GATE, where the kit latch takes 275 ps and 314 ps. At ss and
100 C the schematic leaks a fifth to a quarter of the kit latch's, because the long PMOS
barely warm up and the kit's 0.15 um ones do. The schematic has no junction areas, though,
and on the drawn cell the junctions make up most of the leakage at 100 C (below).

The drawn cell
--------------

The layout of ``mw_dicelatch_1`` holds these sizes in 26 sites, the width of the cell before
the input stage. The figures below come from the extracted netlist of commit 08111d4: its
Liberty (``make lib``), and run D1, which is ``python -m mosaic_warden.compare mw_dicelatch_1
--corner CORNER`` at tt_025C_1v80 and ss_100C_1v60, with a 0.1 ns input slew and 5 fF on Q.

.. table:: Hold leakage (pW) of the drawn cell beside the kit latch, run D1

   ================  ========  =====  =====  ===========  =====  =====
   State             tt 25 C   Kit    Ratio  ss 100 C     Kit    Ratio
   ================  ========  =====  =====  ===========  =====  =====
   D=0 GATE=0 Q=0    9.31      9.83   0.95   26.1         20.4   1.28
   D=0 GATE=0 Q=1    9.62      5.76   1.67   24.0         20.5   1.17
   D=1 GATE=0 Q=0    14.5      12.4   1.17   26.7         22.0   1.21
   D=1 GATE=0 Q=1    14.6      8.22   1.78   24.0         22.0   1.09
   ================  ========  =====  =====  ===========  =====  =====

At tt the drawn cell leaks as its schematic does, to within 3%. At ss and 100 C the junctions
of its 30 devices add about 20 pW to the schematic's figure, and it leaks 1.09 to 1.28 times
the kit latch.

.. table:: Delays (ps) of the drawn cell beside the kit latch, run D1

   ==============  ========  =====  ===========  =====
   Arc             tt 25 C   Kit    ss 100 C     Kit
   ==============  ========  =====  ===========  =====
   D to Q rise     282       376    460          595
   D to Q fall     550       275    1021         438
   GATE to Q rise  466       351    746          563
   GATE to Q fall  600       314    1110         521
   ==============  ========  =====  ===========  =====

The extracted netlist makes the Q-fall edges 1.41 to 1.48 times slower than the schematic. DB,
which runs across the cell from one transmission gate to the other, carries 2.9 fF of wiring
capacitance, the most of any inner net of the extracted netlist. The D pin
loads its driver with 2.63 fF at tt and 2.56 fF at ss (the Liberty files), against 1.77 fF and
1.66 fF for the kit latch.

The repair set four targets for the cell. Each is met or kept open on ``signoff/pending``:

.. list-table::
   :header-rows: 1
   :widths: 34 26 28 12

   * - Figure
     - Target
     - Drawn cell
     - Met
   * - D pin capacitance
     - at most twice the kit's, 3.55 fF at tt and 3.32 fF at ss
     - 2.63 fF at tt, 2.56 fF at ss
     - yes
   * - Hold leakage at tt, each state
     - at most twice the kit's in the same D and Q
     - at most 1.78 times (D=1 Q=1)
     - yes
   * - D to Q and GATE to Q at tt, slew 0.1 ns, 5 fF
     - no more than 10% over 238/213 and 383/348 ps (rise/fall)
     - 282/550 and 466/600 ps
     - no
   * - Area
     - no larger than 32.53 um2
     - 32.53 um2
     - yes

Only D to Q rise comes close (282 ps against 262 ps). The delays before the repair were taken
with D as an ideal source driving both transmission gates, which the input stage no longer
allows. A second PMOS finger in the input inverter, the cheapest speed in the alternatives
above, would bring D to Q fall to about 410 ps at tt by the schematic's ratio and put state
D = 1, Q = 1 at 2.12 times the kit. The miss is ``study:dice_delay`` on the pending list.

What was not run
----------------

These runs are on the schematic only. Strikes on pairs and triples of storage nodes, strikes
on the periphery nets, other charges, loads on Q, other GATE slews and device mismatch were
not run here. Section ff was opened by the candidate screen but not run in the bench, and
nothing here ran on the extracted netlist. The strike campaign covers the extracted netlist
with pairs, triples and periphery strikes, and the characterisation gives the delays and
leakage of the drawn cell (*Characterisation* and the cell's datasheet).

The bench itself is tested in ``tests/test_sizing.py``, and the candidate screen in
``tests/test_candidates.py``. The strike source is integrated and its peak measured in ngspice
against the hand figures, a strike of the wrong sense is caught, the pass rules are tried just
inside and just outside their limits, the screen's outlier rule is tried just past its factor
in both directions and against the real ss section, and a missing measure, a deck that stops
early, a garbled netlist and a missing or garbled screen each fail with the file named.
