Stage budget: 700 fF units, DAC levels at phi2's rise, the op-amp's noise and headroom
=====================================================================================

Design
------

The op-amp study found no sizing that holds the noise sum, the 80 MHz
crossover and the 1.0 mA share together with 350 fF units (design review,
R19). The plan therefore moves the stage and keeps every limit (architecture
plan, "Operating point" and "Budgets"):

- the unit capacitor is 700 fF, four 175 fF sub-units of cap_mim_m3_1 in
  ``capdac`` (``doc/capdac.rst``);
- the flash decides in a 3.8 ns gap between phi1's fall and phi2's rise, so
  the DAC levels reach the bottom plates 0.5 ns after phi2 rises, the
  switches' turn-on, where they came 3 ns after it before;
- the op-amp is held on the schematic to four more rows, its noise sum, the
  input pair's and the tail's margins and its output common mode.

This page gives the benches as they now stand, the noise budget as product
code, its table by unit size, the first study's sizing measured on the new
benches, and the rows. The op-amp's redesign on this budget is the next build
step.

The benches
-----------

Both op-amp benches (``benches/opamp.sp``, ``benches/opsettle.sp``) draw each
unit as ``nsub`` = 4 cap_mim_m3_1 sub-units of 9.19 um, as ``capdac`` draws
them, so that the units follow the capacitor corner: 697.9 fF at typical,
794.1 fF with high capacitors and 608.5 fF with low ones, as the hold bench
prints them (``cu_ff``, in the CI run of commit 52fb731). The rest of the hold-phase network is as before (the
op-amp study's notes, "Benches"), with these values:

.. list-table::
   :header-rows: 1
   :widths: 16 14 70

   * - parameter
     - value
     - where it comes from
   * - ``cu``
     - 4 x 9.19 um
     - the kit's MIM model at the corner; the extracted coupling of each
       unit's bottom-plate net to the summing node (33.7 fF, of which Magic's
       double count of metal 4 over the top plate is about 28 fF, see
       ``doc/capdac.rst``) is left out, which moves beta by less than 0.5 %
   * - ``cpar``
     - 75 fF
     - 45.4 fF from the extracted ``capdac`` (the summing node to the dummies'
       net and the substrate), and 30 fF that we estimate for the top-plate
       switch and the wiring to the op-amp, which are not drawn yet
   * - ``cslice``
     - 0.21 pF
     - 137 fF from the extracted ``capdac`` (a unit's bottom-plate net to the
       dummies, the substrate and the other units), and 73 fF that we
       estimate for the five switches on the plate, the output side of the
       other three feedback switches and the wiring, until the slice is
       extracted; put on the output, not behind the switch
   * - ``ron``
     - 340 ohm
     - ``bootstrap``'s on-resistance at the slow corner, still the switch
       sized for 350 fF units; the slice will size its own

Both figures from extraction come from our extraction of the 700 fF
``capdac`` before commit 52fb731, whose CI run extracted the same array.

The settling bench follows the plan's clock: phi1 falls at 20.5 ns with phi1e
0.5 ns before it, phi2 rises at 24.3 ns after the 3.8 ns gap and falls at
48.8 ns, 1.2 ns before the next phi1, and the three DAC plates float until
their levels arrive at 24.8 ns. The final residue is read 0.1 ns before phi2
falls, and a residue still moving by more than its band in the last
nanosecond is printed as the whole phase, 24.5 ns. The settling row stays at
18.5 ns from phi2's rise.

The hold bench prints these figures more:

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - figure
     - how
   * - ``cu_ff``
     - the feedback unit's capacitance at the operating point
   * - ``pair_margin_v``, ``tail_margin_v``
     - the input pair's (X1A) and the tail's (XT) source-drain voltage less
       Vdsat at zero output, from the operating point
   * - ``vocm_error_mv``
     - the output common mode's distance from VCM at each of the nine levels
       of the DC sweep
   * - ``opamp_noise_uvrms``, ``switch_noise_uvrms``
     - a second noise run with the switches' resistors noiseless gives the
       op-amp's own hold-phase noise; the switches' part is the rest
   * - ``gm1_ms``, ``cc_ff``
     - the input pair's gm and the compensation capacitor at the corner
   * - ``alpha``, ``delta``
     - the op-amp's hold noise over 2kT / (16 beta Cc), and its crossover
       over beta gm1 / (2 pi Cc)

The device figures name the pair, tail and Cc of the committed candidate
(X1A, XT and XCCA inside the opamp cell), which signoff can reach only on the
schematic. When the op-amp's layout exists they will need the bench run with
``--schematic`` or a figure from labelled nets.

The noise budget
----------------

``north_shuffle/model/budget.py`` works the plan's relation at the corners
where its lines are judged: the noise at ff_hot_high (low capacitors, 125 C)
and the crossover at ss_hot_low (high capacitors, 125 C, 8 uA). A unit drawn
as ``capdac`` draws it moves with the kit's MIM density and edge bias, 0.872
and 1.138 times its nominal value there (1.78 and 2.23 fF/um2 against 2.00,
edge bias 0.055 and 0.245 um against 0.15 um). Cpar and Cin stay put. With
vhold the hold-phase noise that the total of 142 uVrms leaves after the
sampled part and 19 uVrms of switches,

   gm1 >= (alpha / delta) 2kT 2 pi fc (Cc_ss / Cc_ff) / (16 beta_ff beta_ss vhold^2),

where Cc_ss / Cc_ff is 1.253 for a MIM Cc and 1 for a MOS Cc kept in
inversion. ``self_consistent`` solves it with Cin = gm1 / (2 pi fT) from
Cin = 0 upwards, a fixed number of iterations, and returns the least fixed
point or says that there is none. ``tests/test_budget.py`` checks one point at
700 fF against a hand calculation written in the test, the total and the gm1
floor just past their lines, the MIM ratio, the solver against a hand
iteration, a case with no point, and missing and garbled inputs.

The table gives the sampled noise at each corner from the hold bench with the
first study's sizing at 12 uA (``python -m north_shuffle.sizing.chosen
--units 2 3 4 6``, ``doc/opamp/unit_noise.txt``), and the gm1 floor per unit
of alpha / delta from the module at Cpar 75 fF and the same sizing's Cin at
ff_hot_high, 192 fF (``doc/opamp/budget_table.txt``).

.. list-table:: Sampled noise (uVrms) by unit size, and the gm1 floor at 80 MHz
   :header-rows: 1

   * - unit
     - tt
     - ss_cold_low
     - ss_hot_low
     - ff_hot_high
     - ff_cold_high
     - vhold at ff_hot_high
     - floor, MOS Cc
     - floor, MIM Cc
   * - 350 fF (2 sub-units)
     - 83.6
     - 67.9
     - 89.8
     - 104.9
     - 79.3
     - 94.0 uVrms
     - 0.891 mS
     - 1.116 mS
   * - 525 fF (3)
     - 66.5
     - 54.3
     - 71.5
     - 83.1
     - 63.0
     - 113.7 uVrms
     - 0.545 mS
     - 0.682 mS
   * - 700 fF (4)
     - 56.8
     - 46.6
     - 61.2
     - 70.8
     - 53.8
     - 121.7 uVrms
     - 0.449 mS
     - 0.562 mS
   * - 1050 fF (6)
     - 45.8
     - 37.6
     - 49.3
     - 56.8
     - 43.3
     - 128.8 uVrms
     - 0.378 mS
     - 0.473 mS

The module's sampled noise at 700 fF and ff_hot_high, 70.7 uVrms, agrees with
the bench's 70.8 uVrms (the bench's unit is 697.9 fF nominal). The plan's own
table at nominal capacitance, Cpar 190 fF and Cin 0.34 pF gives 0.54 mS for
700 fF. The module gives 0.516 mS on the plan's terms, and at the judging
corners 0.548 mS (MOS Cc) and 0.686 mS (MIM Cc) with those values, against
the plan's 0.57 and 0.71 mS, which come out exactly if beta at ff_hot_high
stands in for beta at ss_hot_low. Our smaller Cpar and Cin make the floor
above 0.449 and 0.562 mS. 700 fF stays the knee: 1050 fF would lower the floor
by 16 % and add half again to the load that the second stage drives, where
700 fF took 50 % off the floor of 350 fF.

Cin follows gm1. In a scratch run of one pfet_01v8_lvt (W 5 um, |Vds| 0.3 V,
Cgg from the gate current at 1 MHz, not kept) at ss_hot_low and an inversion
coefficient of 3 by the study's EKV figure, fT is 1.19 GHz at L = 0.35 um and
0.64 GHz at 0.5 um. With Cpar 75 fF the self-consistent points at 700 fF are:

.. list-table:: Self-consistent points at 700 fF (``doc/opamp/budget_table.txt``)
   :header-rows: 1

   * - L
     - alpha / delta
     - MOS Cc
     - MIM Cc
   * - 0.35 um
     - 4
     - Cin 0.251 pF, gm1 1.88 mS
     - Cin 0.336 pF, gm1 2.51 mS
   * - 0.35 um
     - 5.45
     - 0.377 pF, 2.82 mS
     - 0.527 pF, 3.94 mS
   * - 0.5 um
     - 4
     - 0.609 pF, 2.45 mS
     - 0.989 pF, 3.98 mS
   * - 0.5 um
     - 5.45
     - 1.381 pF, 5.55 mS
     - none

At the gm/Id of 14.5 /V that we first asked of the scratch run (an inversion
coefficient of about 1 at 125 C, not 3), fT is 0.37 GHz at 0.35 um and
0.21 GHz at 0.5 um, and the module finds no point at either length for
alpha / delta of 4 or 5 with either Cc (a run of the command above with those
fT, not kept). The pair must run near an inversion coefficient of 3 and at
its shortest length, as the plan says (R20).

The first study's sizing on the new benches
-------------------------------------------

``python -m north_shuffle.sizing.chosen`` runs the committed sizing (the first
study's attempt 3, trial 140) on both benches at the six study corners
(``doc/opamp/chosen_corners.txt``, run on the benches of commit 52fb731). Its
alpha and delta:

.. list-table::
   :header-rows: 1

   * - corner
     - alpha 8 uA
     - alpha 12 uA
     - delta 8 uA
     - delta 12 uA
     - gm1 8 uA
     - Cc
   * - tt
     - 3.02
     - 3.34
     - 0.627
     - 0.676
     - 1.083 mS
     - 478 fF
   * - ss_cold_low
     - 3.01
     - 3.48
     - 0.671
     - 0.741
     - 1.135 mS
     - 540 fF
   * - ss_hot_low
     - 3.11
     - 3.35
     - 0.605
     - 0.639
     - 0.907 mS
     - 540 fF
   * - ff_hot_high
     - 3.04
     - 3.30
     - 0.566
     - 0.609
     - 1.017 mS
     - 420 fF
   * - ff_cold_high
     - 2.93
     - 3.28
     - 0.624
     - 0.677
     - 1.415 mS
     - 420 fF
   * - ff_hot_low
     - 2.90
     - 3.07
     - 0.533
     - 0.561
     - 0.912 mS
     - 420 fF

The ratio that sets the design, alpha at ff_hot_high and 12 uA over delta at
ss_hot_low and 8 uA, is 3.30 / 0.605 = 5.45. Its alpha sits below the 3.6 to
5.1 that the probes of R19 measured on folded-cascode sizings with 350 fF
units, and its delta inside their 0.60 to 0.73. With a MIM Cc this ratio puts
the floor at 3.06 mS at Cin 0.192 pF, where the sizing has 0.907 mS at
ss_hot_low, which is why it reaches 37.6 MHz and a noise sum of 172.5 uVrms.

The rows of the sizing on the new benches at the five locked corners, from
the clean-clone CI run of commit 52fb731 (the same figures as our ``signoff
sim signoff/mdac.toml opamp`` and ``opsettle`` runs before it):

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - worst figure
     - where
   * - opamp_noise
     - at most 142 uVrms
     - 172.5 uVrms, missed (over also at ss_hot_low)
     - ff_hot_high, 12 uA
   * - opamp_pair_margin
     - at least 0.1 V
     - 0.169 V, met
     - ff_hot_high, 8 uA
   * - opamp_tail_margin
     - at least 0.1 V
     - 0.103 V, met
     - ss_cold_low, 12 uA
   * - opamp_vocm
     - at most 30 mV
     - 19.0 mV, met
     - ff_hot_high, 12 uA
   * - opamp_gain
     - at least 73 dB
     - 56.9 dB, missed
     - ss_hot_low, 12 uA
   * - opamp_crossover
     - at least 80 MHz
     - 37.6 MHz, missed
     - ss_hot_low, 8 uA
   * - opamp_phase_margin
     - at least 65 degrees
     - 61.9 degrees, missed (met with 350 fF units)
     - ff_cold_high, 8 uA
   * - opamp_settling
     - at most 18.5 ns
     - 24.5 ns printed, missed
     - every corner, second sequence
   * - opamp_current
     - at most 1.0 mA
     - 0.905 mA, met
     - ff_hot_high, 12 uA

With the DAC levels at 0.5 ns (our ``signoff sim signoff/mdac.toml opsettle``
on the benches of commit 52fb731, whose CI run printed the same 13.6 to
24.5 ns) the first sequence (-0.38 then +0.38 V) settles
in 14.3 ns at tt, 15.1 ns at ss_cold_low, 21.4 ns at ss_hot_low, 16.6 ns at
ff_hot_high and 13.6 ns at ff_cold_high. On the study's benches (350 fF units,
the levels at 3 ns) it settled within phi2 at no corner (CI run of commit
552879b); we did not run the 700 fF benches with the levels at 3 ns. The second (+0.60 then -0.60 V) settles at no
corner: its residues end at -0.026 and -0.268 V at tt for 0.600 and -0.600 V,
since the first stage slews its output at its load current into Cc. The phase
margin, met on 350 fF units, is now missed at ff_cold_high and 8 uA, where the
heavier output (0.21 pF against 0.12 pF of slice parasitic) pulls the second
pole in; it is a listed miss of the first study's sizing, which stays
committed until the redesign.

Checks of the new figures
-------------------------

``tests/test_opamp_hand.py`` runs the hold bench at tt and 8 uA with the
committed sizing and compares: the pair's and the tail's Vsd with the node
voltages (within 2 mV, the model's series resistances), and their Vdsat (Vsd
less the printed margin) with 2 Id / gm from the operating point within 35 %;
the output common mode error at zero output with the operating point's; alpha
and delta with the plan's definitions worked from the printed noise, beta, Cc,
gm1 and crossover. ``tests/test_opamp_bench.py`` checks on the single-pole
stand-in that the unit reads the kit's MIM model at tt and at low
capacitors, that the common-mode error is zero at all nine levels, that the
op-amp's and the switches' noise add to the hold noise, and the settling
with 0.5 ns DAC levels against ln(step / band) time constants, with the
switches at 1 ohm so that the stand-in's pole alone sets them.

CI time
-------

The clean-clone run of commit 52fb731 (``taskset -c 0,1 bash .ci/run``, empty
HOME, two cores) took 20 min 51 s. Its pytest run took 70 s, and signoff
reported 10 s for DRC, 19 s for LVS, 19 s for extraction, 1,135 s for the spec
rows and 11 s for the faults. ``signoff sim signoff/mdac.toml opamp --corner
tt`` (both biases) took 5.9 s on one core here, against 4.3 s before this
issue's second noise run and new figures.
