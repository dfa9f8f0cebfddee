Capacitor array (``capdac``)
============================

Design
------

``capdac`` is one side's capacitor array of the stage: the four unit
capacitors C1 to C4 whose roles Table 1 of the calibration paper shuffles, on
one summing node. The calibration only works if their static errors are small
and predictable (architecture plan, "Budgets", capacitor matching; design
review, R7), so the array is drawn in common centroid with a ring of dummies,
and its weights are read back from the extracted netlist into the model.

Each unit is two cap_mim_m3_1 sub-units of 9.19 um a side, 174.5 fF each in the
kit's continuous model at nominal (2.00 fF/um2 over (9.19 + 0.15) um squared),
349 fF a unit. The plan's 700 fF unit of four sub-units is the next issue's
change; the generator takes the sub-units per unit as a parameter. The N side
is the same cell mirrored in the stage, so there is no second generator.

The schematic is ``netlist/capdac.spice``, written apart from the layout, with
the sixteen dummies as one shorted MIM of m=16. The generator is
``cells/capdac.py``, built on the library's primitive ``CentroidArray``
(``north_shuffle/layout/centroid.py``). ``doc/capdac.png`` is the built cell
(``make picture``).

.. list-table:: Ports
   :header-rows: 1

   * - port
     - layer
     - meaning
   * - SUM
     - met4, top edge
     - the summing node, every unit's top plate
   * - B1 to B4
     - met1 rails, bottom edge
     - the switch side (bottom plates) of C1 to C4
   * - DUM
     - met3, left edge of the shield
     - both plates of every dummy and the shield mesh; the stage ties it to
       ground

Placement
~~~~~~~~~

The eight sub-units fill a 2 x 4 core inside a ring of sixteen dummies. Places
are taken in pairs mirrored through the centre, so every unit's centroid is the
array's centre; C1 and C2 take the two inner pairs and C3 and C4 the two outer
ones, so Delta2 and Delta3 each compare like with like. Top row first:

.. code-block:: text

   D  D  D  D  D  D
   D  C4 C2 C1 C3 D
   D  C3 C1 C2 C4 D
   D  D  D  D  D  D

With four sub-units a unit the same rule gives a 4 x 4 core in which no two
sub-units of one unit share an edge (``tests/test_centroid.py``).

Wiring
~~~~~~

Every bottom plate encloses its capm by 0.43 um, room for a via2 or a via3
outside the capm, and lies 1.2 um (capm.2b) inside a met3 shield mesh on DUM,
one strip of 1 um in the middle of every street. The summing node joins the top
plates by a met4 stub on the left and right of each unit sub-unit onto 0.5 um
straps that run over the shield strips of the streets between the core's
columns, and leaves by one strap up through the top dummy row. Every unit
sub-unit thus has the same met4 over its own plate's margin and none over
another's.

The switch side runs on nine met2 tracks under each core column, DUM, B1, DUM,
B2, DUM, B3, DUM, B4, DUM, each the full height of the array, and a sub-unit
drops one via2 from its plate's lower margin onto its own unit's track. Below
the array the tracks meet nine met1 rails in the same order, all the array's
width. So every unit's wiring has the same length and the same neighbours, and
no strap of the summing node crosses it. A dummy's top plate is tied to its
bottom plate by via3 in its lower margin, and its plate to the shield by a met3
bridge on its side away from the core.

The primitive refuses, each with a test: a placement that cannot be common
centroid (an explicit one whose centroids miss the centre, or an odd count of
sub-units for more than one unit), a side outside the kit's 2 to 30 um for
cap_mim_m3_1, a size that is not positive or off the 5 nm grid, a count below
one, and more units than can have their tracks under one plate.

Extraction reader and Delta check
---------------------------------

``north_shuffle.model.extraction.unit_weights`` reads the flat netlist that
``signoff extract`` writes for ``capdac`` and gives each unit's weight: its MIM
capacitance from the kit's continuous model (``sw_cap_mim_ca`` and
``sw_cap_mim_dw``, read from the kit's parameter files at run time, the model
that signoff's decks simulate) plus every extracted capacitor between its
bottom-plate net and SUM. It also gives SUM's other capacitance, to DUM and the
substrate. It refuses a missing file, a unit with no MIM, a MIM with its plates
swapped or on other nets, an unknown device, a resistor on SUM or a unit, a
netlist that is not flat, and a line it cannot read.

``python -m north_shuffle.checks.delta NETLIST`` computes Delta1 to Delta3
from those weights with the model's own definitions and prints them with the
couplings. It is the signoff bench ``delta``, a command on the extracted
``capdac`` that no corner bears on. Our own rows, from the plan's budgets:

.. list-table:: Rows of the bench ``delta``
   :header-rows: 1

   * - row
     - figure
     - limit
   * - ``delta``
     - ``delta.delta_pct``, the largest of abs(Delta1), abs(Delta2), abs(Delta3)
     - at most 0.5 %
   * - ``unequal_coupling``
     - ``delta.unequal_coupling_ff``, the largest minus the smallest coupling
       of a unit's bottom-plate net to SUM
     - at most 0.17 fF

Results
-------

The figures below are from the sign-off of the clean-clone CI run of commit
48aac83 (``build/signoff/mdac/netlists/capdac.spice`` and the bench's
figures). DRC, LVS (9 devices and 6 ports) and extraction pass. The cell is
81.7 x 60.5 um (4,942 um2) with 561 fF of extracted wiring.

.. list-table:: Extracted weights of ``capdac``
   :header-rows: 1

   * - unit
     - MIM (fF)
     - coupling to SUM (fF)
     - weight (fF)
   * - C1
     - 348.942
     - 16.8402
     - 365.7826
   * - C2
     - 348.942
     - 16.8385
     - 365.7809
   * - C3
     - 348.942
     - 16.8385
     - 365.7809
   * - C4
     - 348.942
     - 16.8402
     - 365.7826

Delta1 is 0.000000 %, Delta2 0.000465 % and Delta3 -0.000465 %, so the row
reads 0.000465 % against 0.5 %. The couplings differ by 0.0017 fF against
0.17 fF: C1 and C4 sit at the core's corners and C2 and C3 in its middle. SUM
has 23.59 fF more, 17.76 fF to DUM and 5.84 fF to the substrate, and each
bottom plate about 83.5 fF to DUM and 5.5 fF to the substrate, which loads the
switches but is no part of the weight. Each pair of units couples by 1.88 fF.

The check with ``--corner low`` and ``--corner high`` on that run's netlist gives
0.000529 % and 0.000411 %: a capacitor corner scales every MIM alike and moves
the Deltas only through the couplings' share of each weight.

Faults
~~~~~~

Both faults of R7 are planted in every sign-off run, each a patch in
``tests/faults/`` whose first lines say it is a deliberate test bug. In the
same CI run:

- ``c1_layout`` draws C1's sub-units 9.64 um a side in the layout only (10 %
  more area). LVS refuses the match: XC1A has an area of 168.91 um2 in the
  schematic and 185.86 um2 in the layout.
- ``c1_both`` does the same in layout and schematic, so LVS passes, and the
  ``delta`` row fails at 9.60 %.

The plan expected about 9.8 % for the second. Our 9.60 % is lower for two
reasons: the model's 0.15 um edge bias turns 10.0 % more drawn area into 9.87 %
more capacitance ((9.79 / 9.34) squared), and the 16.8 fF of coupling in each
weight grows by less than that. Weights of 1.1 : 1 : 1 : 1 would give
9.76 % (``tests/test_delta_check.py``).

Coupling against the kit's tables
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``tests/test_capdac.py`` builds and extracts the cell and compares the coupling
of B1 to SUM with the tables of Magic's extraction in the kit (``sky130A.tech``,
metal4 over metal3: 84.03 aF/um2 of area and 70.52 aF/um of edge; 0.39 um from
the top of metal3 to the bottom of metal4). Per sub-unit, Magic counts the met4
top plate over the capm as metal4 over metal3, 84.456 um2, and the two stubs
over the margin, 0.43 um2: 7.133 fF. The fringe of the met4 edges that lie over
the margin (the plate's 36.76 um less the two stubs' 1.0 um, and the stubs'
sides, 1.72 um) falls on a margin of d = 0.43 um, of which we take the share
(2 / pi) atan(d / 0.39 um) = 0.531 of the table's edge value: 1.404 fF. Two
sub-units give 17.07 fF against 16.84 fF extracted, 1.4 % apart; without any
fringe the hand figure would be 14.27 fF, and with the whole edge value
19.55 fF.

The first term is an artefact of the extraction, not a coupling: where the capm
lies between them, met4 and met3 are the MIM's own plates, and the model
already holds that capacitance. Magic adds 84 aF/um2 there, 7.1 fF or 4.1 % on
each sub-unit. It is the same on every unit, so it moves no Delta and no gain
ratio, but the extracted weights, and the summing node's load in any bench on
the extracted array, are about 4 % high. We keep the reader's weight as MIM
plus extracted coupling, as the plan defines it, and name the artefact here.

What is not covered
-------------------

- The 700 fF unit (four sub-units, 4 x 4 core) builds, but its DRC, LVS and
  extraction are not run in CI; that is the next issue.
- Mismatch: the kit's continuous model carries a MIM mismatch term, and no
  Monte Carlo of the weights was run. The Delta row judges the nominal
  extraction only.
- Nothing shields the summing straps from above: a met5 wire of the stage over
  the array would couple to SUM.
- The cell has no substrate tap; signoff ties the substrate node to ground.
- The reader ignores resistors between node 0 and a net other than SUM or a
  unit (signoff's ties of the substrate and of floating nets) and refuses any
  other, so it does not read an extraction with wire resistance.
- The guard-ring check refuses a cell without MOS devices, so ``make guard``
  leaves ``capdac`` out.
