Calibration model
=================

The model
---------

``north_shuffle.model`` is the stage's background calibration in Python:
Table 1 and equations (2) to (6) of Performances and Limitations of a
Technique for Background Calibration of Capacitor Mismatch Errors in
Pipelined A/D Converters (Section II). The table is held once, as
``TABLE1`` in ``north_shuffle/model/table.py``: for each shuffle state
(P1, P2, P3) it names the physical capacitor, C1 to C4, that plays Ca, Cb,
Cc and Cf. The shuffler's schematic and layout generator will read it from
there, and the model routes mismatch through it directly.

Residues are normalised to VREF, G is 4, and each capacitor is
C_i = C_TOT (1 + eps_i) / G, so the four eps_i sum to zero. Every function
takes arrays of samples, one row of (a, b, c) and one row of
(P1, P2, P3) for each conversion.

.. list-table:: Functions
   :header-rows: 1

   * - function
     - what it gives
   * - ``flash``, ``thermometer_to_abc``
     - the thermometer code t1 to t6 of the ideal flash (thresholds at
       (2k - 7) VREF / 8), and a = t1 + t4 - 1, b = t2 + t5 - 1,
       c = t3 + t6 - 1
   * - ``routed``
     - a eps_a + b eps_b + c eps_c and eps_f, with the roles looked up in
       Table 1
   * - ``weighted_error``, ``feedback_error``
     - the same two terms from Delta1 to Delta3, by equations (3) and (4)
   * - ``residue``
     - the normalised residue of equation (2) from eps values, codes, P and
       G E
   * - ``exact_correction``
     - G E recovered from the residue by (2), (3) and (4), nothing neglected
   * - ``linearised_error``, ``linear_correction``
     - equation (5), and the correction that it gives
   * - ``Estimator``
     - running sums of equation (6), and Delta1 to Delta3 from them
   * - ``epsilons``, ``deltas``, ``gammas``
     - eps from four capacitances, Delta from eps, gamma from codes

Bad input raises ``ModelError`` with a plain message: a P that is not -1 or
+1, a code outside -1 to +1, a thermometer code with a bubble, eps values
whose sum is more than 1e-12 from zero, arrays of unequal length, an empty
or non-finite input, and an estimate asked of no samples or of samples
whose gamma is always zero.

Equation (4) carries 1/G
~~~~~~~~~~~~~~~~~~~~~~~~

Our copy of the paper prints (4) as eps_f = -(sum P_i Delta_i - P1 P2 Delta2
+ P1 P3 Delta3). Table 1 satisfies it only with the factor 1/G that (3)
carries, eps_f = -(1/G)(sum P_i Delta_i - P1 P2 Delta2 + P1 P3 Delta3), and
the model uses that form. In the state (-1, -1, -1), where C1 is Cf, it
gives (1/4)(Delta1 + 2 Delta2) = (1/4)(3 eps1 - eps2 - eps3 - eps4) = eps1,
as it must.

The identity test
-----------------

``tests/test_model.py`` draws six sets of eps (fixed seeds, sigma 1 %, mean
removed), routes them through Table 1 for all eight states and all 27 codes
and compares both terms with (3) and (4). The limit is a relative error of
1e-12. In the run ``pytest tests/test_model.py -s -k identity`` the worst was
5.7e-15 for (3) and 6.1e-16 for (4), over 216 cases a draw. The
planted fault ``tests/faults/shuffle_row.patch`` exchanges Cc and Cf in the
row (+1, -1, +1), and the ``[[fault]]`` entry ``shuffle_row`` of
``signoff/mdac.toml`` runs the identity test on the patched copy, which must
fail with "Table 1 disagrees with equations (3) and (4)".

Exact and linearised correction
-------------------------------

With the Delta values known, (2), (3) and (4) give
G E = Vres (1 + eps_f) + (a eps_a + b eps_b + c eps_c) without approximation.
On 216 conversions with eps of about 0.1 % and G E from -0.9 to +0.9, the
exact correction recovered G E with a worst error of 0 (run
``pytest tests/test_model.py -s -k exact``).

Equation (5) holds the G E that is sought. We take the estimate that
satisfies G E~ = Vres - delta~(G E~), which is
G E~ = (Vres + S) / (1 - eps_f) with S = a eps_a + b eps_b + c eps_c. Its error
is (Vres eps_f^2 + S eps_f) / (1 - eps_f), of the order of eps squared, as
the paper's Fig. 3 describes for high resolution. The test checks the error
against that closed form and its scaling: in the run
``pytest tests/test_model.py -s -k "exact or second_order"`` the worst error
was 6.3e-7 for a largest eps^2 of 4.6e-7, and 6.3e-5, 1.6e-5 and 6.3e-7 with
eps scaled by 1, 0.5 and 0.1 (ratios 4.0 and 100). Putting Vres itself in
place of G E in (5) gives (2) back exactly, so that form is not a
linearisation at all.

The estimator
-------------

Multiplying the linearised residue by P_i gamma_i and averaging leaves
(Delta_i / G)(E{gamma_i^2} + E{gamma_i G E}), because the P are zero-mean,
independent of each other and of the code. Equation (6) divides that out,
with E{gamma_i Vres} in place of E{gamma_i G E}. ``Estimator`` keeps the
three sums of (6) for each Delta, so it can be fed in pieces.

Two small cases have closed forms, and the tests compare the model with them:

.. list-table:: Hand calculations of equation (6)
   :header-rows: 1

   * - case
     - hand calculation
     - model
   * - eps (5, 5, -5, -5) %, code (1, 0, 0), G E = 0, all eight states
     - Delta1~ = 0.2 exactly, Delta2~ = Delta3~ = 0
     - equal to 1e-12
   * - eps (5, -5, 0, 0) %, code (1, 0, 0), G E = 0.5, all eight states
     - Delta2~ = 0.1000417537, Delta1~ = 0.0050188206 (a second-order leak),
       Delta3~ = 0
     - equal to 1e-8 and 1e-7

A factor of 2 in (6), a sign of the denominator's second term or an
exchanged P would each move these by far more than the tolerance.

The estimator study
-------------------

The study (``north_shuffle/model/study.py``, ``make study``) follows the
paper's Section III. Each run converts a 90 % full-scale sine with an offset
of 5 % (peak 0.95 VREF, no overflow) at (sqrt(5) - 1) / 8 of the sample rate,
an input frequency far from any small ratio, through a stage with
eps = (+0.7, -0.3, +0.1, -0.5) x 1e-3, so Delta = (0.8, 1.0, 0.6) x 1e-3.
The P are drawn fresh for every conversion. The residue is quantised two
ways: by a 12-bit mid-tread quantiser over +-VREF, and by adding 11-bit
uniform dither of one step to that and re-quantising to three levels
(-1, 0, +1 VREF, thresholds at +-VREF / 2). Errors of the estimates are in
LSB of the 12-bit quantiser, 2 VREF / 4096, for both. There are 20 runs of
fixed seeds 1 to 20, as in the paper's Fig. 4.

The report ``doc/estimator_study.txt`` is written by
``python -m north_shuffle.model.study --runs 20 --first-log2 14 --max-log2 28
--jobs 7`` and holds every count from 2^14 to 2^28. That run converted
5.4 x 10^9 samples in 1074 s, 5.0 x 10^6 samples per second on seven jobs
(7.1 x 10^5 per job). Some of its figures:

.. list-table:: Estimate error over 20 runs, in LSB (from ``doc/estimator_study.txt``)
   :header-rows: 1

   * - quantiser
     - Delta
     - 2^20: std (law)
     - 2^24: std (law)
     - 2^26: std (law)
     - 2^28: abs(mean), std (law)
   * - 12-bit
     - 1
     - 5.95 (4.69)
     - 1.20 (1.17)
     - 0.77 (0.59)
     - 0.04, 0.40 (0.29)
   * - 12-bit
     - 2
     - 3.13 (3.04)
     - 0.73 (0.76)
     - 0.32 (0.38)
     - 0.02, 0.20 (0.19)
   * - 12-bit
     - 3
     - 3.55 (3.04)
     - 0.72 (0.76)
     - 0.43 (0.38)
     - 0.06, 0.19 (0.19)
   * - dither, 3-level
     - 1
     - 8.04 (6.77)
     - 1.89 (1.69)
     - 0.95 (0.85)
     - 0.05, 0.47 (0.42)
   * - dither, 3-level
     - 2
     - 4.93 (4.63)
     - 1.38 (1.16)
     - 0.58 (0.58)
     - 0.03, 0.30 (0.29)
   * - dither, 3-level
     - 3
     - 6.08 (4.63)
     - 1.01 (1.16)
     - 0.69 (0.58)
     - 0.09, 0.32 (0.29)

What sets the error
~~~~~~~~~~~~~~~~~~~

The numerator of (6) carries P_i gamma_i Vres for every sample. Its mean is
the wanted (Delta_i / G)(E{gamma_i^2} + E{gamma_i G E}), but each term has a
random sign set by P_i and a size set by the signal, since Vres is mostly
G E, up to 0.8 VREF here. The sum is a random walk, so the estimate spreads
by G sqrt(E{gamma_i^2 Vres^2} / N) / (E{gamma_i^2} + E{gamma_i Vres}), the
column "law" above. It falls as 1 / sqrt(N), and at 2^14 samples it is 12 to 23 times the
Delta itself. In 400 runs of 2^16 samples (``doc/estimator_study_400.txt``,
written by ``python -m north_shuffle.model.study --runs 400 --first-log2 16
--max-log2 16 --jobs 7``) the spread came within 4 % of the law for each
Delta and both quantisers. In the study the spread follows the law
within the scatter of a 20-run estimate (about 16 % at one sigma), except
Delta1 with 12 bits at 2^26 and 2^28, at 1.32 and 1.38 times the law. For 19
degrees of freedom a ratio of 1.38 or more has a chance of about 1 %. The
two counts share a quarter of their samples, and the dithered estimates of
the same runs, which share the P and the signal, sit at 1.12 and 1.10 times
their law. We have not found a term that would add to Delta1 alone and do
not claim one. The mean over 20 runs stays within 1.5 standard errors (the spread
divided by sqrt(20)) at every count, and we see no bias down to 0.02 to
0.09 LSB at 2^28.

Dither and three levels raise E{Vres^2} of the estimator's input, so the
spread is 1.45 (Delta1) and 1.52 (Delta2, Delta3) times that of the 12-bit
quantiser at every count, and the same error needs about 2.1 to 2.3 times
as many samples.

Comparison with the paper
~~~~~~~~~~~~~~~~~~~~~~~~~

Our copy of the paper has no figures, so we compare with its text on Fig. 4
only. The text reports, for 12-bit quantisation, a mean error that settles
at about 0.5 LSB and a standard deviation that settles at about
1 / sqrt(12) LSB, and, with dither, a spread that falls more slowly and
settles only near 10^9 samples.

- Slower convergence with dither: we see it, as a constant factor of about
  1.5 in spread.
- Mean error near 0.5 LSB: we do not see it. Our mean over 20 runs falls
  with the spread, to 0.02 to 0.06 LSB at 2^28 (2.7 x 10^8 samples).
- Spread settling at 1 / sqrt(12) LSB: ours has not settled by 2^28 and
  follows the law, which gives 0.15 LSB for Delta1 and 0.10 LSB for Delta2
  and Delta3 at 10^9 samples. If the paper's LSB is VREF / 4096 rather than
  our 2 VREF / 4096, our figures double in its unit, and 0.15 becomes 0.30,
  close to 1 / sqrt(12). The text does not say which it is, nor the input
  frequency, the quantiser's range or how P is made, and we did not run
  10^9 samples.

The quick check quoted in issue 3, 1.5, 0.5 and 0.3 LSB after 2 x 10^7
samples, fits the same law: at 2 x 10^7 samples it gives a spread of 1.07
LSB for Delta1 and 0.70 LSB for Delta2 and Delta3, so those are single-run
draws of 1.4, 0.7 and 0.4 sigma, not a floor. Our first run at 2^24 gave
-2.10, +0.98 and -0.05 LSB.

What it means for the stage
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The locked stretch row ``calibration`` asks for the worst of the three
estimate errors after 2^26 samples, 12-bit quantiser, within 1 LSB. With the
law's spreads at 2^26 (0.59, 0.38 and 0.38 LSB for this signal) one run
misses it with a chance of roughly one in ten, mostly through Delta1. Our
first run at 2^26 gave 0.24, 0.67 and 0.23 LSB. That row, and its companion
with injected mismatch, wait for the extracted stage. The extraction reader
that will give them the weights exists now, on the extracted ``capdac``
(``doc/capdac.rst``).

Not done
--------

- The calibration benches on the extracted stage. The reader of capacitor
  weights reads only the extracted ``capdac`` so far.
- A run to 10^9 samples, and any input other than the one sine above.
- The noise after cancellation (the paper's Fig. 5) and the spectra of
  Fig. 6.
