Flash comparator
================

Design
------

Each of the six flash comparators samples the differential input on small capacitors and gets its
threshold as a capacitor ratio (architecture, rule 3; design review, R5). The cell ``comparator`` has
the outer threshold of +375 mV, where the offset is largest; ``comparator_225`` and ``comparator_75``
are the same circuit with other ratios, and the negative thresholds reuse them with inputs and
outputs exchanged. The schematics are ``netlist/comparator.spice`` and its two variants; the
generator is ``cells/comparator.py``.

Front end. Each side has 16 units of cap_mim_m3_1, 2 x 2 um (9.25 fF each at tt), in two groups
A and B. In PHI1 the bottom plates follow INP (P side) or INN (N side) through NMOS switches whose
gates are the bootstrapped lines GP and GN, and the top plates are held at VDD by PMOS switches.
The top plates are released when PHI1E falls, which is the sampling instant. In PHI2 the P side's
group A goes to VREFP and group B to VREFN, and the N side's the other way round, so the latch sees
the sampled input minus (2 A / 16 - 1) (VREFP - VREFN). With A = 13, 11 and 9 that is 375, 225
and 75 mV. The common mode of the references equals VCM, so the latch inputs sit at VDD whatever
the ratio, and an input common mode 10 mV off VCM moves both top plates together.

Latch. A double-tail latch with an NMOS input pair on the top plates: the first stage's drains D1
and D2 are reset high and discharge when STROBE rises, and the second stage's outputs LP and LN,
held low by D1 and D2, regenerate from a PMOS tail. A double tail stacks only two devices in each
stage, which suits 1.1 V at -40 C, where the LVT thresholds add up to more than the supply.

SR latch. LP or LN sets its own side's latch (QPB = not (LP or (QP and PHI1B))), and PHI1 clears
both, so OUTP and OUTN are low while PHI1 is high and one goes high after the decision (finding R4).
DONE is QP or QN, the decided flag that enables a DAC level.

| port | direction | meaning |
| --- | --- | --- |
| INP, INN | input | differential input, common mode VCM |
| GP, GN | input | bootstrapped gate lines of the input switches, high in PHI1 |
| VREFP, VREFN | input | 0.85 and 0.25 V |
| PHI1, PHI1E, PHI2 | input | clock phases; PHI1E falls first and sets the sampling instant |
| STROBE | input | latch clock, high from about 0.8 ns after PHI2 rises until PHI2 falls |
| OUTP, OUTN | output | decision, both low in PHI1 |
| DONE | output | OUTP or OUTN |
| VDD, VSS | supply | |

Sizing
------

The trip point moved by 7 to 17 mV with the first reference switches, because the latch's kick at
STROBE returns through them, and the P side's large group goes through a PMOS while the N side's
goes through an NMOS. Switches four times as wide brought it to 1 to 3 mV. The input pair and the
second stage were then sized from the trip point's sensitivity to a 20 mV threshold shift of one
device at a time: at tt the input pair moves it by 1.1 times the shift and the second stage by 0.1
to 0.2, but at ff and 125 C the first stage's gain falls, and the second stage's devices move it by
0.6 times their shift. The kit's mismatch is 5.5 mV um (nfet_01v8_lvt) and 10.9 mV um
(pfet_01v8_lvt) over the square root of one finger's area, drawn once for each instance. A schematic
instance with m fingers therefore draws one value for all of them, while the extracted netlist has
one device for each finger. Our schematic Monte Carlo splits the fingers into instances for that
reason (``/tmp`` scripts, not committed).
