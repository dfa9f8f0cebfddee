* op-amp in the stage's hold phase: supply current, DC gain over the swing, loop gain, noise, margins
* Units of nsub cap_mim_m3_1 sub-units, so that they follow the capacitor corner. cpar and cslice are
* the extracted capdac's summing-node and bottom-plate parasitics plus our estimates for the switches
* and wiring (doc/stage_budget.rst, "The benches").
.param nsub=4 side=9.19 cpar=75f cslice=0.21p cnext=0.5p ron=340 vcm=0.55 gservo=1
.csparam cpar=75f

vdd vdd 0 {vdd}
vcmsrc vcm 0 {vcm}
vdb vdb 0 {vdd}
ibsrc vdb ibias {ibias}
btemp tempc 0 v=temper

xop inp inn outp outn vcmi vcm ibias vdd 0 opamp

* Each summing node is held at DC by a servo through 1 Gohm, which sets the differential
* output to VT and leaves the summing node alone above a few hundred hertz (an inductor in
* its place made every DC point fall back on gmin stepping). INN sums the P side, as in the stage.
vmp sump inn 0
vmn sumn inp 0
vt vt 0 0
eoutd outd 0 outpx outnx 1
eservp servp vcmi vt outd {-gservo/2}
eservn servn vcmi vt outd {gservo/2}
rservp servp sump 1g noisy=0
rservn servn sumn 1g noisy=0
cpp sump 0 {cpar}
cpn sumn 0 {cpar}

* the loop is broken at each output by a probe and a current injection (Middlebrook)
vip outp outpx dc 0 ac 0
vin outn outnx dc 0 ac 0
iip 0 outpx dc 0 ac 0
iin 0 outnx dc 0 ac 0

* load, feedback capacitor and three DAC capacitors with the switches' on-resistance; the
* switches' noise can be turned off to part the op-amp's own hold-phase noise from theirs
.param swnoise=1
cslp outpx 0 {cslice}
csln outnx 0 {cslice}
cldp outpx 0 {cnext}
cldn outnx 0 {cnext}
rfp outpx fbp {ron} noisy={swnoise}
xcfp sump fbp sky130_fd_pr__cap_mim_m3_1 w={side} l={side} m={nsub}
rfn outnx fbn {ron} noisy={swnoise}
xcfn sumn fbn sky130_fd_pr__cap_mim_m3_1 w={side} l={side} m={nsub}
vdacp dacp vcm dc 0 ac 0
vdacn dacn vcm dc 0 ac 0
rd1p dacp d1p {ron} noisy={swnoise}
rd2p dacp d2p {ron} noisy={swnoise}
rd3p dacp d3p {ron} noisy={swnoise}
xcd1p sump d1p sky130_fd_pr__cap_mim_m3_1 w={side} l={side} m={nsub}
xcd2p sump d2p sky130_fd_pr__cap_mim_m3_1 w={side} l={side} m={nsub}
xcd3p sump d3p sky130_fd_pr__cap_mim_m3_1 w={side} l={side} m={nsub}
rd1n dacn d1n {ron} noisy={swnoise}
rd2n dacn d2n {ron} noisy={swnoise}
rd3n dacn d3n {ron} noisy={swnoise}
xcd1n sumn d1n sky130_fd_pr__cap_mim_m3_1 w={side} l={side} m={nsub}
xcd2n sumn d2n sky130_fd_pr__cap_mim_m3_1 w={side} l={side} m={nsub}
xcd3n sumn d3n sky130_fd_pr__cap_mim_m3_1 w={side} l={side} m={nsub}

.control
set noaskquit
option reltol=1e-4

* operating point at zero output
op
let idd_ma = -i(vdd) * 1e3
let vocm_v = (v(outp) + v(outn)) / 2
let vcmi_v = v(vcmi)
let tkelvin = v(tempc) + 273.15
let cu = @c.xcfp.c1[capacitance]
let cu_ff = cu * 1e15
set tk = "$&tkelvin"
set cuv = "$&cu"
echo "idd_ma = $&idd_ma"
echo "vocm_v = $&vocm_v"
echo "vcmi_v = $&vcmi_v"
echo "cu_ff = $&cu_ff"
* op-amp devices
let pair_margin_v = abs(@m.xop.xcore.x1a.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xop.xcore.x1a.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let tail_margin_v = abs(@m.xop.xcore.xt.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xop.xcore.xt.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let gm1_ms = @m.xop.xcore.x1a.msky130_fd_pr__pfet_01v8_lvt[gm] * 1e3
let cc_ff = @c.xop.xcore.xcca.c1[capacitance] * 1e15
set gm1 = "$&gm1_ms"
set cc = "$&cc_ff"
echo "pair_margin_v = $&pair_margin_v"
echo "tail_margin_v = $&tail_margin_v"
echo "gm1_ms = $&gm1_ms"
echo "cc_ff = $&cc_ff"
* end of op-amp devices
* study measures

* input capacitance and feedback factor at 1 MHz, driven from the DAC side (ac1)
alter vdacp acmag = 0.5
alter vdacn acmag = -0.5
ac dec 40 1e4 1e10
alter vdacp acmag = 0
alter vdacn acmag = 0
let cin = imag(i(vmp) / v(sump)) / (2 * pi * frequency)
meas ac cinm find cin at=1e6
let beta = $cuv / (4 * $cuv + cpar + cinm)
let cin_ff = cinm * 1e15
set betav = "$&beta"
set cin = "$&cinm"
echo "cin_ff = $&cin_ff"
echo "beta = $&beta"

* loop gain: voltage injection (ac2), then current injection (ac3)
alter vip acmag = 1
alter vin acmag = -1
ac dec 40 1e4 1e10
alter vip acmag = 0
alter vin acmag = 0
alter iip acmag = 1
alter iin acmag = -1
ac dec 40 1e4 1e10
alter iip acmag = 0
alter iin acmag = 0
let tv = -ac2.v(outp) / ac2.v(outpx)
let ti = -ac3.i(vip) / (ac3.i(vip) + 1)
let tloop = (tv * ti - 1) / (tv + ti + 2)
let tmag = abs(tloop)
let tph = 180 / pi * cph(tloop)
meas ac fcross when tmag=1 fall=1
meas ac phcross find tph at=fcross
let crossover_mhz = fcross / 1e6
let pm_deg = 180 + phcross
set fc = "$&fcross"
echo "crossover_mhz = $&crossover_mhz"
echo "pm_deg = $&pm_deg"

* DC gain over the swing: a sweep of the differential output at tight tolerances, and the
* slope of the output against the op-amp's input difference at nine levels; the output
* common mode at the same levels
option reltol=1e-6 vntol=1e-9 abstol=1e-14
dc vt -0.65 0.65 0.025
option reltol=1e-4 vntol=1e-6 abstol=1e-12
let vout = v(outpx, outnx)
let again = abs(deriv(vout) / deriv(v(inp, inn)))
let vocm_error = abs((v(outpx) + v(outnx)) / 2 - v(vcm)) * 1e3
foreach k 2 8 14 20 26 32 38 44 50
  let gk = again[$k]
  let vk = vout[$k]
  let gain_db = 20 * log10(gk)
  let gain_error_pct = 100 / (gk * $betav)
  let vocm_error_mv = vocm_error[$k]
  echo "gain_db = $&gain_db"
  echo "gain_error_pct = $&gain_error_pct"
  echo "gain_at_v = $&vk"
  echo "vocm_error_mv = $&vocm_error_mv"
end

* noise: the op-amp and the switches in the hold phase at the output, over the stage gain
* of 4, and the sampled kT/C on the summing node with the op-amp's own input capacitance
noise v(outp, outn) vdacp dec 20 1e4 1e10
let hold_v2 = onoise_total^2 / 16
let samp_v2 = 2 * 1.380649e-23 * $tk * (4 * $cuv + cpar + $cin) / (4 * $cuv)^2
let noise_uvrms = sqrt(hold_v2 + samp_v2) * 1e6
let hold_uvrms = sqrt(hold_v2) * 1e6
let samp_uvrms = sqrt(samp_v2) * 1e6
set holdv2 = "$&hold_v2"
echo "hold_noise_uvrms = $&hold_uvrms"
echo "sampled_noise_uvrms = $&samp_uvrms"
echo "noise_uvrms = $&noise_uvrms"

* the op-amp's own part, with the switches noiseless
alterparam swnoise=0
reset
noise v(outp, outn) vdacp dec 20 1e4 1e10
let opamp_v2 = onoise_total^2 / 16
let opamp_uvrms = sqrt(opamp_v2) * 1e6
echo "opamp_noise_uvrms = $&opamp_uvrms"
* ngspice takes the root of a negative number as zero, so a part above the whole is said in words
if opamp_v2 gt $holdv2
  echo "switch_noise_uvrms = none, the op-amp's part exceeds the hold noise"
else
  let switch_uvrms = sqrt($holdv2 - opamp_v2) * 1e6
  echo "switch_noise_uvrms = $&switch_uvrms"
end

* op-amp devices
* alpha and delta of the plan's noise budget: hold noise alpha 2kT / (16 beta Cc),
* crossover delta beta gm1 / (2 pi Cc)
let alpha = opamp_v2 * 16 * $betav * $cc * 1e-15 / (2 * 1.380649e-23 * $tk)
let delta = 2 * pi * $fc * $cc * 1e-15 / ($betav * $gm1 * 1e-3)
echo "alpha = $&alpha"
echo "delta = $&delta"
* end of op-amp devices
.endc
.end
