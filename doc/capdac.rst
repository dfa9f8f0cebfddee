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

Each unit is the plan's 700 fF unit capacitor: four cap_mim_m3_1 sub-units of
9.19 um a side, 174.5 fF each in the kit's continuous model at nominal
(2.00 fF/um2 over (9.19 + 0.15) um squared), 697.9 fF a unit. The generator
takes the sub-units per unit as a parameter (``build(per_unit=4)``, the
default); with two it still draws the earlier 349 fF array, which is no longer
signed off. The N side is the same cell mirrored in the stage, so there is no
second generator.

The schematic is ``netlist/capdac.spice``, written apart from the layout, with
the sixteen unit sub-units XC1A to XC4D and the twenty dummies as one shorted
MIM of m=20. The generator is ``cells/capdac.py``, built on the library's
primitive ``CentroidArray`` (``north_shuffle/layout/centroid.py``).
``doc/capdac.png`` is the built cell (``make picture``).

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

The sixteen sub-units fill a 4 x 4 core inside a ring of twenty dummies. Places
are taken in pairs mirrored through the centre, from the centre out, so every
unit's centroid is the array's centre. C1 and C2 take the two pairs of the
inner ring and then the corners, C3 and C4 the four pairs of the edges. Top row
first:

.. code-block:: text

   D  D  D  D  D  D
   D  C1 C3 C4 C2 D
   D  C4 C2 C1 C3 D
   D  C3 C1 C2 C4 D
   D  C2 C4 C3 C1 D
   D  D  D  D  D  D

Every row and every column holds each unit once, and no two sub-units of one
unit share an edge. Each unit has four of its sides on each other unit and four
on the dummy ring. The only contact within a unit is at the centre, where a
mirrored pair of the inner ring is two places corner to corner, so C1 and C2
each touch themselves there once. A search of every common-centroid 4 x 4
placement without a shared edge finds none with fewer such touches. C1 and C2
(centre and corners) and C3 and C4 (edges) have the same sum of squared
distances from the centre, 10 pitches squared each, so neither a linear nor a
radial gradient moves a Delta. A gradient that rises along one diagonal and
falls along the other would still move C1 against C2, by four place products
each way, and no 4 x 4 common centroid without shared edges cancels it, since a
mirrored pair carries the same product twice. ``tests/test_centroid.py`` holds
all of this, and that last gradient as a strict expected failure, a listed
miss.

.. list-table:: Array
   :header-rows: 1

   * - item
     - value
   * - unit sub-units
     - 16, four a unit, 9.19 um a side
   * - dummies
     - 20, the same size
   * - pitch of the places
     - 13.45 um
   * - cell
     - 81.7 x 87.4 um (7,139 um2)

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

The figures below are from the extraction of the array in a scratch copy of
the project before commit 52fb731 (``signoff run signoff/mdac.toml --only
drc,lvs,pex``, ``signoff extract`` and the Delta check on the extracted
netlist). The clean-clone CI run of commit 52fb731 (two cores, empty HOME)
signed off the same array with the same figures: Delta 0.000396 %, unequal
coupling 0.0029 fF, area 7,139.4 um2, and both faults caught. DRC, LVS (17
devices and 6 ports) and extraction pass. The cell is
81.7 x 87.4 um (7,139 um2 in LVS) with 843 fF of extracted wiring.

.. list-table:: Extracted weights of ``capdac``
   :header-rows: 1

   * - unit
     - MIM (fF)
     - coupling to SUM (fF)
     - weight (fF)
   * - C1
     - 697.885
     - 33.6985
     - 731.5833
   * - C2
     - 697.885
     - 33.6956
     - 731.5804
   * - C3
     - 697.885
     - 33.6956
     - 731.5804
   * - C4
     - 697.885
     - 33.6985
     - 731.5833

Delta1 is 0.000000 %, Delta2 0.000396 % and Delta3 -0.000396 %, so the row
reads 0.000396 % against 0.5 %. The couplings differ by 0.0029 fF against
0.17 fF. They pair C1 with C4 and C2 with C3 as the met2 tracks do (B1 and B4
outermost under each column, B2 and B3 next to the middle), not as the
placement does. SUM has 45.41 fF more, 33.29 fF to DUM and 12.12 fF to the
substrate.

Each bottom plate carries about 137 fF to nodes other than SUM. It loads the
switches and, when the unit is the feedback capacitor, the op-amp's output, but
it is no part of the weight.

.. list-table:: Extracted capacitance of each bottom-plate net to everything but SUM
   :header-rows: 1

   * - net
     - to DUM (fF)
     - to the substrate (fF)
     - to the other three B nets (fF)
     - total (fF)
   * - B1
     - 117.70
     - 8.64
     - 10.49
     - 136.83
   * - B2
     - 117.54
     - 8.64
     - 10.49
     - 136.67
   * - B3
     - 117.46
     - 8.64
     - 10.49
     - 136.59
   * - B4
     - 117.42
     - 8.64
     - 10.49
     - 136.55

Each pair of B nets couples by 3.50 fF. The check with ``--corner low`` and
``--corner high`` on the same netlist gives 0.000452 % and 0.000350 %: a
capacitor corner scales every MIM alike and moves the Deltas only through the
couplings' share of each weight.

Faults
~~~~~~

Both faults of R7 are planted in every sign-off run, each a patch in
``tests/faults/`` whose first lines say it is a deliberate test bug. We ran
``signoff run signoff/mdac.toml --only faults`` on the same scratch copy, and
all four planted faults were caught, as they were in the CI run of commit
52fb731.

- ``c1_layout`` draws C1's four sub-units 9.64 um a side in the layout only
  (10 % more area). LVS refuses the match: XC1A, with its three parallel
  sub-units merged into it, has an area of 337.82 um2 in the schematic and
  371.72 um2 in the layout.
- ``c1_both`` does the same in layout and schematic, so LVS passes, and the
  ``delta`` row fails at 9.60 % (Delta1 9.6035 %, Delta2 9.6034 %).

The plan expected about 9.8 % for the second. Our 9.60 % is lower for two
reasons: the model's 0.15 um edge bias turns 10.0 % more drawn area into 9.87 %
more capacitance ((9.79 / 9.34) squared), and the coupling in C1's weight grows
by less than that, from 33.70 to 36.76 fF. Weights of 1.1 : 1 : 1 : 1 would
give 9.76 % (``tests/test_delta_check.py``).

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
(2 / pi) atan(d / 0.39 um) = 0.531 of the table's edge value: 1.404 fF. Four
sub-units give 34.15 fF against 33.70 fF extracted, 1.3 % apart; without any
fringe the hand figure would be 28.53 fF, and with the whole edge value
39.10 fF.

The first term is an artefact of the extraction, not a coupling: where the capm
lies between them, met4 and met3 are the MIM's own plates, and the model
already holds that capacitance. Magic adds 84 aF/um2 there, 7.1 fF or 4.1 % on
each sub-unit. It is the same on every unit, so it moves no Delta and no gain
ratio, but the extracted weights, and the summing node's load in any bench on
the extracted array, are about 4 % high. We keep the reader's weight as MIM
plus extracted coupling, as the plan defines it, and name the artefact here.

What is not covered
-------------------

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
