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
then no junction to clamp the swing. In run C3 (below) the footer nets F2 and F4 (n+ only) go
to 4 to 6 V at tt and 10 to 16 V at ss, and the header nets H2 and H4 (p+ only) to -32 to
-38 V at tt and -45 to -52 V at ss. A particle on such a diffusion would push it the other way. We keep the stated
model for every net, because it is the harder case for the latch, and read these peaks as an
artefact of the model.

The cases
---------

The stored value of a case is the value on N2 and N4, the nodes that the transmission gates
write. The input inverter writes DB = !D into them, so D = 1 stores 0, and Q, taken through one
inverter from N4, holds the complement of the stored value. Each case starts from the hold
state of the stored value: GATE is low, D is at the level that writes that value, and the
operating point is found with a ``.nodeset`` of N1 to N4 on their rails. At 0.02 ns D starts
to move to the complement over 0.167 ns (a 0.1 ns slew), so that any transmission gate that a
strike opens writes the wrong value. The strike comes 1 ns after D starts to move, at
1.02 ns, and the latch is judged 5 ns after the strike.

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
     - every other net of the cell alone: the input inverter's DB, the phase nets P2, P2B,
       P4, P4B, the footer and header nets F2, F4, H2, H4, and Q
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
runs. Each process first writes its value through D, with GATE open from the start and
closing at 0.02 ns, and N1 to N4 and Q must then sit at the levels that the node map of the
cell definition gives them, because every other run takes its operating point from that map.
Then it runs its value without a strike. That quiet run must hold the value, with every net
on the same rail when D moves as when the strike would come, except DB, which follows D and
must only be on a rail at both moments. It gives the level of each net from which the sense
of its strike is taken. The step is capped at 10 ps,
and the strike time is a corner of the GATE source, so that ngspice puts a time point on it and
takes small steps through the rise of the current. The bench prints its figures, and writes
``strikes.txt`` (one line per case) and ``strikes.json`` into its run folder.
``reports/strike_summary.md`` collects them from a signoff run.

Results
-------

The figures below come from the signoff run in ``.ci/run`` on a fresh clone of commit
1ccd2e0 (run C3 of ``reports/ci_budget.md``), on the latch with its input stage.
``reports/strike_summary.md`` gives every case of that run. Before the input stage (run C2,
commit fb21861) the figures were the same except ``worst_restore_ns``, which was 1.001 at tt
and 1.506 at ss.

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
     - 1.417 (P4B, stored 1)
     - 2.091 (P4B, stored 1)
     -
   * - ``write_dice.failures``
     - 0
     - 0
     - 0

Every single strike is live and recovers. The slowest single-node restore is N4 with 1
stored, 1.363 ns at tt and 1.908 ns at ss, against 0.921 and 1.298 ns before the input
stage. The 0.55/0.5 um CCE PMOS that now pull a discharged node back up are weaker than the
0.42/0.15 um ones before, which is the price of the contest margin and the leakage of
*DICE latch sizing*. The struck node that went least far past VDD/2 is N1 in the pair N1 + N4
with 1 stored at tt, which reached 1.64 V, 0.74 V past VDD/2. Every periphery strike recovers
as well. The slowest ones are those on P4B and P2B with 1 stored, which open a transmission
gate to DB while DB holds the complement, so that the node behind it is written part of the
way before its CCEs restore it.

Which pairs flip DICE
---------------------

Four of the six pairs flip the latch at each stored value, and every triple does, at both
corners, as before the input stage.

.. list-table::
   :header-rows: 1

   * - Pair
     - Stored 0 (N1, N3 hold 1)
     - Stored 1 (N2, N4 hold 1)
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
that recover are a node holding 1 with the node after it, for example N1 + N2 with 0 stored.
Then no unstruck node is disturbed. The struck node that went to 1 is pulled back by its own
NMOS against the PMOS of the struck node before it, the same contest that the sizing note
gives its margin, and the struck node that went to 0 follows it back. The other two adjacent
pairs at each value turn on the NMOS of an unstruck node holding 1 and flip the latch. Any
three nodes hold a same-class pair, so every triple flips. ``dice_pair_failures`` >= 1 holds
by a wide margin, which shows that the injector reaches the nodes.

The output
----------

A strike that DICE survives can still show on Q. In 10 of the 32 passing cases at tt and 11 of
32 at ss, Q crossed VDD/2 after the strike before it came back, so the single-event transient
reached the output. These are the strikes on N4 (which drives the output inverter) at both
values, the pairs N1 + N4 with 1 stored and N3 + N4 with 0 stored, the strikes on Q itself,
on F4 with 0 stored, on P4 with 1 stored and on P4B at both values, which open the
transmission gate into N4, and at ss the strike on N1 with 1 stored. A downstream flip-flop
that samples Q in that window can capture the transient. The campaign judges Q only 5 ns after
the strike, as the specification does.

Periphery nets the charge does not carry
----------------------------------------

Every periphery case prints the peak of its struck net. One net stays under VDD/2: DB with 1
stored at tt, where D is high and the input inverter's two NMOS fingers hold DB low, reaches
only 0.87 V. At ss the same strike lifts DB to 2.13 V, and every other periphery strike
crosses VDD/2 at both corners. ``dead_strikes`` counts storage cases only, so this case does
not fail the bench, but it tests nothing at tt. A strike on DB while the latch holds reaches
no storage node anyway, because both transmission gates are off, and with 0 stored, where DB
is struck from 1 to -0.83 V at tt, the latch keeps its value.

Writing with a real driver
--------------------------

The write bench stores one value with GATE high, closes the latch at 0.02 ns, drives D through
``mw_inv_1`` (its extracted netlist) to the level that writes the other value at 0.7 ns, and
opens GATE from 1.7 ns to 2.7 ns. The latch is judged 2 ns after GATE closes, with the same
10% band.

.. list-table::
   :header-rows: 1

   * - Corner
     - Write
     - GATE to Q (ns)
     - GATE to nodes (ns)
     - D sag (V)
   * - tt_025C_1v80
     - 0
     - 0.386
     - 0.604
     - 0.008
   * - tt_025C_1v80
     - 1
     - 0.484
     - 0.666
     - 0.002
   * - ss_100C_1v60
     - 0
     - 0.622
     - 0.979
     - 0.006
   * - ss_100C_1v60
     - 1
     - 0.911
     - 1.203
     - 0.001

The D sag is the furthest that D moves off its rail while GATE is open. Before the input stage
D drove both transmission gates and sagged by up to 0.27 V. Now it drives only the input
inverter's gates. Both writes complete, because the footers and headers have cut off the CCE
devices that would otherwise hold N2 and N4 against DB (finding R1 of the design review). The
nodes take longer than Q, because N1 and N3 follow through the long CCE PMOS.

Checks of the bench
-------------------

``tests/test_strike_sim.py`` compares the bench with a hand calculation and with a deck
written apart from it (``tests/cases/second_deck/dice_strike.sp``) at tt_025C_1v80:

- One source with the campaign's step cap and breakpoint delivers 49.8 fC, within 1% of Q,
  and peaks at 426.8 uA against the formula's 427.1 uA.
- The second deck agrees on the verdicts of N1 with 0 stored, the pairs N1 + N2, N1 + N3 and
  N1 + N4 with 0 stored, and P2B with 1 stored. Its restore times of N1 and P2B (0.779 and
  1.085 ns), the struck nodes' peaks (-0.999 V and -0.936 V) and the GATE to Q delay of the
  write of 1 (0.484 ns) match the bench's to 1 ps and 1 mV in the run of commit 1ccd2e0. The
  test allows 2% on the times and 20 mV on the peaks.
- A 2 fC strike on N1 leaves it at 1.66 V, and the bench reports it dead.
- A source that stops ngspice once N2 rises past 2 V makes the strike on N2 a failure. A
  run that stops 15 ps before its end, after every measure was taken, is a failure too
  (``tests/cases/strike``).
- A copy of the bench with the deliberate bug of ``tests/faults/strike_wrong_sign.patch``
  (every strike of the wrong sense) reports the wrong sense and exits non-zero.
- A node map that a write through D contradicts, and D-class nodes that hold two states of
  the map, each stop the bench (``tests/test_strike.py``).

Cost
----

A case is a transient of 6.04 ns at the 10 ps cap over the 30 transistors and their
parasitics. We timed the whole campaign six times on one idle core of this machine
(``taskset``, ``--jobs 1``, commit 1ccd2e0), three times at each corner. The mean time a case
spends in ngspice, from its own ``rusage``, was 0.141, 0.154 and 0.141 s at tt and 0.150, 0.144
and 0.148 s at ss, under the plan's 0.2 s, where the latch before the input stage took 0.178 to
0.239 s. The costliest case of each run took 0.196, 0.235, 0.236, 0.251, 0.221 and 0.242 s,
so single cases still go past 0.2 s in five of the six runs, and ``study:strike_case_cost``
stays open on the pending list with these figures. Reading the models takes about 0.4 s a
process. For DICE that is a few seconds of the signoff stage. For the 1,392 storage cases of
each Hydra-DICE latch the cost per case sets the stage time.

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
