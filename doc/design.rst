Design notes
============

Bootstrapped switch (``bootstrap``)
-----------------------------------

Every switch of the stage whose terminals sit near mid-rail is an NMOS whose
gate is driven VDD above its source while it is on (the architecture plan,
"Why the low supply shapes everything", rule 1). ``bootstrap`` is that switch
with its own gate driver. It is sized for the feedback switch, 350 fF on its
far side and on for 24 ns of a 50 ns period, and the figures below are for
that use. With the flash's input switches on GATE the turn-on is slower and
fails the 0.5 ns row at ss_hot_low.

.. list-table:: Ports
   :header-rows: 1

   * - port
     - direction
     - meaning
   * - IN
     - analog
     - the side whose voltage the gate tracks
   * - OUT
     - analog
     - the other side of the switch
   * - ON
     - input
     - closes the switch while high (VDD domain)
   * - GATE
     - output
     - the switch's boosted gate, which other switches of the same input share
       (in the flash, the comparators' input switches)
   * - VDD, VSS
     - supply
     - 1.1 to 1.5 V, and ground

The schematic is ``netlist/bootstrap.spice`` and the layout generator
``cells/bootstrap.py``; ``doc/bootstrap.png`` is the built cell
(``make picture``).

Why the switch sits in an isolated p-well
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The stress row asks that no device see more than 1.8 V across any two of its
terminals, and a MOS device has four. A switch in the substrate with its gate
at 0.9 V + 1.5 V has 2.4 V from gate to body, and so does the drain of any
NMOS that pulls the gate down. We therefore put the switch and every NMOS that
touches the boosted nodes in one p-well over deep n-well, whose body is BOT,
the bottom plate of the boot capacitor. BOT sits at VSS while the switch is
off and at IN while it is on, so the body follows the source: no terminal pair
of those devices sees more than VDD, and the switch has no body effect, which
keeps its on-resistance nearly flat over the input range.

Boot capacitor
~~~~~~~~~~~~~~

The boot capacitor XCAP is an nfet_01v8_lvt in inversion (32 fingers of
4/1 um, 128 um2) in the same p-well: gate TOP, channel and body BOT. It always
has VDD across it, 1.1 V or more against a threshold near 0.5 V, so it stays
inverted and near Cox; the model's operating point gives Cgg = 0.94 pF at tt
with 1.2 V across it. A cap_mim_m3_1 of that value would cover about 470 um2,
more than the whole cell, for no gain. The small coupling capacitor XKICK is a
cap_mim_m3_1 (4 x 4 um) instead, because its plates pass through zero bias on
every edge, where a MOS capacitor drops to its depletion value.

Operation
~~~~~~~~~

While ON is low, XRESET holds BOT at VSS, XCHG charges TOP to VDD, the
cascode XCASC with XOFF holds GATE at VSS, and XKEEP holds XG, the gate of the
pass device XPASS, at TOP. XPARK is off and XPRE, XLIFT and XSENSE are off.

When ON rises, ONB falls. XRESET lets BOT go, XOFF lets GATE go and XPARK
parks CASC at VDD. XKICK pulls XG down with ONB and XRC with XREL pull it to
BOT, so XPASS connects TOP to GATE. XPRE, whose gate is CASC, lifts GATE from
VDD towards a threshold below it at once, so that the boot capacitor supplies
less of GATE's charge. One stage later OND lifts BOT through XLIFT, and XSENSE,
whose gate is GATE, carries BOT the rest of the way to IN. GATE then sits a
boot voltage above IN, less the charge it shares with its own load.

When ON falls, XREL lets XG go and ONB rises: XKICK lifts XG so that XPASS
lets go of GATE, and XOFF pulls CASC and, through the cascode, GATE down. Once
GATE is low, XKEEP takes XG back to TOP, XSENSE lets BOT go and XRESET takes it
to VSS.

XCHG is a regular-threshold pfet_01v8. An LVT device there (a threshold of about -0.1 V
at ff and 125 C) leaked 0.8 uA from TOP to VDD while on, which took 6 % off
the gate drive over 24 ns.

Bench
~~~~~

``benches/boot.sp`` runs two copies of the cell from one input and one
control, ten periods of 26 ns off and 24 ns on. The input steps from 0.2 to
0.9 V in 0.1 V steps, then jumps to 0.2 V and back to 0.9 V, so that the last
turn-on starts with the 350 fF load 0.7 V below the input. One copy drives the
load. The other has its far side held 10 mV below the input, and its current
gives the on-resistance.

.. list-table:: Figures of ``benches/boot.sp``
   :header-rows: 1

   * - figure
     - what it is
     - limit
   * - ``boot.ron_ohm``
     - 10 mV over the current at the end of each on phase, worst of the ten
       periods
     - at most 500 ohm
   * - ``boot.vgs_ratio``
     - lowest GATE - IN from 1 ns after each turn-on to its end, over VDD
     - at least 0.85
   * - ``boot.stress_v``
     - largest voltage between any two terminals of any device of the loaded
       copy, over the whole transient (every pair of nets on one device,
       listed from the schematic; a test keeps the list equal to it)
     - at most 1.8 V
   * - ``boot.ton_ns``
     - from ON's 50 % point to GATE - IN reaching 90 % of its value at the end
       of that on phase, worst period
     - at most 0.5 ns
   * - ``boot.off_margin_v``
     - lowest of min(IN, OUT) - GATE 1 ns before each turn-on: the switch has
       opened (our own row)
     - at least 0.1 V

A measure that finds nothing, or a net that is missing, leaves its figure at a
failing value (``tests/test_boot_bench.py`` shows both), and signoff voids a
run with an ngspice error as well.

The bench drives IN from an ideal source and ON with 0.1 ns edges. In the
stage IN is a driven node too (the op-amp's output or the input), and it
supplies the charge that lifts BOT and the capacitance on it at every
turn-on.

Results
~~~~~~~

The figures below are on the extracted netlist, from the sign-off of the
clean-clone CI run of commit 4bdfb4e (``build/signoff/mdac/spec/values.csv``).
The cell is 25.7 x 28.8 um (739 um2).

.. list-table:: ``bootstrap`` after extraction
   :header-rows: 1

   * - corner
     - ron (ohm)
     - vgs_ratio
     - stress (V)
     - ton (ns)
     - off margin (V)
   * - tt, 1.2 V, 27 C
     - 179.8
     - 0.904
     - 1.520
     - 0.300
     - 0.184
   * - ss_cold_low, 1.1 V, -40 C
     - 216.9
     - 0.908
     - 1.541
     - 0.462
     - 0.186
   * - ss_hot_low, 1.1 V, 125 C
     - 338.5
     - 0.894
     - 1.503
     - 0.483
     - 0.184
   * - ff_hot_high, 1.5 V, 125 C
     - 145.1
     - 0.893
     - 1.676
     - 0.191
     - 0.177
   * - ff_cold_high, 1.5 V, -40 C
     - 87.5
     - 0.909
     - 1.655
     - 0.151
     - 0.182
   * - limit
     - at most 500
     - at least 0.85
     - at most 1.8
     - at most 0.5
     - at least 0.1

Every row is met at every locked corner. The turn-on time at ss_hot_low has
17 ps to spare, the least margin of any row. On the schematic
(``signoff sim signoff/mdac.toml boot --schematic``) the same bench gives
0.27 and 0.30 ns at the two slow corners, gate drive 0.915 or more, and
85 to 312 ohm: the cell's own device parasitics cost about 0.18 ns at the slow
corners, mostly through the capacitance that GATE and BOT must carry. The
first layout of a smaller cell missed the turn-on row by 0.26 ns at
ss_cold_low after extraction, which is why the control inverter, XPASS, XSENSE,
the boot capacitor and the pull-downs were enlarged and XPRE added.

On-resistance against a hand calculation
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

At tt, 1.2 V and 27 C with IN at 0.5 V, the extracted bench ends the on
phase with GATE - IN = 1.098 V and 56.6 uA through the 10 mV copy, so
176.5 ohm. For the hand calculation we take from the kit's model, at that bias
with the body at the source, the threshold 0.608 V and the effective size
4 x 1.948 / 0.126 um, and from its model card u0 = 0.0396 m2/Vs, toxe =
4.148 nm, ua, ub and rdsw = 103.65 ohm um. Cox is then 8.33 fF/um2 and the
mobility 0.0379 m2/Vs after its field terms, so the channel gives
1 / (0.0379 x 8.33e-3 x 61.9 x 0.490) = 105 ohm and the source and drain
103.65 / (4 x 1.948) = 13 ohm, 118 ohm in all. That is a third below the
bench. The long-channel formula leaves out the bias dependence of the series
resistance and the pocket implant's pull on the channel, so we also ran a
second simulation: one ngspice operating point of XSW's device alone at tt,
Vgs = 1.098 V, Vds = 10 mV and the body at the source gives 180.4 ohm, 2 %
from the bench. Both put the bench's figure in the right place to well within
a factor of 2, and the second simulation to 2 %.

Device stress
~~~~~~~~~~~~~

The largest stress is 1.676 V at ff_hot_high, between VDD and BOT on the
devices in the isolated p-well (XCASC, XPRE, XRC) as the switch turns off with
IN at 0.2 V: GATE falls faster than BOT's pull-down lets BOT settle, and BOT
dips to about -0.18 V. Next come CASC and OND, which the control edges push
about 0.15 V beyond the rails at 1.5 V.

What is not covered
~~~~~~~~~~~~~~~~~~~

- Device mismatch is not simulated for this cell.
- The turn-on row's 17 ps margin at ss_hot_low is the cell's weak point; the
  crossings may take it.
- The crossings (sf, fs, tt at 1.1 V and the others of the architecture plan)
  are not run for this cell yet.
- The bench measures stress on the loaded copy only.

CI time
-------

``taskset -c 0,1 bash .ci/run`` on a clean clone with ``../shared`` beside it
and an empty HOME took 5 min 46 s with the bootstrap alone (commit 4bdfb4e),
and 48 min (2879 s) with the comparators (commit 780d7c3). In the second run
the tests took 97 s, DRC 19 s, LVS and extraction 22 s each, the faults 11 s,
and the benches 2773 s by signoff's own timing: the boot bench at five corners,
the offset bench's 150 Monte Carlo runs and 5 nominal runs, and the 75 mV
bench's 30 runs and one nominal run. A 300-sample Monte Carlo ran on four of
the other six cores during the first 35 minutes of that run; a second run
without it, of commit ed89092, took 2912 s, and with the op-amp's schematic benches (issue 8, commit 552879b, nothing else running) 2849 s: the tests 81 s, and the benches 2708 s by signoff's timing. One offset Monte Carlo run of the extracted comparator took
21 s alone on a core when its coarse pass had 10 samples (commit 3051bc6, 11
periods of 25 ns with two extracted bootstraps); it has 8 now. The time goes
with the number of periods, not their length. The boot bench's
500 ns transient with a 10 ps step limit is about 5 minutes of it; we keep the
step for the turn-on time's resolution.

With the capacitor array (issue 9), the same command on commit 48aac83 took
1705 s (28.4 min): the tests 67 s, DRC 12 s, LVS and extraction 14 s each, the
faults 12 s (four now) and the benches 1584 s by signoff's timing, of which
the new ``delta`` bench's five runs took about a second. Commit 8515dc7, run
under ``taskset -c 2,3`` from 7 minutes into the first run, so that the two
shared the machine for 21 minutes, took 1765 s. The benches took 2708 s at
issue 8's landing and are the same but for ``delta``, so we take the drop to
be the machine's; we did not trace it further. Two later runs under ``taskset -c 0,1``
with nothing else running took 1351 s for commit fec319c (benches 1243 s) and
1207 s for commit 4d28344 (benches 1105 s).
