Op-amp candidates and their sizing study
========================================

Design
------

The stage needs a two-stage op-amp with a PMOS input pair, an input common mode
that it makes itself, a common-mode feedback that works at 1.1 V and -40 C,
Miller compensation and its bias from IBIAS (architecture plan, "Op-amp
sizing"; design review, R1, R14 to R18). ``netlist/opamp.spice`` holds four
candidates with the same ports, each sized by subcircuit parameters, so that the
study and the committed sizing drive one schematic:

``opamp_fc``
   Folded cascode: a PMOS pair into NMOS folding sinks with NMOS cascodes and a
   cascoded PMOS load, then an NMOS common-source second stage with a PMOS
   current-source load (R16's leading candidate).
``opamp_cl``
   Cascoded load: the PMOS pair's drains are the first stage's outputs, loaded
   by NMOS cascodes over NMOS sinks (R14).
``opamp_xc``
   Cross-coupled load: the PMOS pair into NMOS diodes with cross-coupled devices
   beside them, m3x / m3d of at most 0.7 (R14). The second stage mirrors the
   load, so its length is the load's.
``opamp_nf``
   NMOS first stage: an NMOS pair into a cascoded PMOS load, a PMOS
   common-source second stage and an NMOS current-source load (R14). Its input
   common mode is high, so the stage's top-plate switches would be bootstrapped.

The parts they share:

- Bias. IBIAS flows into an NMOS diode of two fingers; every current source is
  a number of fingers of IBIAS / 2 at one NMOS and one PMOS finger size, so the
  ratios are exact finger counts. Each cascode gate comes from a copy of the
  current source under it at 1 / ks of its width, below a diode at the
  cascode's density, so that the source keeps about the copy's drain voltage
  at every corner; the study picks ks. pfet_01v8_lvt mirrors are 0.5 um long
  or more.
- VCMI. A replica of one half at IBIAS / 2: a copy of the pair's drain node
  (the fold node, or the second stage's gate), a resistor rm above it that
  carries IBIAS / 2, and a diode at the pair's density whose gate is VCMI. The
  pair's source-drain voltage is then IBIAS rm / 2 whatever the corner (R1,
  R15). When that would take VCMI below ground, the replica's sink leaves
  saturation and VCMI stays near 0 V, which is the cold clamp. VCMI is an
  output of the op-amp, for the top-plate reset, not an input.
- Common-mode feedback. The outputs are divided by 1 + nra / 2 in poly
  resistors, bypassed by MIM capacitors in the same ratio, and VCM by the same
  ratio, into a PMOS error amplifier (plan, rule 4). Its diode drives mcf
  fingers of each folding sink in ``fc`` (the rest are mirrored, which keeps
  the loop's gain and the capacitance on its gate line down) and the sinks in
  ``cl``, or through a mirror the second stage's load (``xc``) or the first
  stage's PMOS load (``nf``); its diode is cascoded where the device it
  drives is.
- Miller compensation. A MIM capacitor cc in series with a poly resistor rz
  from each output to its first-stage output.

.. list-table:: Ports of every candidate and of ``opamp``
   :header-rows: 1

   * - port
     - direction
     - meaning
   * - INP, INN
     - input
     - differential input; OUTP - OUTN = A (INP - INN)
   * - OUTP, OUTN
     - output
     - differential output, common mode set to VCM
   * - VCMI
     - output
     - input common mode from the replica, for the top-plate reset
   * - VCM
     - input
     - 0.55 V, the output common mode
   * - IBIAS
     - input
     - bias current into the cell, 8 to 12 uA
   * - VDD, VSS
     - supply
     - 1.1 to 1.5 V and ground

Several parts came from our own runs. Before the study, the 2 kohm/sq poly's
voltage coefficient model let DC sweeps settle on solutions with nodes at
hundreds of volts, so the divider is the linear 300 ohm/sq poly. After the
first attempt, the replica lost its two diode drops, which at 1.1 V had left
its own current source in triode. After the second, the cascode gates got
their stacked copies and the folding sinks their split (below, "Three
attempts").

Benches
-------

Both benches put the op-amp in the stage's hold phase. The study's three
attempts ran them as they stood then: Cf = 350 fF from each output to its
summing node, three 350 fF capacitors from the summing node to the DAC levels,
190 fF of summing-node parasitic, 0.5 pF of next-stage load and 0.12 pF of
slice parasitic on each output, and 340 ohm (``bootstrap``'s on-resistance at
the slow corner) in every switch path (R18). Since the stage budget of issue 14
the units are four cap_mim_m3_1 sub-units of 9.19 um (700 fF), the parasitics
follow the extracted ``capdac`` (75 fF and 0.21 pF), the DAC levels arrive
0.5 ns after phi2's rise on the plan's new phases, and the hold bench prints
the margins, the common-mode error at each level, alpha and delta as well
(``doc/stage_budget.rst``). Resistors and switches are ideal in the benches
only.

``benches/opamp.sp`` holds each summing node at DC through 1 Gohm from a servo
that sets the differential output, and measures:

.. list-table::
   :header-rows: 1

   * - figure
     - how
   * - ``idd_ma``
     - current of the op-amp's VDD at zero output
   * - ``gain_db``
     - a DC sweep of the output from -0.65 to +0.65 V at reltol 1e-6; the
       slope of the output against the op-amp's input difference at nine
       levels from -0.6 to +0.6 V, all printed, the lowest judged
   * - ``gain_error_pct``
     - 1 / (A beta) at the same nine levels
   * - ``cin_ff``, ``beta``
     - the op-amp's input capacitance at 1 MHz from its input current, and
       beta = Cf / (4 Cf + Cpar + Cin)
   * - ``crossover_mhz``, ``pm_deg``
     - the loop broken at each output, a voltage and a current injection
       (Middlebrook's double injection), antisymmetric on the two sides
   * - ``noise_uvrms``
     - the hold phase's output noise (op-amp and switches, 10 kHz to 10 GHz)
       over the stage gain of 4, with the sampled 2 kT (4 Cf + Cpar + Cin) /
       (4 Cf)^2
   * - ``vocm_v``, ``vcmi_v``
     - the output common mode and VCMI at zero output

``benches/opsettle.sp`` runs the stage's two sequences, -0.38 V then +0.38 V
and +0.60 V then -0.60 V, with ideal switches: the bottom plates sample the
input in phi1 while the top plates sit at VCMI, phi1e opens first, the
feedback capacitor closes in phi2 and the three DAC plates float until their
levels arrive, 3 ns later in the study's attempts and 0.5 ns later since
issue 14. The outputs are shorted in phi1, and the 0.5 pF load
keeps its charge between its phi2 windows. ``settle_ns`` is the last time the
residue on the load leaves a band of 0.1 % of its step from the previous
residue, counted from phi2's rise.

The study adds the pair's inversion coefficient from gm / Id with
n = 1 + gmbs / gm (EKV) to the first bench; the input pair's and the tail's
source-drain voltage less Vdsat were the study's own figures too, and are the
bench's since issue 14.

The study
---------

``python -m north_shuffle.sizing.study`` (``north_shuffle/sizing/``) runs
Optuna's TPE sampler with a fixed seed and a fixed trial count. The candidate
is a categorical parameter; each candidate's sizes are parameters of their own
(``space.py``). A trial writes one folder per corner, and each corner's worker
thread runs one single-threaded batch ngspice at a time: the hold bench at 8
and 12 uA and the settling bench at 8 uA. The decks include the kit's
continuous model files directly, as signoff's decks do. The corners are the
five locked ones and ff at 1.1 V and 125 C (``ff_hot_low``).

The objective is the op-amp's current at 12 uA at the 1.5 V corners. Every
other line is a constraint, judged at its hardest corner and bias; a constraint
value is the miss in the figure's own unit over its limit, so the entries are
comparable:

.. list-table::
   :header-rows: 1

   * - constraint
     - limit
     - judged at
   * - DC gain, lowest of the nine levels
     - at least max(73 dB, 1 / (0.1 % x beta)) with the same run's beta
     - all six corners, 8 and 12 uA
   * - crossover
     - at least 80 MHz
     - all six, 8 uA
   * - phase margin
     - at least 65 degrees
     - all six, 8 and 12 uA
   * - settling, the slower sequence
     - at most 18.5 ns
     - all six, 8 uA
   * - current
     - at most 1.0 mA
     - ff_hot_high and ff_cold_high, 12 uA
   * - noise sum
     - at most 142 uVrms
     - ff_hot_high, 8 and 12 uA (all six since issue 14)
   * - input pair Vsd - Vdsat
     - at least 0.1 V
     - ss_hot_low, ff_hot_high, ff_hot_low, 8 and 12 uA (all six since
       issue 14)
   * - tail Vsd - Vdsat
     - at least 0.1 V
     - ss_cold_low, 8 and 12 uA (all six since issue 14)
   * - input pair inversion coefficient
     - at least 3
     - ss_hot_low, 8 uA
   * - output common mode
     - within 30 mV of 0.55 V (our own line), at zero output in the study's
       attempts and at each of the nine levels since issue 14
     - all six, 8 and 12 uA

A run whose ngspice crashes, whose output lacks a figure or has one that is not
a finite number, or whose transient passes 200,000 points, makes every
constraint it feeds violated by 1000, and the objective the worst seen plus
1000. The settling bench prints a residue that is still outside its band at the
end of phi2 as the whole phase, 23.9 ns in the study's attempts and 24.5 ns on
the phases of issue 14, which fails the line. ``--storage``
takes any Optuna storage, so several workers can share one study; a test runs
two worker processes on one SQLite file and checks that the 12 trials are each
run once.

Speed
-----

Ten trials from seed 1, timed under ``taskset -c 0,1`` while the second
attempt ran on the other six cores (``doc/opamp/timing.txt``, written by
``--timing 10``): 279.9 s with the six corners in parallel, 28.0 s a trial,
and 419.1 s with the corners one after another, 1.50 times as long. The two
cores bound the parallel run. A study of 190 trials therefore fits 90 minutes
on two cores, and 190 is the study's trial count. The same ten trials on the
first attempt's candidates took 181.4 s and 349.6 s (ratio 1.93); those
candidates failed faster.

Three attempts
--------------

No trial of any attempt met every line, so the DC gain row stays unmet with its
best figure (``out_of_reach`` in ``signoff/mdac.toml``). Each attempt ran the
study as above; the gain figure is the lowest of the nine levels at the worst
corner and bias, and its limit there is max(73 dB, 1 / (0.1 % x beta)), 74.3 dB
for the best trial.

.. list-table::
   :header-rows: 1
   :widths: 8 46 46

   * - attempt
     - what changed
     - what it reached
   * - 1
     - Four candidates, TPE seed 1, a hand sizing of each as the first trials.
       The replica put the pair's source two diode drops below a node of its
       own. Run on a netlist we did not keep.
     - Stopped after 113 trials of a planned 400, once the replica was found
       to leave its own current source in triode at 1.1 V. The sampler had
       put 99 of them on ``xc``. Best gain 35.3 dB (``fc``, the hand sizing,
       at ss_hot_low and 12 uA); no trial feasible.
   * - 2
     - The replica as a resistor drop (pair Vsd = IBIAS rm / 2), the divider
       in linear poly, the DC servo through a resistor, wider cascode-bias
       ranges; four candidates, seed 1, 190 trials (commit a9ab2af).
     - 178 of the 190 trials went to ``fc``. Best gain 65.1 dB (trial 180,
       ff_hot_low, 12 uA); no trial feasible. In its trial 34 the PMOS
       cascode's gate sat at 0.05 V at ff_hot_low and the cascode in triode.
   * - 3
     - Each cascode gate from a copy of its current source at 1 / ks of the
       width under a diode at the cascode's density; the folding sinks split
       so that mcf fingers carry the common-mode loop and the rest are
       mirrored. ``fc`` only, 190 trials on two workers sharing one SQLite
       storage (seeds 1 and 2), from attempt 2's trial 34 as the first.
     - Best gain 73.2 dB (trial 76, ff_hot_low, 12 uA) against 74.3 dB there;
       the same trial misses crossover (22.7 MHz), phase margin (55.4
       degrees), settling, noise and inversion. No trial feasible.

The first eleven trials of attempt 3 and the first trial of each candidate run
below read the settling as the last crossing only. From then on the bench
printed 23.9 ns for a residue still moving by more than its band in the last
nanosecond of phi2.

Each candidate's best
---------------------

The gain ceiling of each candidate, from its trial nearest the gain line. For
``fc`` that is attempt 3's trial 76. For the other three, attempt 2 gave each
only its four first trials, so each had a focused study of its own on the
final netlist, seed 1, with its hand sizing first: ``cl`` 58 and ``xc`` 60
trials complete of 60, ``nf`` 45, stopped for time. Their bests are 41.8 dB
(``cl``), 28.2 dB (``xc``) and 36.1 dB (``nf``), well under the 68 to 70 dB
ceilings that R16 gives them with ideal loads, so these short studies do not
bound those candidates. The folded cascode leads, as R16 expected.

.. include:: opamp/attempt3_trials.rst

.. include:: opamp/attempt2_best.rst

.. include:: opamp/candidate_cl.rst

.. include:: opamp/candidate_xc.rst

.. include:: opamp/candidate_nf.rst

The chosen sizing
-----------------

The study's own report of attempt 3 is ``doc/opamp/study_report.txt``.
``python -m north_shuffle.sizing.choose --best`` took attempt 3's trial 140,
the trial of least summed violation (no trial is feasible), into
``netlist/opamp_sizing.spice``, a generated file that the schematic includes
and that the layout generator will read (``choose.read_sizing``). Its figures
are those attempt 3 stored for the trial, the first table above, except where
a line names the CI run, all on the benches of 350 fF units with the DAC levels
at 3 ns; its figures on the benches of issue 14 are in ``doc/stage_budget.rst``. It meets the phase margin (69.1 degrees at the
least), the current (0.905 mA at ff_hot_high, 12 uA), the output common mode,
the margins of R1 and R15 (pair Vsd - Vdsat at least 0.117 V at the hot
corners, tail 0.103 V at ss_cold_low) and the inversion coefficient (3.5 at
ss_hot_low). It misses:

- DC gain: 55.4 dB at ff_hot_low and 12 uA, 56.9 dB at ss_hot_low, 73.5 dB and
  more at the cold and typical corners.
- Crossover: 33.3 to 71.1 MHz against 80 MHz.
- Settling: the first sequence settles to 0.1 % within phi2 at no corner,
  the second at ss_cold_low only (21.8 ns). The folded cascode slews
  its first-stage output at the PMOS load's current over Cc, 12 uA into
  469 fF, about 26 V/us, and the residues on the load end at 0.231, -0.219,
  0.243 and 0.023 V at tt instead of 0.28, -0.28, 0.60 and -0.60 V (CI run
  of commit 552879b; ``doc/opamp/step.png``).
- Noise: 190 and 199 uVrms at ff_hot_high (8 and 12 uA) against 142 uVrms,
  and 135 to 199 uVrms over the six corners; at ff_hot_high and 12 uA the
  sampled part is 100 uVrms (Cin 192 fF) and the hold phase 172 uVrms (CI
  run of commit 552879b).

beta is 0.196 to 0.204 with the op-amp's input capacitance of 129 to 192 fF
(CI run of commit 552879b). That run's signoff, with the opamp rows on the
schematic, reads the same as the study: 56.9 dB at ss_hot_low and 12 uA, 33.3 MHz at
ss_hot_low and 8 uA, 23.9 ns at tt.

Alpha and delta
---------------

``python -m north_shuffle.sizing.chosen`` runs the chosen sizing on both
benches at the six study corners and both biases, one line a corner and bias
with the figures of its rows, alpha and delta, gm1 and Cc
(``doc/opamp/chosen_corners.txt``, on the benches of issue 14). The study's
figures (``figures.py``) and its tables carry alpha and delta too, so that the
redesign's trials are judged by them. ``doc/stage_budget.rst`` gives them in a
table: alpha 2.90 to 3.48, delta 0.533 to 0.741, and 3.30 / 0.605 = 5.45 for
alpha at ff_hot_high and 12 uA over delta at ss_hot_low and 8 uA.

.. literalinclude:: opamp/chosen_corners.txt

The W/2 variant
---------------

``python -m north_shuffle.sizing.crossings --half-width`` runs the chosen
sizing with the input pair's width halved (``kw1 = 0.5``, the pair alone) at
ss_hot_low (``doc/opamp/half_width.txt``). Settling reads 23.9 ns both ways,
since neither settles within phi2, so settling cannot tell the fault here
(R9). Crossover falls from 33.3 to 27.0 MHz and the gain at 12 uA from 56.9 to
54.1 dB.

The crossings
-------------

``python -m north_shuffle.sizing.crossings`` ran attempt 3's ten trials of
least summed violation at the seven crossings (fs and sf at 1.1 V and -40 C,
fs at 1.1 V and 125 C, ss at 1.5 V and -40 C, tt at 1.1 V, ss with low
passives at 1.1 V and 125 C, ff with high passives at 1.5 V and -40 C), one
line a corner and bias (``doc/opamp/crossings.txt``). fs at 1.1 V and 125 C is
the worst of them: the chosen sizing's gain falls to 40.8 dB and its output
common mode to 0.347 V at 8 uA, and the ten trials read 39.3 dB at the least
there. At sf, -40 C and 1.1 V the chosen sizing's tail keeps 0.071 V over
Vdsat at 12 uA, under the 0.1 V line, and one of the ten trials has 59.6
degrees of phase margin with low passives at ss. These are listed misses of
the op-amp; fs at 125 C would become a locked corner if a later sizing cannot
hold it.

Plots
-----

``python -m north_shuffle.sizing.plots`` draws the chosen sizing's loop gain at
the five locked corners at 8 uA (``doc/opamp/bode.png``) and the closed-loop
steps of the settling bench at tt (``doc/opamp/step.png``).

Checks of the measurements
--------------------------

``tests/test_opamp_bench.py`` runs both benches on a single-pole stand-in
(``tests/cases/opamp_single_pole.spice``, gm = 1 mS into 10 Mohm and 0.44 pF):
the gain reads 80.0 dB at all nine levels, beta 0.2201 as Cf / (4 Cf + Cpar), the crossover
within 3 % of beta gm / (2 pi C) (79.6 MHz) and twice as low with twice the
capacitor, the sampled noise within 0.5 % of 2 kT (4 Cf + Cpar) / (4 Cf)^2,
the residues within 0.2 mV of the ideal ones less 1 / (A beta), and the
settling within 15 % of 3 ns plus ln(step / band) time constants. A stand-in
whose gm is 1e-12 S gives no crossover, which garbles the run, and a model
that does not exist fails it. In one run of the hold bench on the stand-in at
tt (commit a9ab2af, not kept) the switches alone gave 18.8 uVrms in the hold
phase, against about 19 uVrms in the plan's budget; the test holds that figure
only between zero and the sampled part.

``tests/test_opamp_hand.py`` compares the chosen sizing at tt and 8 uA with
its operating point (figures from its run on commit 5ca35b1's sizing): the DC gain at zero output, 82.8 dB, against gm1 times the
first stage's cascode output resistance times the second stage's gm over its
output conductance, 85.9 dB (a 3 dB gap we have not traced; the test allows
4 dB, under the 6 dB of a factor of 2), and the crossover, 47.2 MHz, against
beta times gm1, less the part that the fold node's conductance takes from the
cascode, over 2 pi Cc (within 30 %). In a scratch run at tt on the first hand
sizing (not kept), the DC sweep's gains agreed with two ``tf`` analyses at
each level to 0.1 dB.
