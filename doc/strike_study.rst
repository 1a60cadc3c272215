Strike study
============

We strike the storage nodes and the periphery nets of a latch on its extracted netlist, as the
reference paper does on its schematic (*Design of Triple-Node-Upset Self-Recovery Latch in 32nm
CMOS Technology*, Section 3.3), and check that the latch keeps its value. The campaign is the
signoff bench ``seu_dice`` (``mosaic-warden strike``), so signoff runs it at both locked
corners on the netlist that ``signoff extract`` writes and judges its figures against the
specification. The write bench ``write_dice`` (``mosaic-warden write``) runs beside it. This
note covers ``mw_dicelatch_1``. The Hydra-DICE latches get their own sections when they are
built.

The strike
----------

A strike is the double-exponential current of the paper,

.. math::

   I(t) = \frac{Q}{\tau_2 - \tau_1}\left(e^{-t/\tau_2} - e^{-t/\tau_1}\right)

with :math:`\tau_1` = 5 ps, :math:`\tau_2` = 100 ps and Q = 50 fC. It is one ngspice EXP
current source from the node to ground, with both delays set to the strike time, so its
integral is exactly Q. The current peaks at
:math:`t^* = \tau_1 \tau_2 \ln(\tau_2/\tau_1) / (\tau_2 - \tau_1)` = 15.8 ps at 427.1 uA. A
source discharges a node that holds 1 and charges a node that holds 0. All struck nets of one
case are hit at the same instant.

The model has no notion of diffusion type, so it charges an n+ node and discharges a p+ node
as readily as the other way round. On a net that only one kind of diffusion touches there is
then no junction to clamp the swing. The footer nets F2 and F4 (n+ only) go to 4 to 6 V at tt
and 10 to 16 V at ss, and the header nets H2 and H4 (p+ only) to -29 to -38 V at tt and -43 to
-51 V at ss. A particle on such a diffusion would push it the other way. We keep the stated
model for every net, because it is the harder case for the latch, and read these peaks as an
artefact of the model.

The cases
---------

Each case starts from an operating point with GATE high, which writes the value D into the
latch. GATE falls at 0.02 ns over 0.167 ns (a 0.1 ns slew), and the latch is then in its hold
state. At ss_100C_1v60 the phase nets are within 10% of their rails 0.45 ns after GATE starts
to fall. At 0.7 ns D starts to move to the complement of the stored value, so that any
transmission gate that a strike opens writes the wrong value. The strike comes 1 ns later, at
1.7 ns, and the latch is judged 5 ns after the strike.

.. list-table::
   :header-rows: 1
   :widths: 20 50 30

   * - Kind
     - Struck nets
     - Cases
   * - single, pair, triple
     - every set of one, two or three of N1 to N4 (4 + 6 + 4)
     - 28, both stored values
   * - periphery
     - every other net of the cell alone: the phase nets P2, P2B, P4, P4B, the footer and
       header nets F2, F4, H2, H4, and the output buffer's QB and Q
     - 20, both stored values

The periphery list is read from the netlist: every net of the cell that is neither a port nor
a storage node, and the output. A case is judged as follows.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Verdict
     - When
   * - live
     - every struck net crosses VDD/2 within 1 ns of the strike
   * - pass
     - 10 ps before the strike and 5 ns after it, N1 to N4 and Q are each within 10% of VDD of
       their written rail
   * - restore time
     - of a passing case, the last time after the strike at which a node or Q re-enters its
       band, through either edge (0 when none left it)

A case that ngspice does not finish (a step too small, a run that stops before its end, a
missing measure) counts as a failure of its kind, and the bench then exits non-zero. So does
a struck net that moved away from the other rail rather than toward it, which is how a strike
of the wrong sense shows.

How the bench runs
------------------

The cases are dealt round as many ngspice processes as there are cores, one thread each, and
every process runs its share one after the other, changing only the sources between runs.
Each process first runs both values without a strike. Those quiet runs must hold the value,
with every net settled on a rail when D moves and when the strike comes, and they give the
level of each net from which the sense of its strike is taken. The step is capped at 10 ps,
and the strike time is a corner of the GATE source, so that ngspice puts a time point on it and
takes small steps through the rise of the current. The bench prints its figures, and writes
``strikes.txt`` (one line per case) and ``strikes.json`` into its run folder.
``reports/strike_summary.md`` collects them from a signoff run.

Results
-------

The figures below come from the signoff run in ``.ci/run`` on a fresh clone of commit
726e041 (run C1 of ``reports/ci_budget.md``).

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt_025C_1v80
     - ss_100C_1v60
     - Specification
   * - ``strikes``
     - 28
     - 28
     - at least 28
   * - ``periphery_strikes``
     - 20
     - 20
     - at least 10
   * - ``dead_strikes``
     - 0
     - 0
     - 0
   * - ``single_failures``
     - 0
     - 0
     - 0
   * - ``pair_failures``
     - 8
     - 8
     - at least 1
   * - ``triple_failures``
     - 8
     - 8
     -
   * - ``periphery_failures``
     - 0
     - 0
     - 0
   * - ``failures``
     - 16
     - 16
     -
   * - ``worst_restore_ns``
     - 1.001 (P4B, D = 1)
     - 1.506 (P4B, D = 1)
     -
   * - ``write_dice.failures``
     - 0
     - 0
     - 0

Every single strike is live and recovers. The slowest single-node restore is N4 at D = 1, 0.921
ns at tt and 1.298 ns at ss. The least excursion of a struck node past VDD/2 is N1 at D = 0
in the pair N1 + N2 at tt, which goes to -0.51 V. Every periphery strike recovers as well. The
slowest ones are those on P4B and P2B, which open a transmission gate to D while D holds the
complement, so that the node behind it is written part of the way before its CCEs restore it.

Which pairs flip DICE
---------------------

Four of the six pairs flip the latch at each stored value, and every triple does, at both
corners.

.. list-table::
   :header-rows: 1

   * - Pair
     - D = 0 (N1, N3 hold 1)
     - D = 1 (N2, N4 hold 1)
   * - N1 + N2
     - recovers
     - flips
   * - N2 + N3
     - flips
     - recovers
   * - N3 + N4
     - recovers
     - flips
   * - N1 + N4
     - flips
     - recovers
   * - N1 + N3
     - flips
     - flips
   * - N2 + N4
     - flips
     - flips

In the ring, each node gates the PMOS that pulls up the node after it and the NMOS that pulls
down the node before it (N1, N2, N3, N4, N1). A strike sends each struck node to the other
rail, and an unstruck neighbour then loses its value in one of two ways:

- A neighbour that holds 1 loses when the node after it is struck from 0 to 1. That turns on
  the neighbour's pull-down NMOS against its pull-up PMOS, and the NMOS wins.
- A neighbour that holds 0 loses when both nodes that gate its devices are struck, so that its
  PMOS turns on and its NMOS turns off.

The same-class pairs N1 + N3 and N2 + N4 flip by the second way at both values. The two pairs
that recover are a node holding 1 with the node after it, for example N1 + N2 at D = 0. Then
no unstruck node is disturbed. The struck node that went to 1 is pulled back by its own NMOS
against the PMOS of the struck node before it, the same contest that the sizing note gives
its margin, and the struck node that went to 0 follows it back. The other two adjacent pairs
at each value turn on the NMOS of an unstruck node holding 1 and flip the latch. Any three
nodes hold a same-class pair, so every triple flips. ``dice_pair_failures`` >= 1 holds by a
wide margin, which shows that the injector reaches the nodes.

The output
----------

A strike that DICE survives can still show on Q. In 12 of the 40 passing cases at tt and 13 of
40 at ss, Q crossed VDD/2 after the strike before it came back, so the single-event transient
reached the output. These are the strikes on N4 (which drives the output buffer) and on N1
at D = 1 (whose NMOS pulls N4 down), the strikes on QB and Q themselves, the pair N3 + N4 at
D = 0 and N1 + N4 at D = 1, those on P4 and P4B that open the transmission gate into N4, and
at ss the strike on F4 at D = 0. A downstream flip-flop that samples Q in that window can
capture the transient. The campaign judges Q only 5 ns after the strike, as the specification
does.

Writing with a real driver
--------------------------

The write bench stores one value with GATE high, closes the latch at 0.02 ns, drives D through
``mw_inv_1`` (its extracted netlist) to the other value at 0.7 ns, and opens GATE from 1.7 ns
to 2.7 ns. The latch is judged 2 ns after GATE closes, with the same 10% band.

.. list-table::
   :header-rows: 1

   * - Corner
     - Write
     - GATE to Q (ns)
     - GATE to nodes (ns)
     - D sag (V)
   * - tt_025C_1v80
     - 0
     - 0.335
     - 0.321
     - 0.195
   * - tt_025C_1v80
     - 1
     - 0.393
     - 0.359
     - 0.267
   * - ss_100C_1v60
     - 0
     - 0.573
     - 0.542
     - 0.170
   * - ss_100C_1v60
     - 1
     - 0.684
     - 0.630
     - 0.193

The D sag is how far D moves off its rail while GATE is open, as N2 and N4 share their charge
with it. It recovers within the pulse, because the footers and headers have cut off the CCE
devices that would fight the driver (finding R1 of the design review).

Checks of the bench
-------------------

``tests/test_strike_sim.py`` compares the bench with a hand calculation and with a deck
written apart from it (``tests/cases/second_deck/dice_strike.sp``) at tt_025C_1v80:

- One source with the campaign's step cap and breakpoint delivers 49.8 fC, within 1% of Q,
  and peaks at 426.8 uA against the formula's 427.1 uA.
- The second deck agrees on the verdicts of N1 at D = 0, the pairs N1 + N2, N1 + N3 and
  N1 + N4 at D = 0, and P2B at D = 1, on the restore times of N1 and P2B within 2%, on the
  struck nodes' peaks within 20 mV, and on the GATE to Q delay of the write within 2%.
- A 2 fC strike on N1 leaves it at 1.68 V, and the bench reports it dead.
- A source that stops ngspice once N2 rises past 2 V makes the strike on N2 a failure. A
  run that stops 15 ps before its end, after every measure was taken, is a failure too.
- A copy of the bench with the deliberate bug of ``tests/faults/strike_wrong_sign.patch``
  (every strike of the wrong sense) reports the wrong sense and exits non-zero.

Cost
----

COST

Not covered
-----------

- The strike comes only while the latch holds, never while it is transparent or during the
  closing edge of GATE.
- The model is the same for every net, with no diffusion type, collection depth or charge
  sharing between neighbouring diffusions. Pairs and triples are struck at the same instant.
- The skewed-model cases of the second review (case 3) are defined for the Hydra-DICE latches
  only. DICE runs at tt_025C_1v80 and ss_100C_1v60.
- The schematic sizing runs (*DICE latch sizing*) struck single nodes without junction
  capacitance. The extracted netlist has it, and the peaks above are its own.
