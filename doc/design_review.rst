Design review findings
======================

This is our table of the findings R1 to R24 and what we do about each. The
review itself is the design review of the MDAC stage plan in the shared plan,
beside the architecture plan, and no specification row was eased to answer any
finding. Corner names are those of the locked limits (tt, ss_cold_low,
ss_hot_low, ff_hot_high and ff_cold_high), and the crossings are the extra
corners we will run once outside CI, as the architecture plan lists them.

So far we have built the bootstrapped switch (issue 2) and the flash
comparator with its two threshold variants (issue 4), sized the op-amp's
schematic in a multi-corner study (issue 8), which covers R14 to R18 in part,
built the capacitor array with the extraction reader, the Delta check and
both faults of R7 (issue 9), and moved the stage to the budget of R19 to R24:
700 fF units, the DAC levels at phi2's rise, the noise budget as code and the
op-amp's noise and headroom rows (issue 14, ``doc/stage_budget.rst``). Build steps are those of the plan's present
order. The comparator's offset
bench covers R5 and R6, and its clear in phi1 and its DONE output are the
comparator's half of R4. R10 gets the CI time measured with each landing. Every
other coverage cell reads "not yet written" and names the part that will bring
the test, by issue or by step of the build order in the architecture plan, with
the test or run as the review states it.

The review also found device stress at 1.5 V sound provided each bootstrap's
pull-down is cascoded, and noted that signoff does not check stress. Our
``boot.stress_v`` row checks it for the bootstrap, counting the body as a
terminal, which the cascode alone does not satisfy (see the design notes).

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 30

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - R1
     - blocker
     - A fixed op-amp input common mode cannot work over our corners. At ff,
       125 C and 1.5 V a VCMI of 0.25 V pushes the PMOS input pair into
       triode, and at ss, -40 C and 1.1 V the same level leaves the tail only
       about 0.15 V.
     - VCMI is made inside the op-amp by a replica that tracks the second
       stage's Vgs minus the input pair's Vsg plus about 0.15 V, clamped at the
       cold corners, and it is no longer a port. fs at 125 C joins the
       crossings.
     - In part. The op-amp study (issue 8) judges the input pair's margin
       over Vdsat at ss_hot_low, ff_hot_high and ff at 1.1 V and 125 C, and
       the tail's at ss_cold_low, on every trial; its replica follows R15
       rather than the 0.15 V above. The ten best trials ran at fs 125 C and
       sf -40 C 1.1 V among the crossings (the study's crossings table); tt
       at 125 C was not run.
   * - R2
     - blocker
     - With inputs only inside full scale, the swing figure is set by gain
       error and reference drop rather than by the op-amp's headroom. A 0.1 %
       gain error alone reads 1.1988 Vpp against the 1.2 Vpp row.
     - The swing sweep goes to +-0.70 V differential with the codes held at
       +-3. Lines are fitted through the middle of codes +3 and -3, and the
       figure is the span of residues within 1.2 mV of their line.
     - Not yet written. The stage bench, with build step 10, runs the swing
       sweep at ss_cold_low, and a run with an ideal clamped amplifier must
       read below 1.2 Vpp.
   * - R3
     - major
     - The settling budget did not close. A two-pole loop at 80 MHz and 60
       degrees needs 14.4 ns, and at 8 uA the crossover falls to about 68 MHz,
       so a study that minimises current at 10 uA would land at 22.7 to
       24.7 ns in all.
     - The loop needs a crossover of at least 80 MHz and at least 65 degrees
       of phase margin (13.3 ns of linear settling), judged at 8 uA. Current
       is judged at 12 uA and DC gain at both.
     - Not yet written. The hold-phase loop-gain .ac at 8 uA at the ss corners
       comes with the op-amp study, build step 4. The settling run at
       ss_hot_low and 8 uA comes with the crossings, build step 11.
   * - R4
     - major
     - The settling bench repeated one DC input, so the flash already held the
       right code when phi2 rose. On a step from -0.38 V to +0.38 V the stale
       code drives the DAC the wrong way for up to 2.5 ns, about 22 ns in all
       where the bench read about 18 ns.
     - The flash latches clear in phi1 and a DAC level is enabled only once
       its comparator has decided, so T1..T6 are valid 3 ns after phi2 rises.
       Settling is measured on two-conversion sequences (-0.38 to +0.38 V,
       +0.60 to -0.60 V) with a load that keeps its charge between samples.
     - Half written. The comparator (issue 4) clears OUTP and OUTN in PHI1 and
       gives DONE once either output is set; the offset bench measures STROBE to
       DONE at 1 mV of overdrive (``offset.decision_ns``, missed at the ss
       corners, see the comparator's design notes). The stage bench, with
       build step 10, runs the two sequences at ss_cold_low and tt and probes
       T1..T6 and the slice enables at phi2's rise.
   * - R5
     - major
     - A double-pair comparator judged at zero threshold hides its worst case.
       At the +-375 mV thresholds it senses one side only, so its offset grows
       about 1.4 times and a 10 mV input common-mode error moves the trip
       point by about 20 mV.
     - Each comparator samples the input on small capacitors whose top plates
       are reset to a rail-side common mode, and at phi2 the bottom plates move
       to VREFP or VREFN in the ratio that sets the threshold. The latch pair
       sees the same common mode whatever the input's, and there is no
       resistor ladder.
     - Written with issue 4. ``benches/offset.sp`` gives the 375 mV
       comparator's offset (30 samples at each locked corner) and its
       threshold error, also with the input common mode at 0.56 V;
       ``benches/offset75.sp`` gives the 75 mV comparator's offset, 30 samples
       at ff_hot_high in CI.
   * - R6
     - major
     - The offset Monte Carlo ran only at typical, while the input pair's
       gm/Id is about 1.7 times lower at the hot corners. A comparator at
       36 mV at typical could reach about 50 mV there.
     - The locked offset row names all five corners, with 30 samples at each.
     - Written with issue 4: the locked comparator_offset row runs 30 samples
       at each of the five corners in every CI run.
   * - R7
     - major
     - One planted patch cannot both fail LVS and move the extracted Delta2,
       because a failed match leaves no extraction to read. Enlarging C3 or C4
       instead leaves Delta2 at zero.
     - We plant two faults on C1. A layout-only enlargement must fail LVS, and
       the same enlargement in layout and schematic passes LVS and must be
       caught by the Delta tolerance check (Delta2 about 9.8 % against 0.5 %).
     - Done with issue 9. Both fault entries run in every signoff run: in the
       CI run of commit 48aac83, ``c1_layout`` failed LVS (C1's area 168.91
       against 185.86 um2) and ``c1_both`` failed the ``delta`` row at
       9.60 % (see ``doc/capdac.rst`` for why not 9.8 %).
   * - R8
     - major
     - Gain-error points at 10 % and 90 % of a code's interval sit 15 mV from
       a threshold, inside the systematic threshold budget. A flipped code
       would then read as a 125 % gain error instead of a wrong code.
     - Interior codes use points at 25 % and 75 % of the interval, and codes
       +-3 use a point 37.5 mV inside the 375 mV threshold and one at full
       scale. The stage bench checks T1..T6 at every conversion and fails with
       a plain message on a wrong code.
     - Not yet written. The stage bench, with build step 10, sweeps the input
       from -80 to -50 mV at every locked corner and prints the trip margin.
   * - R9
     - major
     - Halving the input pair's W may not fail settling. In weak inversion gm
       hardly moves and the smaller gate capacitance raises the feedback
       factor, so a stage at 17.4 ns read only 17.9 to 19.5 ns with the fault.
     - The fault is judged at the slowest corner, where the input pair runs at
       an inversion coefficient of at least 3. The sizing study records the
       settling of the W/2 variant, and if no sizing that meets every row also
       catches the fault, it is listed as a miss.
     - In part. The study recorded the chosen sizing's W/2 variant at
       ss_hot_low: settling reads 23.9 ns both ways, since neither settles
       within phi2, so the variant is not told apart there (a listed miss).
       The W/2 fault comes with the stage in build step 10.
   * - R10
     - major
     - CI was budgeted on eight cores only. On two cores, ten extracted-stage
       runs (five corners plus the W/2 fault) at 15 minutes each take 75
       minutes before anything else.
     - CI gets 45 minutes on two cores. The stage bench is capped at 4 minutes
       per corner, IBIAS variants run in one process with alter outside CI,
       the comparator trip point comes from one slow ramp, and the calibration
       bench runs without corners.
     - Measured with issue 2: 5 min 46 s on two cores for commit 4bdfb4e.
       With issue 4, 48 min for commit 780d7c3, over the 45 minutes of the
       budget and within the 60 of the rules; the offset Monte Carlo is most
       of it. With issue 8, 47.5 min (2849 s) for commit 552879b, still over
       the budget. With issue 9, 28.4 min (1705 s) for commit 48aac83, with the
       same benches and the delta bench, on a faster machine as far as we
       can tell. Per-check times are in the design notes. Each later landing
       that adds a bench will be timed the same way with
       ``taskset -c 0,1 bash .ci/run``.
   * - R11
     - major
     - The sizing study's time per trial was unknown and the crossings doubled
       it. Its assumed 8 s model load holds only for ``.lib`` on the combined
       library file, while decks that include the continuous model files
       directly load in under a second.
     - The study includes the model files directly, judges each trial at the
       five locked corners and runs the crossings on the ten best. The trial
       count is set from a measured evaluation time so that a study fits 90
       minutes on two cores, and the full-form runs get an issue of their own.
     - Ten timed trials under ``taskset -c 0,1`` (issue 8): 28.0 s a trial
       with the corners in parallel and 1.50 times that one after another,
       so the study's count is 190 trials for 90 minutes on two cores.
   * - R12
     - minor
     - With P registered on the clock's rising edge, role lines can change
       about 0.45 ns later while phi2 is still high. A unit can then switch
       from VCM onto OUTP just as the next stage samples.
     - P is latched while phi1 is high and held through phi2, so no slice
       enable changes during phi2.
     - Not yet written. The stage bench, with build step 10, compares P
       changing every cycle with constant P at tt and ff_hot_high. The P latch
       itself comes with the shuffler, build step 9.
   * - R13
     - minor
     - The noise budget left out the summing node's parasitic of about 190 fF
       and the hold-phase switch noise. Sampling noise is then 95 to
       101 uVrms and the total about 136 to 140 uVrms, not 130 uVrms.
     - The budget now gives 101 uVrms to sampling and at most 100 uVrms to
       the hold phase, 142 uVrms in all, under the 150 uVrms row.
     - Not yet written. The noise bench, with build step 10, runs at
       ff_hot_high (low capacitors, 125 C).
   * - R14
     - major
     - A three-stage fallback would break the requirement of a two-stage
       op-amp, and two plain stages are short of gain. With the intrinsic
       gains in the architecture plan at L = 2 um they give about 59 to 66 dB
       at ff and 125 C against the 73 dB budget.
     - The study compares gain enhancements that keep two stages (a cascoded
       first-stage load, an NMOS first stage with bootstrapped top-plate
       switches, a partly cancelling cross-coupled load) as one categorical
       parameter. There is no three-stage fallback, and a row that three
       recorded attempts cannot meet stays printed as unmet with its best
       figure.
     - The op-amp study (issue 8): each candidate's best DC gain over the
       swing at every corner at 8 and 12 uA. Best at the worst corner:
       folded cascode 73.2 dB (attempt 3, trial 76), cascoded load 41.8 dB, NMOS first stage
       36.1 dB, cross-coupled load 28.2 dB (their focused studies); no trial met the gain line, which
       stays out of reach after three attempts.
   * - R15
     - blocker
     - A replica that puts VCMI 0.15 V above the pair's drain leaves the pair
       at the edge of triode at 125 C, where its intrinsic gain falls six- to
       ninefold.
     - The replica keeps the pair's source-drain voltage at IBIAS rm / 2 over
       a copy of its drain node, clamped cold; the study holds Vsd - Vdsat to
       0.1 V at ss_hot_low, ff_hot_high and ff at 1.1 V and 125 C, and the
       tail's at ss_cold_low, and judges the gain at ff, 1.1 V and 125 C too.
     - The op-amp study's operating-point figures. The chosen sizing (attempt
       3, trial 140): pair
       Vsd - Vdsat 0.117 V at the least (ff_hot_low, 8 uA), tail 0.103 V at
       ss_cold_low and 12 uA.
   * - R16
     - major
     - The noise and crossover lines cap the input pair's L below 1 um and the
       second stage's near 1.5 um, which holds the cascoded-load, NMOS-first
       and cross-coupled candidates near 68 to 70 dB even with ideal loads.
     - The folded cascode joins the candidates and leads.
     - The op-amp study's table of each candidate's best gain at every corner:
       the folded cascode leads (73.2 dB against 41.8 dB and less); the
       other three had short studies that stay well under R16's ceilings.
   * - R17
     - major
     - The noise budget left out the op-amp's input capacitance on the
       sampled node and counted the switches inside the op-amp's share; the
       same input capacitance lowers beta, so 73 dB gives 0.128 % of gain
       error.
     - The study judges the noise sum (sampled with the op-amp's own input
       capacitance, hold phase, switches) against 142 uVrms at ff_hot_high,
       and the gain line is 1 / (0.1 % x beta) with beta as measured, never
       below 73 dB.
     - The op-amp study. The chosen sizing in the CI run of commit 552879b:
       beta 0.196 to 0.204 with 129 to 192 fF of input capacitance, noise sum
       199 uVrms at ff_hot_high (sampled 100, hold phase 172), over the
       142 uVrms line. The switches alone gave 18.8 uVrms in the hold bench
       in a run on the single-pole stand-in (commit a9ab2af, not kept).
   * - R18
     - major
     - The op-amp benches had ideal switches and a bare 0.5 pF, which hid
       0.12 pF of slice parasitic and the switches' resistance.
     - The op-amp benches carry 0.12 pF on each output and 340 ohm in every
       switch path, and settle on the stage's two sequences with the DAC
       levels at 3 ns; the op-amp's line is 18.5 ns.
     - The op-amp study's settling: the chosen sizing (attempt 3, trial 140,
       and the CI run of commit 552879b) does not settle the first sequence
       within phi2 at any corner (23.9 ns printed) and is
       pending; the stage bench on the extracted stage is not written yet.
       Since issue 14 the benches carry 0.21 pF on each output, of which
       137 fF is the extracted bottom plate of a 700 fF unit, and the DAC
       levels at 0.5 ns; the first sequence then settles in 13.6 to 21.4 ns
       and the second at no corner (``doc/stage_budget.rst``).
   * - R19
     - blocker
     - With 350 fF units the sampled noise alone takes 100 to 106 uVrms at
       ff_hot_high, and with the measured alpha and delta of the study's
       candidates the noise sum, 80 MHz and 1.0 mA cannot hold together.
     - 700 fF units, the flash deciding before phi2 so that the DAC levels
       arrive at phi2's rise, the op-amp's noise and margin rows, and an
       op-amp designed for a low alpha / delta.
     - ``capdac`` at four 175 fF sub-units a unit; both op-amp benches with
       those units and the DAC levels at 0.5 ns; the noise table by unit size
       and alpha and delta of the committed sizing at every corner
       (``doc/stage_budget.rst``, the CI run of commit 52fb731): alpha 3.30
       at ff_hot_high and 12 uA over delta 0.605 at ss_hot_low and 8 uA is
       5.45. The rows ``opamp_noise``, ``opamp_pair_margin``,
       ``opamp_tail_margin`` and ``opamp_vocm`` are judged on the schematic in
       every CI run; the noise sum is pending at 172.5 uVrms.
   * - R19a
     - major
     - A class-AB probe on the revised benches met the noise sum and margins
       but reached 49.9 MHz and drew 1.35 mA; its alpha / delta was 6.7
       against about 3.2 needed.
     - The redesign works on delta, the output stage's and Rz's noise, and a
       Cc that does not follow the MIM corners; rows that three recorded
       attempts miss stand unmet with their figures.
     - Not yet run. The op-amp redesign, build step 7, against the ratio
       measured here.
   * - R20
     - major
     - The noise table used nominal MIM capacitance and a fixed Cin, where the
       lines are judged at different corners and Cin grows with gm1.
     - The budget is worked at the corner where each line is judged, Cin from
       gm1 and the pair's fT, the pair's L the shortest that holds the gain.
     - ``north_shuffle/model/budget.py`` and ``tests/test_budget.py`` (a hand
       point at 700 fF, each line just past, the solver against a hand
       iteration); its table and self-consistent points in
       ``doc/stage_budget.rst``: at 700 fF and alpha / delta 4 the floor is
       1.88 mS with a MOS Cc at L = 0.35 um, 3.98 mS with a MIM Cc at 0.5 um.
   * - R21
     - major
     - With alpha / delta of 5 the input pair alone draws 0.87 mA at 12 uA,
       and Miller compensation needs a second stage of about 1 GHz fT, so the
       1.0 mA line cannot hold.
     - Alpha / delta of 4 or less, compensation through the cascode node
       where its pole allows, a class-AB second stage, the reserve kept.
     - Not yet run. The op-amp redesign, build step 7, with its current and
       phase-margin rows and a budget of every current term.
   * - R22
     - major
     - A class-AB level-shift capacitor refreshed from the first stage's
       output in phi1 stores A1 times the op-amp's offset and scales one
       half's output current by up to 6.3 times.
     - The capacitor is charged in phi1 between two replica bias levels and
       connected at phi2.
     - Not yet run. The op-amp redesign, build step 7: its settling and loop
       gain with +-2 mV of input offset and its quiescent current against a
       hand calculation.
   * - R23
     - major
     - CI does not fit: a stage period with six comparators costs at least
       19 s, the stage's short form about 17 minutes, and the offset benches
       2,260 s.
     - The offset benches get 10 minutes on two cores and CI's budget is split
       per bench; the stage bench is sized from one timed extracted period.
     - The CI time of each landing in the design notes (this issue's in
       ``doc/stage_budget.rst``); the offset search of the comparator repairs,
       build step 8, is not yet written.
   * - R24
     - minor
     - Rule 3 had the flash take its thresholds at phi2, which put the DAC
       levels about 3 ns late, and rule 4 named a PMOS error amplifier where
       an NMOS pair with a divider towards ground is cut off cold.
     - The comparators take their thresholds from phi1's fall; the error
       amplifier stays saturated at every corner, an NMOS pair's divider
       towards VDD.
     - The op-amp's settling bench on the new phases and the ``opamp_vocm``
       row at every level and corner (19.0 mV at the most on the committed
       sizing, CI run of commit 52fb731). The comparator's bench clock
       in the stage's phases comes with the comparator repairs, build step 8.

Cases from the second review
----------------------------

A second reading of the plan and the specification, with nothing simulated,
raised three more cases. Each holds for the plan as written, and each waits
for a part we have not built, so each is an own row of ``signoff/mdac.toml``
that stands in ``signoff/pending`` until its bench exists.

.. list-table::
   :header-rows: 1
   :widths: 5 35 30 30

   * - case
     - failing case
     - rule we take
     - covered by
   * - 1
     - No bench checks the size of the residue jump between codes. Gate lines
       coupling 0.2 fF into the summing nodes give 0.6 fC differentially when
       a code changes, about 1.7 mV (0.3 % of VREF), while every slope,
       settling and swing figure stays correct.
     - The stage bench compares each residue jump between adjacent codes with
       VREF, at every corner and for each capacitor in each DAC role.
     - Not yet written. Row ``dac_step`` (at most 0.2 %), with the stage
       bench, build step 10.
   * - 2
     - The calibration row runs the model on extracted weights that are almost
       matched, so an estimator that returns zero (or the wrong sign) can stay
       under 1 LSB.
     - The calibration bench adds known, unequal mismatches of about 1 % of
       both signs to the extracted weights and holds each Delta estimate to
       1 LSB after 2^26 samples.
     - Not yet written. Row ``calibration_injected`` (stretch, as the locked
       calibration row), with the calibration bench.
   * - 3
     - The PSRR bench simulates mirrored halves without device mismatch, where
       supply ripple cancels, and can report far more than 60 dB for a stage
       whose real halves differ by a few percent.
     - The psrr bench runs with the kit's device mismatch over a fixed set of
       seeds, at code 0 and an outer code, and reports the worst sample.
     - Not yet written. Row ``psrr_mismatch`` (stretch, 30 samples, as the
       locked psrr row), with the psrr bench, build step 10.
