* op-amp settling on the stage's two sequences: -0.38 then +0.38 V, +0.60 then -0.60 V
* The stage around the op-amp is ideal switches with the bootstrapped switch's on-resistance at the
* slow corner. The flash decides in the gap before phi2, so the DAC levels reach the plates 0.5 ns
* after phi2's rise, the switches' turn-on. The next stage's 0.5 pF keeps its charge outside phi2,
* and the outputs are shorted in phi1. Units and parasitics as in benches/opamp.sp.
.param nsub=4 side=9.19 cpar=75f cslice=0.21p cnext=0.5p ron=340 rref=25 vcm=0.55 vrefp=0.85 vrefn=0.25

vdd vdd 0 {vdd}
vcmsrc vcm 0 {vcm}
vdb vdb 0 {vdd}
ibsrc vdb ibias {ibias}
xop inp inn outp outn vcmi vcm ibias vdd 0 opamp

* clock of the plan: phi1 falls at 20.5 ns, phi1e 0.5 ns before it, phi2 rises after the 3.8 ns gap
* at 24.3 ns and falls at 48.8 ns, 1.2 ns before the next phi1; DAC levels 0.5 ns after phi2 rises
.model swm sw vt=0.6 vh=0.05 ron={ron} roff=1e12
vphi1 phi1 0 pulse(0 1.2 0 0.1n 0.1n 20.4n 50n)
vphi1e phi1e 0 pulse(0 1.2 0 0.1n 0.1n 19.9n 50n)
vphi2 phi2 0 pulse(0 1.2 24.3n 0.1n 0.1n 24.4n 50n)
vdac dac 0 pulse(0 1.2 24.8n 0.1n 0.1n 23.9n 50n)

* inputs and codes of the four conversions: -0.38 V (-3), +0.38 V (+3), +0.60 V (+3), -0.60 V (-3)
vinp vinp 0 pwl(0 {vcm-0.19} 49.9n {vcm-0.19} 50n {vcm+0.19} 99.9n {vcm+0.19} 100n {vcm+0.3} 149.9n {vcm+0.3} 150n {vcm-0.3})
vinn vinn 0 pwl(0 {vcm+0.19} 49.9n {vcm+0.19} 50n {vcm-0.19} 99.9n {vcm-0.19} 100n {vcm-0.3} 149.9n {vcm-0.3} 150n {vcm+0.3})
vcode code 0 pwl(0 0 49.9n 0 50n 1.2 149.9n 1.2 150n 0)
vcodeb codeb 0 pwl(0 1.2 49.9n 1.2 50n 0 149.9n 0 150n 1.2)
vrp vrp0 0 {vrefp}
vrn vrn0 0 {vrefn}
rrp vrp0 vrp {rref}
rrn vrn0 vrn {rref}

* a positive code puts the P side's three DAC plates on VREFP and the N side's on VREFN
sdpp dp vrp code 0 swm
sdpn dp vrn codeb 0 swm
sdnp dn vrn code 0 swm
sdnn dn vrp codeb 0 swm

* P side: samples VINP, feeds back to OUTP, sums on INN
s1p b1p vinp phi1 0 swm
s2p b2p vinp phi1 0 swm
s3p b3p vinp phi1 0 swm
s4p b4p vinp phi1 0 swm
sfp b1p outp phi2 0 swm
s2dp b2p dp dac 0 swm
s3dp b3p dp dac 0 swm
s4dp b4p dp dac 0 swm
xc1p sump b1p sky130_fd_pr__cap_mim_m3_1 w={side} l={side} m={nsub}
xc2p sump b2p sky130_fd_pr__cap_mim_m3_1 w={side} l={side} m={nsub}
xc3p sump b3p sky130_fd_pr__cap_mim_m3_1 w={side} l={side} m={nsub}
xc4p sump b4p sky130_fd_pr__cap_mim_m3_1 w={side} l={side} m={nsub}
stp sump vcmi phi1e 0 swm
cpp sump 0 {cpar}
vmp sump inn 0

* N side
s1n b1n vinn phi1 0 swm
s2n b2n vinn phi1 0 swm
s3n b3n vinn phi1 0 swm
s4n b4n vinn phi1 0 swm
sfn b1n outn phi2 0 swm
s2dn b2n dn dac 0 swm
s3dn b3n dn dac 0 swm
s4dn b4n dn dac 0 swm
xc1n sumn b1n sky130_fd_pr__cap_mim_m3_1 w={side} l={side} m={nsub}
xc2n sumn b2n sky130_fd_pr__cap_mim_m3_1 w={side} l={side} m={nsub}
xc3n sumn b3n sky130_fd_pr__cap_mim_m3_1 w={side} l={side} m={nsub}
xc4n sumn b4n sky130_fd_pr__cap_mim_m3_1 w={side} l={side} m={nsub}
stn sumn vcmi phi1e 0 swm
cpn sumn 0 {cpar}
vmn sumn inp 0

* output reset, slice parasitic, and the next stage's load behind its own switch
sor outp outn phi1 0 swm
csp outp 0 {cslice}
csn outn 0 {cslice}
slp outp lp phi2 0 swm
sln outn ln phi2 0 swm
clp lp 0 {cnext}
cln ln 0 {cnext}

.control
set noaskquit
option reltol=1e-4
tran 10p 200n 0 20p
let tran_points = length(time)
echo "tran_points = $&tran_points"

* residue on the load at the end of each phi2; a band of 0.1 % of the step from the
* previous residue; the last time the residue leaves it, from phi2's rise
let res = v(lp) - v(ln)
meas tran fin0 find res at=48.7n
meas tran fin1 find res at=98.7n
meas tran fin2 find res at=148.7n
meas tran fin3 find res at=198.7n
let err1 = abs(res - fin1)
let band1 = 1e-3 * abs(fin1 - fin0)
let err3 = abs(res - fin3)
let band3 = 1e-3 * abs(fin3 - fin2)
* A residue that still moves by more than its band in the last nanosecond of phi2 has not
* settled; it is printed as the whole phase, 24.5 ns.
meas tran pre1 find res at=97.7n
meas tran pre3 find res at=197.7n
if abs(fin1 - pre1) gt band1
  let settle1 = 24.5
else
  meas tran last1 when err1=band1 cross=last from=74.3n to=98.7n
  let settle1 = (last1 - 74.3n) * 1e9
end
if abs(fin3 - pre3) gt band3
  let settle3 = 24.5
else
  meas tran last3 when err3=band3 cross=last from=174.3n to=198.7n
  let settle3 = (last3 - 174.3n) * 1e9
end
echo "residue_v = $&fin0"
echo "residue_v = $&fin1"
echo "residue_v = $&fin2"
echo "residue_v = $&fin3"
echo "settle_ns = $&settle1"
echo "settle_ns = $&settle3"
.endc
.end
