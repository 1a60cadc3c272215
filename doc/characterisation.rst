Characterisation
================

Our Liberty comes from our own ngspice decks on the netlist that ``signoff extract`` writes
(``build/extracted/CELL.spice``), with the kit's combined models, at the two corners of the
specification. ``mosaic-warden characterise CELL CORNER`` writes one deck for the cell and
corner into ``build/characterise/CORNER/CELL/`` and runs it in one ngspice process with one
thread. The whole characterisation is in that deck's ``.control`` block, so the models are
loaded once. ``mosaic-warden liberty CORNER`` then gathers the figures of every listed cell
into ``build/lib/mosaic_warden__CORNER.lib``, and ``make lib`` does both for every cell and
corner.

The Liberty covers exactly these two corners, tt at 1.8 V and 25 C and ss at 1.6 V and
100 C, and ss_100C_1v60 is not a slow bound. At 1.6 V the hvt devices are slower cold than
hot, so slow silicon at 25 C is slower than ss_100C_1v60. At ss, 1.6 V and 25 C the DICE
latch fails that Liberty's setup, hold and GATE pulse width.

Arcs
----

The arcs follow from the functions in ``cells/CELL/cell.toml``. For each output and input
pin we take every state of the other inputs in which toggling the pin toggles the output.
Such a state is a *side state*, and one transient run (a *unit*) moves the pin at t1 and
back at t2, so one run gives both output edges. The timing sense is positive or negative
when all side states agree and ``non_unate`` otherwise, as for the select pin of
``mw_mux2_1``.

An arc of the Liberty has no ``when``, so its delay must be that of the slowest side state.
The deck first runs every contested unit at two table points, the least slew with the least
load and the greatest slew with the greatest load. A unit is swept over the whole table when
it is the slowest for some output edge at either point. For ``mw_mux2_1`` the two side
states of each arc are within a few picoseconds of each other and the winner changes between
the points, so all six units are swept, 162 transient runs at a corner. The table keeps, at
each point, the slowest swept unit, and its slew and energy come from that same unit.

Tables are 5 slews by 5 loads:

.. list-table::
   :header-rows: 1

   * - Index
     - Values
   * - input slew (ns)
     - 0.01, 0.04, 0.15, 0.5, 1.5
   * - output load (pF)
     - 0.0005, 0.002, 0.008, 0.025, 0.07

Measurements
------------

.. list-table::
   :header-rows: 1

   * - Figure
     - Definition
   * - input edge
     - a straight ramp between the rails, 20% to 80% in the slew, so the whole ramp lasts
       the slew divided by 0.6
   * - delay
     - input 50% to output 50%
   * - output slew
     - the output's 20% to 80% time
   * - internal energy
     - VDD times the charge that VPWR and VPB deliver over the edge's window, less the
       leakage of the state after the edge over that window, and on a rising output less
       C_load x VDD^2. The input source's energy is not counted.
   * - leakage
     - VDD times the DC current of VPWR and VPB, in every input state, output unloaded
   * - input capacitance
     - the charge that the input's source delivers over a 0.05 ns ramp, divided by VDD,
       the largest over the states of the other inputs
   * - three-state capacitance
     - the same at the output, driven by a ramp while the driver is off
   * - enable delay
     - as a delay on the first enabling edge of the run, from the steady disabled state,
       with the output held at the other rail until 50 ps before the enabling ramp starts
   * - disable delay
     - the output held at VDD/2 by an ideal source; from the disabling edge's 50% point
       until the current that the cell drives into that source has fallen to a tenth of its
       enabled value. The transition of a disable arc is 0, as in the kit.

Each window runs for the ramp plus 1 ns plus 100 ns/pF of load, and the output must end it
within 5% of VDD of its rail, else the characteriser stops. A measure that fails, an
ngspice error, a missing port or a netlist without its ``.subckt`` also stop it, with the
file named.

Latches
-------

A cell with a ``[latch]`` table in its ``cell.toml`` gets a deck of its own. Every run of it
starts with GATE high, so that the operating point at time zero is the transparent latch and
never a stored state picked by the solver. Its inputs are PWL sources with a fixed number of
points, altered for each run, and the transient step is capped at 10 ps. In a setup run on
the schematic at tt with both slews at 0.5 ns, a cap that grew with the ramp put the D to Q
delay further from a run capped at 2 ps than signoff's arcs check allows. Hold runs are
capped at 2 ps, because they judge the peak of a glitch on Q about 50 ps wide. On the
extracted ``mw_dicelatch_1`` at tt, a 10 ps cap read that peak as 0.170 V where 2 ps and 1 ps
caps read 0.217 V, enough to put the hold limit on the wrong side of 10% of VDD.

.. list-table::
   :header-rows: 1

   * - Figure
     - Run
   * - D to Q (combinational)
     - GATE held high, D up and back down, both edges from one run
   * - GATE to Q (rising_edge)
     - GATE falls over the opposite value, D moves to the new value, then GATE rises
   * - setup (setup_falling)
     - D moves, and GATE falls a gap later. The least gap at which Q takes the new value,
       the D to Q delay is at most 10% longer than with the gap at 2 ns, and every storage
       node has settled
   * - hold (hold_falling)
     - GATE falls over the stored value, and D moves to the other value a gap later. The
       least gap at which Q stays within 10% of VDD of its rail throughout and every storage
       node keeps its level
   * - pulse width (min_pulse_width)
     - over a stored opposite value, with D at the new one, GATE rises and falls a gap later.
       The least gap at which Q takes the value with the GATE to Q delay at most 10% longer
       than for a 2 ns pulse and every storage node has settled, the longer of the two
       values, and never less than GATE's own ramp, as the kit states it
   * - leakage
     - every input state with, while GATE is low, both stored values. Each state is a copy of
       the cell in a separate operating-point deck, with ``.nodeset`` on the storage nodes and
       Q, and the run stops if a copy settles elsewhere
   * - GATE capacitance and energy
     - GATE falls and rises over D equal to the stored value, so Q does not move, at every
       table slew. The capacitance is the largest over both values and all slews. The energy
       is that of the supplies, less leakage, and goes into GATE's ``internal_power``
   * - D capacitance
     - D up and down while the latch is transparent, and while it holds 0 and 1

The setup and hold tables are 3 x 3, GATE slew by D slew, at 0.01, 0.5 and 1.5 ns, with Q
loaded by 0.5 fF, the least table load, and are taken against the falling GATE for each edge
of D. Pulse-width runs load Q the same way. The searches run inside ngspice, as a
``while`` loop per table point. A loop starts from the result of the point before it (the
first point of a row from the first point of the row above), brackets the limit by widening
its step, then halves the bracket until it is under 2 ps, and stops after 40 runs. The value
written is the passing end of the bracket. A search that runs out of runs, or a setup or hold
that reaches the earliest gap the run can hold (0.6 ns plus GATE's ramp plus half of D's ramp),
stops the characteriser. The setup and pulse width definitions are those of the kit's
``violation_delay_degrade_pct`` of 10, with one addition. A setup or hold run ends at the
50% point of the edge that its gap is counted from (D's for setup, GATE's for hold), plus the
gap's absolute value, the whole ramps of GATE and D, and 1 ns. A pulse-width run ends one
whole GATE ramp and 1 ns after GATE's falling 50% point. Every storage node of the cell
definition, as well as Q, must be within 10% of VDD of its level 1 ps before that end. Near
its setup limit the DICE latch with the input stage writes N2 and N4 at once but raises N1
or N3 slowly through its long CCE PMOS, so Q can read the new value at the end of the run
while two nodes still sit near mid-rail, and the latch then falls back to the old value a
nanosecond later. The second deck below found this in the first characterisation of that
latch, where Q alone was judged: at the setup it gave for D rising, Q rose and fell back to 0
about 1.5 ns after GATE closed.

Verilog timing
--------------

``mosaic-warden specify CELL`` puts a specify block into ``cells/CELL/CELL.v`` and writes
the result to ``build/verilog/CELL.v``. Each path delay is the tt table entry at slew 0.04 ns
and load 0.008 pF. A three-state path gives Verilog's six delays, with the enable arc for
0-1, 1-0, z-1 and z-0 and the disable arc for 0-z and 1-z. A latch gets
``(posedge GATE => (Q +: D))`` from its GATE to Q arc, a ``$setuphold`` against the falling
GATE for each edge of D and a ``$width`` for the high GATE pulse, each at the constraint
tables' fastest slews (0.01 ns).

Checks
------

Signoff's arcs check simulates our tables again at its own points, and its liberty check
reads the files with OpenSTA and Yosys. It does not simulate the disable arcs. The figures it
does not simulate at every state are compared once with a deck written apart from the
characteriser in ``tests/test_second_deck.py``. Signoff compares setup, hold and pulse
width only roughly (the cell must work at the stated limit and be disturbed 30% short of it),
so ``tests/test_latch_second_deck.py`` runs the first entry of each again in a deck of its
own. It reads Q and every storage node at the times the characteriser judges them, and its
pulse copies write the value with the longer pulse width, 0 for the DICE latch. At the limit
the latch must meet its definition, and 5 ps short of it it must not. That the setup and
pulse-width cases short of their limits still store in the end is kept as two expected
failures, because a reading of "fails to store" word for word would ask for a loss of the
value.
