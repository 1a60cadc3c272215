Parts of the first release still to be built
============================================

These parts are not built yet. Each is listed in ``signoff/pending``. This note keeps the
rules that the design reviews added to them, so that each part is built with its rule and
the case that guards it.

Strike campaign
---------------

Every case has one kind: single, pair or triple (storage nodes struck together), periphery
(one periphery net alone) or skew (a contested triple run with skewed models). The bench
prints, per cell and corner:

.. list-table::
   :header-rows: 1

   * - Figure
     - Counts
   * - ``strikes``
     - storage cases (singles, pairs, triples) at the corner that signoff runs
   * - ``periphery_strikes``
     - periphery cases, every periphery net at both data values
   * - ``dead_strikes``
     - storage cases in which a struck node never crossed VDD/2
   * - ``single_failures``, ``pair_failures``, ``triple_failures``
     - failing storage cases of that size
   * - ``periphery_failures``
     - failing periphery cases
   * - ``skew_failures``
     - failing skew cases
   * - ``failures``
     - distinct failing cases of every kind, so it equals the sum of the five classes

Skew cases run the extracted netlist with the weak-NMOS model section and the weak-PMOS
one. On this kit those are ``fs`` and ``sf`` respectively (``sf`` has the strong NMOS), so
a deck test checks the drive order of the two sections. The bench takes the model path from
the header signoff gives it, changes only the section name, keeps that corner's VDD and
temperature, and fails when it cannot read the line. The skew list is fixed by the
topology, not drawn: every triple that holds one of these pairs, for the stored value given.
The stored value is the one on the D-class nodes, which hold the complement of the D pin
because the input inverter writes them. The sizing bench finds the same pairs from the
schematic's CCEs (a node held by one device, with two devices that its neighbours' flip
would turn on against it), and ``tests/test_sizing.py`` holds the two lists equal.

.. list-table::
   :header-rows: 1

   * - Value on the D-class nodes
     - Pairs that leave one node with two flipped neighbours
   * - 0
     - N1 + N9, N8 + N16, N4 + N12, N5 + N13
   * - 1
     - N2 + N4, N13 + N15, N1 + N3, N14 + N16

The first run on an extracted netlist strikes the 32 single-node cases alone. If a node
stays under VDD/2 at 50 fC, the charge of the whole campaign is raised to one stated value,
and no device is weakened.

Drawn separation
----------------

The ``nodes`` check measures between source and drain regions of each net (diffusion less
poly), of the same type, so that two nodes on one strip are measured. It prints:

.. list-table::
   :header-rows: 1

   * - Figure
     - Pairs measured
   * - ``*_min_um``
     - storage nodes that share a CCE
   * - ``dice_class_min_um``
     - N1 with N3, and N2 with N4
   * - ``*_periphery_min_um``
     - a phase pair and a storage node, two phase pairs, and a footer or header and each
       contested node it carries

Each must be at least 1.0 um. In Hydra-DICE the phase pairs serve {N2, N7, N13},
{N4, N5, N15} and {N10, N12}, which puts the two nodes of every contested pair on different
phase pairs.

Kit abutment check
------------------

npc is a boundary layer, with width 0.27 um, spacing 0.27 um and its notch rule. The kit's
npc band reaches every side edge at y 0.975 to 1.345 um, so inside the window y 0.705 to
1.615 um a cell's npc either crosses the edge or keeps 0.27 um from it. Outside that window
the half rule (0.135 um) holds. The merged cell is checked for spacing as well as width and
notch. The planted cases are npc 0.085 um from the edge (found), 0.135 um inside the window
(found), 0.135 um outside it (clean) and a band that crosses the edge (clean).
