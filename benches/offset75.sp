75 mV flash comparator: trip point from a slow ramp
* The comparator samples as PHI1E falls, once a 25 ns period, and decides in PHI2.
* Each pass is one transient: a period to settle, then a sample of a ramp that steps
* the differential input once a period. The trip point is the first sample plus the
* number of low decisions less a half, in steps, and offset_mv is the coarse pass's
* trip point (8 samples, 10 mV apart) minus the nominal threshold.
* Only the coarse pass runs here: the 75 mV comparator's own row is its offset.

.param thr=0.075
.param full=0
.include "$ROOT/benches/trip.inc"
xdut inp inn gp gn vrefp vrefn phi1 phi1e phi2 strobe outp outn done vdd vss comparator_75
.end
