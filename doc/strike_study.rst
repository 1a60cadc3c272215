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

Each case starts from the hold state of the stored value: GATE is low, D holds the stored
value, and the operating point is found with a ``.nodeset`` of N1 to N4 on their rails. At
0.02 ns D starts to move to the complement over 0.167 ns (a 0.1 ns slew), so that any
transmission gate that a strike opens writes the wrong value. The strike comes 1 ns after D
starts to move, at 1.02 ns, and the latch is judged 5 ns after the strike.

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

The cases are dealt round as many ngspice processes as there are cores, one thread each. All
cases of one process store the same value, because its operating point is that value's hold
state, and the process runs them one after the other, changing only the strike sources between
runs. Each process first runs its value without a strike. That quiet run must hold the value,
with every net on a rail when D moves and when the strike would come, and it gives the level
of each net from which the sense of its strike is taken. The step is capped at 10 ps,
and the strike time is a corner of the GATE source, so that ngspice puts a time point on it and
takes small steps through the rise of the current. The bench prints its figures, and writes
``strikes.txt`` (one line per case) and ``strikes.json`` into its run folder.
``reports/strike_summary.md`` collects them from a signoff run.

Results
-------

The figures below come from the signoff run in ``.ci/run`` on a fresh clone of commit
fb21861 (run C2 of ``reports/ci_budget.md``). ``reports/strike_summary.md`` gives every case of
that run.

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
ns at tt and 1.298 ns at ss. The struck node that went least far past VDD/2 is N1 in the pair
N1 + N4 at D = 1 at tt, which reached 2.29 V, 1.39 V past VDD/2, so no case is close to dead.
Every periphery strike recovers as well. The slowest ones are those on P4B and P2B at D = 1,
which open a transmission gate to D while D holds the complement, so that the node behind it
is written part of the way before its CCEs restore it.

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

A strike that DICE survives can still show on Q. In 12 of the 32 passing cases at tt and 13 of
32 at ss, Q crossed VDD/2 after the strike before it came back, so the single-event transient
reached the output. These are the strikes on N4 (which drives the output buffer) and on N1
at D = 1 (whose NMOS pulls N4 down), the strikes on QB and Q themselves, the pair N3 + N4 at
D = 0 and N1 + N4 at D = 1, the strikes on P4 at D = 1 and on P4B at both values, which open
the transmission gate into N4, and at ss the strike on F4 at D = 0. A downstream flip-flop that samples Q in that window can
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

The D sag is the furthest that D moves off its rail while GATE is open. Both writes complete,
because the footers and headers have cut off the CCE devices that would otherwise hold N2 and
N4 against the driver (finding R1 of the design review).

Checks of the bench
-------------------

``tests/test_strike_sim.py`` compares the bench with a hand calculation and with a deck
written apart from it (``tests/cases/second_deck/dice_strike.sp``) at tt_025C_1v80:

- One source with the campaign's step cap and breakpoint delivers 49.8 fC, within 1% of Q,
  and peaks at 426.8 uA against the formula's 427.1 uA.
- The second deck agrees on the verdicts of N1 at D = 0, the pairs N1 + N2, N1 + N3 and
  N1 + N4 at D = 0, and P2B at D = 1. Its restore times of N1 and P2B (0.466 and 0.811 ns),
  the struck nodes' peaks and the GATE to Q delay of the write (0.393 ns) match the bench's
  to 1 ps and 1 mV. The test allows 2% on the times and 20 mV on the peaks.
- A 2 fC strike on N1 leaves it at 1.68 V, and the bench reports it dead.
- A source that stops ngspice once N2 rises past 2 V makes the strike on N2 a failure. A
  run that stops 15 ps before its end, after every measure was taken, is a failure too
  (``tests/cases/strike``).
- A copy of the bench with the deliberate bug of ``tests/faults/strike_wrong_sign.patch``
  (every strike of the wrong sense) reports the wrong sense and exits non-zero.

Cost
----

A case is a transient of 6.04 ns at the 10 ps cap, about 624 time points and 1,800 Newton
iterations of the 28 transistors and their parasitics. We timed the whole campaign six times on
one idle core of this machine (``taskset -c 2``, ``--jobs 1``, commit fb21861), four times at
tt_025C_1v80 and twice at ss_100C_1v60. The mean time a case spends in ngspice, from its own
``rusage``, was 0.178, 0.215, 0.230 and 0.239 s at tt and 0.219 and 0.223 s at ss, so it was
above the plan's 0.2 s in five of the six runs. Reading the models takes about 0.4 s a
process. The figure is not met, and it stays open on the pending list as
``study:strike_case_cost``. In the signoff run of C2, with four ngspice processes beside
signoff's other checks on 2 cores, the mean was 0.345 s at tt and 0.319 s at ss, and the
campaign took 13.2 s and 11.0 s of CPU. For DICE that is a few seconds of the signoff stage.
For the 1,392 storage cases of each Hydra-DICE latch the cost per case sets the stage time.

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
