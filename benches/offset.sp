outer flash comparator: trip point from a slow ramp, threshold error, decision time
* The comparator samples as PHI1E falls, once a 25 ns period, and decides in PHI2.
* Each pass is one transient: a period to settle, then a sample of a ramp that steps
* the differential input once a period. The trip point is the first sample plus the
* number of low decisions less a half, in steps, and offset_mv is the coarse pass's
* trip point (8 samples, 10 mV apart) minus the nominal threshold.
* Without mismatch, a fine pass and a pass with the input common mode 10 mV up give
* threshold_error_mv, the larger distance of their trip points from the threshold,
* and four periods at 1 mV below and above the fine trip point give decision_ns,
* the longest time from STROBE to DONE.

.param thr=0.375
.param full=1
.include "$ROOT/benches/trip.inc"
xdut inp inn gp gn vrefp vrefn phi1 phi1e phi2 strobe outp outn done vdd vss comparator
.end
