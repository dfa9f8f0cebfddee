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
  ratios are exact finger counts. The cascode gates come from one diode each,
  whose size the study picks. pfet_01v8_lvt mirrors are 0.5 um long or more.
- VCMI. A replica of one half at IBIAS / 2: a copy of the pair's drain node
  (the fold node, or the second stage's gate), a resistor rm above it that
  carries IBIAS / 2, and a diode at the pair's density whose gate is VCMI. The
  pair's source-drain voltage is then IBIAS rm / 2 whatever the corner (R1,
  R15). When that would take VCMI below ground, the replica's sink leaves
  saturation and VCMI stays near 0 V, which is the cold clamp. VCMI is an
  output of the op-amp, for the top-plate reset, not an input.
- Common-mode feedback. The outputs are divided by 1 + nra / 2 in poly
  resistors, bypassed by MIM capacitors in the same ratio, and VCM by the same
  ratio, into a PMOS error amplifier (plan, rule 4). Its diode drives the
  folding sinks (``fc``, ``cl``), or through a mirror the second stage's load
  (``xc``) or the first stage's PMOS load (``nf``); its diode is cascoded where
  the device it drives is.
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

Two changes came from our own runs before the study. The first replica put
the pair's source two diode drops below a node of its own, which at 1.1 V left
that node's current source in triode. And the 2 kohm/sq poly's voltage
coefficient model let DC sweeps settle on solutions with nodes at hundreds of
volts, so the divider is the linear 300 ohm/sq poly.

Benches
-------

Both benches put the op-amp in the stage's hold phase: Cf = 350 fF from each
output to its summing node, three 350 fF capacitors from the summing node to
the DAC levels, 190 fF of summing-node parasitic, 0.5 pF of next-stage load and
0.12 pF of slice parasitic on each output, and 340 ohm (``bootstrap``'s
on-resistance at the slow corner) in every switch path (R18). The capacitors,
resistors and switches are ideal in the benches only.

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
levels arrive 3 ns later. The outputs are shorted in phi1, and the 0.5 pF load
keeps its charge between its phi2 windows. ``settle_ns`` is the last time the
residue on the load leaves a band of 0.1 % of its step from the previous
residue, counted from phi2's rise.

The study adds the operating-point figures to the first bench: the input pair's
and the tail's source-drain voltage less Vdsat, and the pair's inversion
coefficient from gm / Id with n = 1 + gmbs / gm (EKV).
