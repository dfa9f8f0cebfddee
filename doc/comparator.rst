Flash comparator
================

Design
------

Each of the six flash comparators samples the differential input on small
capacitors and gets its threshold as a capacitor ratio (architecture plan, rule
3; design review, R5). The cell ``comparator`` has the outer threshold of
+375 mV; ``comparator_225`` and ``comparator_75`` are the same circuit with
other ratios, and the negative thresholds reuse them with inputs and outputs
exchanged. The schematics are
``netlist/comparator.spice`` and its two variants, which differ from it only in
the capacitor counts (a test holds them to that); the generator of all three is
``cells/comparator.py``.

Front end. Each side has 16 units of cap_mim_m3_1, 2 x 2 um (9.25 fF each at
tt), in two groups A and B. In PHI1 the bottom plates follow INP (P side) or INN
(N side) through NMOS switches whose gates are the bootstrapped lines GP and GN,
and the top plates are held at VDD by PMOS switches. The top plates are released
when PHI1E falls, which is the sampling instant. In PHI2 the P side's group A
goes to VREFP and group B to VREFN, and the N side's the other way round, so the
latch sees the sampled input minus (2 A / 16 - 1) (VREFP - VREFN). With A = 13,
11 and 9 that is 375, 225 and 75 mV. The offset is larger in
``comparator_75``. The references' common mode equals VCM, so
the latch inputs sit at VDD whatever the ratio, and an input common mode 10 mV
off VCM moves both top plates together.

Latch. A double-tail latch with an NMOS input pair on the top plates: the first
stage's drains D1 and D2 are reset high and discharge when STROBE rises, and the
second stage's outputs LP and LN, held low by D1 and D2, regenerate from a PMOS
tail. A double tail stacks two devices in each stage, which suits 1.1 V at
-40 C, where the two LVT thresholds add up to more than the supply.

SR latch. LP or LN sets its own side's latch, QPB = not (LP or (QP and PHI1B)),
and PHI1 clears both, so OUTP and OUTN are low while PHI1 is high (design
review, R4). LP and LN rise together before the latch resolves, so at the fast
corners both sides can set for inputs near the trip point, and OUTP and OUTN
are then both high until PHI1. DONE is QP or QN, which can rise before the
latch has resolved. Each bit of the flash is read from one output.

.. list-table:: Ports
   :header-rows: 1

   * - port
     - direction
     - meaning
   * - INP, INN
     - input
     - differential input, common mode VCM
   * - GP, GN
     - input
     - bootstrapped gate lines of the input switches, high in PHI1
       (``bootstrap``'s GATE)
   * - VREFP, VREFN
     - input
     - 0.85 and 0.25 V, through at most 25 ohm (the offset bench's source)
   * - PHI1, PHI1E, PHI2
     - input
     - clock phases; PHI1E falls first and sets the sampling instant
   * - STROBE
     - input
     - latch clock, from 0.8 ns after PHI2 rises until PHI2 falls
   * - OUTP, OUTN
     - output
     - decision, both low in PHI1, both high near the trip point at the fast
       corners
   * - DONE
     - output
     - OUTP or OUTN
   * - VDD, VSS
     - supply
     - 1.1 to 1.5 V, and ground

Sizing
------

Three things set the sizes, all found on the schematic with scratch ngspice runs
that we did not keep, and then checked on the extracted cell.

Reference switches. With the first switches the trip point sat 7 to 17 mV low:
the latch's kick at STROBE returns to the references through the bottom-plate
switches, and the P side's large group goes through a PMOS where the N side's
goes through an NMOS. Switches four times as wide (XRPA 16 x 4/0.35 um, XRNA
12 x 2/0.15 um) brought the trip point to within 1 to 3 mV.

Offset. Shifting one device's threshold by 20 mV at a time showed that at tt the
input pair moves the trip point by 1.1 times the shift and the second stage by
0.1 to 0.2 times, but at ff and 125 C the first stage's gain falls and the
second stage's devices move it by 0.6 times their shift. The input pair is
therefore 4 x 4/0.5 um a side and the second stage's pairs have L of 0.35 to
0.5 um. The kit draws mismatch once for each instance, 5.5 mV um over the square
root of one finger's area for nfet_01v8_lvt and 10.9 mV um for pfet_01v8_lvt. A
schematic instance with m = 4 draws one value for its four fingers, while the
extracted netlist has one device for each finger, so the schematic Monte Carlo
overstates the offset unless its fingers are split into instances.

Decision time. See below: the latch's PMOS side and the SR latch's inputs were
widened four times on the extracted cell.

Layout
------

``doc/comparator.png`` is the built ``comparator`` (``make picture``). The cell
is 37.9 x 57.0 um (2159 um2), the same for the three thresholds. The two
capacitor arrays sit at the top, the N array the mirror image of the P array,
with the input pair between them: two interdigitated pairs with their roles
exchanged, so that XM1 and XM2 share one centroid and each of D1 and D2 carries
two of the four end dummies. Below them are four full-width rings: the NMOS
switches and the tail in a p+ ring, the PMOS switches, clock inverters and the
latch's PMOS in an n+ ring, the latch's NMOS and the SR latch's NMOS in a p+ ring,
and the logic's PMOS in an n+ ring. The matched pairs use ``Pair`` (common
centroid, A B B A, an off dummy at each end) and the arrays ``CapUnits``.

The wiring capacitance that ``signoff extract signoff/mdac.toml comparator``
gives at commit 3051bc6, summed over each net's coupling capacitors:

.. list-table:: Extracted wiring
   :header-rows: 1

   * - nets
     - P side
     - N side
   * - TOPP, TOPN
     - 21.68 fF
     - 21.59 fF
   * - D1, D2
     - 17.08 fF
     - 17.50 fF
   * - LP, LN
     - 25.82 fF
     - 23.40 fF
   * - top plate to PHI2
     - 0.31 fF
     - 0.10 fF
   * - top plate to STROBE
     - 0.13 fF
     - 0.33 fF
   * - top plate to group A's bottom plate (wiring only)
     - 7.49 fF
     - 7.58 fF

The clock couplings onto the top plates run in opposite senses and partly
cancel. The 2.4 fF more on LP than on LN is the largest asymmetry; it comes from
the routing to the SR latch, and it shows in the nominal trip point only through
the second stage, divided by the first stage's gain.

Offset bench
------------

``benches/offset.sp`` (and ``benches/offset75.sp`` for ``comparator_75``) place
the extracted comparator with two extracted ``bootstrap`` cells that drive GP
and GN, each with the 350 fF of an MDAC unit on its own switch, and references
through 25 ohm. The common part is ``benches/trip.inc``. The clock runs with a
25 ns period, twice the stage's rate: each phase is still ten times as long as
the comparator's resets. A simulation costs about the same for each period
whatever its length, so the number of periods sets the bench's time.

Each pass is one transient of a ramp that steps the sampled differential input
once a period, after one period that lets the bootstraps charge. The trip point
is the first sample plus the number of low decisions less a half, in steps.
Counting rather than looking for the first high decision matters: near its trip
point a noiseless latch decides either way within a band that the simulator's
tolerances set, about 1 to 2 mV wide at the default reltol of 1e-3, so the bench
runs at reltol = 1e-4.

.. list-table:: Passes
   :header-rows: 1

   * - pass
     - samples
     - gives
   * - coarse, 10 mV steps over the threshold +- 35 mV
     - 8
     - ``offset_mv``, the trip point minus the threshold, in every run
   * - fine, 0.5 mV steps over the coarse trip point +- 6 mV
     - 25
     - the trip point for the next two passes, without mismatch only
   * - input common mode at VCM + 10 mV, 1 mV steps over the fine trip point
       +- 12 mV
     - 25
     - with the fine pass, ``threshold_error_mv``, the larger distance of the
       two trip points from the threshold
   * - four periods at 1 mV below and above the fine trip point
     - 4
     - ``decision_ns``, the longest time from STROBE to DONE; a wrong decision
       reads 1000 ns

A pass that does not start low and end high keeps a trip point 1 V away, which
fails its row, and so does a missing or stuck comparator.
``tests/test_offset_bench.py`` runs the deck on a stand-in comparator of known
trip point, common-mode slope and delays, and checks each figure against a hand
calculation: a trip point 7.3 mV above the threshold reads 10.0 mV coarse,
7.25 mV fine and 7.75 mV in the common-mode pass, and one 36 mV from the
threshold, just past the coarse ramp, fails. It also takes the worse pass
and the slowest period in both orders, and puts cases 0.4 and 0.6 mV either side
of the 15 mV limit and 0.04 ns past the 2 ns one.

Guard-ring check
----------------

``python -m north_shuffle.checks.guard_ring GDS`` flattens the cell and finds
every MOS device (diffusion under poly). An nfet must lie in a hole of the merged
p+ tap outside n-well, a pfet in a hole of the merged n+ tap in n-well, and the
ring's net, traced through the contacts and metals to a label, must be VSS for a
p+ ring and VDD for an n+ ring. Rings of isolated or boosted wells are named
with ``--well NET``: a p+ ring over deep n-well must be on one of them, and an
n+ ring may be. It fails on a gap (down to one 5 nm grid step), a missing ring,
the wrong tap type, a ring on another net or an unlabelled one, a missing or
unreadable GDS, a missing cell and a cell without devices. ``make test`` runs it
on every built cell (``bootstrap`` with ``--well BOT --well TOP``). Its limit: an
n+ ring on a listed well net passes around any pfet, and a ring needs one
contact, not contacts along its length.

The planted fault ``guard_ring`` (``tests/faults/guard_ring.patch``) stops the
generator from placing the input pairs' p+ ring; ``signoff run`` builds the copy
with ``make gds`` and expects the check to say ``no p+ ring around nfet``.

Results
-------

The sign-off rows come from the clean-clone CI run of commit 780d7c3
(``taskset -c 0,1 bash .ci/run``, empty HOME, ``../shared`` beside it), on the
extracted cells. Offsets are the coarse pass's, in 10 mV bins, so each sample's
value carries up to 5 mV of rounding; a sigma from such bins is about
sqrt(sigma^2 + 8.3) mV, that is up to 0.7 mV above the true one at these
spreads.

.. list-table:: ``comparator``, offset by Monte Carlo (30 samples) and nominal figures
   :header-rows: 1

   * - corner
     - mean
     - sigma
     - mean - 3 sigma
     - mean + 3 sigma
     - threshold error
     - decision time
   * - tt
     - 8.0 mV
     - 5.5 mV
     - -8.5 mV
     - 24.5 mV
     - 7.75 mV
     - 1.30 ns
   * - ss_cold_low
     - 4.0 mV
     - 7.2 mV
     - -17.7 mV
     - 25.7 mV
     - 3.75 mV
     - 2.27 ns
   * - ss_hot_low
     - 6.7 mV
     - 7.6 mV
     - -16.1 mV
     - 29.4 mV
     - 6.25 mV
     - 1.97 ns
   * - ff_hot_high
     - 4.0 mV
     - 7.7 mV
     - -19.1 mV
     - 27.1 mV
     - 4.25 mV
     - 0.72 ns
   * - ff_cold_high
     - 7.0 mV
     - 6.0 mV
     - -10.9 mV
     - 24.9 mV
     - 6.75 mV
     - 0.61 ns

The locked row (mean +- 3 sigma within +-40 mV) holds at every corner, at
29.4 mV at worst (ss_hot_low). The threshold-error row (at most 15 mV) holds.
The decision row (at most 2.0 ns) holds at four corners, at ss_hot_low with
26 ps to spare, and misses at ss_cold_low. The 75 mV comparator's row at ff_hot_high holds too: mean 7.3 mV, sigma
6.9 mV, mean +- 3 sigma from -13.4 to 28.1 mV.

These are OUTP's trip points, which the positive thresholds use. The negative
thresholds use OUTN, which trips higher at the fast corners, and its offset is
not measured here.

Outside CI we ran ``signoff sim signoff/mdac.toml offset --samples 300`` once
at each of the two corners the issue names:

.. list-table:: ``comparator``, 300 samples
   :header-rows: 1

   * - corner
     - mean
     - sigma
     - mean +- 3 sigma
     - samples in each bin (-10, 0, 10, 20 mV)
     - bench
   * - tt
     - 8.30 mV
     - 6.34 mV
     - -10.7 to 27.3 mV
     - 3, 81, 180, 36
     - commit 780d7c3 (``-j 4 --out build/signoff/mc300_tt``)
   * - ff_hot_high
     - 4.37 mV
     - 7.45 mV
     - -18.0 to 26.7 mV
     - 31, 122, 132, 15
     - commit 3051bc6, whose coarse pass had 10 samples over +-45 mV

No sample of either run left the coarse ramp. The means under mismatch sit 4 to
8 mV above the trip points without mismatch (0 to 4 mV); 300 samples put that
beyond chance (the mean's own sigma is 0.4 mV), and we have not found its
cause.

Decision time
-------------

The row ``offset.decision_ns`` (at most 2.0 ns from STROBE to DONE for 1 mV of
overdrive) is met at tt, ss_hot_low (1.97 ns), ff_hot_high and ff_cold_high and
missed at ss_cold_low (2.27 ns). On the schematic the first sizing took 1.55 ns at ss_cold_low; the
extracted cell took 3.82 ns, because the first stage's drains carry 17 fF of
wiring and the second stage's outputs 21 fF. At ss_cold_low the first stage then
needs 1.1 ns to bring D1 and D2 halfway down, the second stage 0.7 ns more, and
the SR latch's input another 1.3 ns, since LN rises slowly past the 0.54 V
threshold of the device it drives. We resized on the extracted cell, each time
rebuilding and extracting the layout and running the nominal bench at
ss_cold_low (scratch rebuilds in a copy of the tree, not kept):

.. list-table:: Attempts at ss_cold_low
   :header-rows: 1

   * - change
     - decision_ns
     - threshold_error_mv
   * - first sizing
     - 3.82
     - 1.25
   * - PMOS tail 8 x 4/0.35 um, second-stage PMOS 4/0.35 um
     - 2.64
     - 2.25
   * - and the SR latch's input NMOS 4/0.15 um
     - 2.46
     - 2.25
   * - PMOS tail 12 x 4/0.35 um, second-stage PMOS 6/0.35 um (kept)
     - 2.27
     - 3.75
   * - PMOS tail 16 x 4/0.35 um, second-stage PMOS 8/0.35 um
     - 2.26
     - 6.25
   * - a first-stage tail twice or 1.5 times as wide
     - 3.68 and 3.01
     - 9.25 and 8.25
   * - second-stage NMOS at half width or L of 0.35 um
     - 3.07 and 2.82
     - 11.25 and 2.25

A stronger first stage lowers its gain and leaves the second stage less to work
with, and a wider PMOS side stops paying at about 2.26 ns. What is left is the
wiring: the second stage's outputs run across the cell to the SR latch. The row
stays in ``signoff/pending`` with its best figure.

Misses and open points
----------------------

- ``offset.decision_ns`` is missed at ss_cold_low (above), and ss_hot_low
  meets it by 26 ps.
- The top plates, and with them the gates of the input pair, rise above VDD when
  the input is far from the threshold: 2.17 V at ff, 1.5 V and -40 C with the
  input at -+0.7 V, measured on the schematic by
  ``tests/test_comparator_stress.py``. That is 2.2 V from gate to body against
  the 1.8 V rating of the architecture plan's rule 1; the p+ drains of the reset
  switches clamp it. The test is kept as an expected failure and lists the miss.
  Resetting the top plates to a level below VDD would remove it, at the cost of
  a rail-side level that a plain switch no longer passes.
- The 75 mV comparator's row runs in CI at ff_hot_high only, 30 samples (CI
  time). The 225 mV comparator has no bench: it is built, and its DRC,
  LVS and extraction pass, but nothing simulates it.
- The bench's clock runs at twice the stage's rate. The stage's own timing
  comes with the stage bench.
- Whether the kit's MIM model carries mismatch we did not check; the bench
  would include it if it does, and the threshold moves by about 0.2 mV for a
  0.24 % error on one group (hand calculation, not simulated).
- The decision time is taken 1 mV either side of the fine trip point, which the
  fine pass finds to 0.25 mV, so the overdrive is 0.75 to 1.25 mV.
- The guard-ring check accepts an n+ ring on any listed well net around any
  pfet, and a ring with one contact.
