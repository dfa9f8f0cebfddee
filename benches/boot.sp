bootstrap switch: on-resistance, gate drive, device stress, turn-on and turn-off
* Two copies of the cell share the input and the control. xdyn drives the
* 350 fF load of a feedback switch; xron has its far side held 10 mV below
* the input, so that its current gives the on-resistance.
* Each 50 ns period is 26 ns off and 24 ns on. The input steps from 0.2 to
* 0.9 V in 0.1 V steps, then jumps to 0.2 V and back to 0.9 V, so that the
* last turn-on starts with the load 0.7 V below the input.

vdd vdd 0 {vdd}
vss vss 0 0
von on 0 pulse(0 {vdd} 26n 0.1n 0.1n 23.9n 50n)
vin in 0 pwl(0 0.2 55n 0.2 56n 0.3 105n 0.3 106n 0.4 155n 0.4 156n 0.5
+ 205n 0.5 206n 0.6 255n 0.6 256n 0.7 305n 0.7 306n 0.8 355n 0.8 356n 0.9
+ 405n 0.9 406n 0.2 455n 0.2 456n 0.9)

xdyn in out on gdyn vdd vss bootstrap
cload out 0 350f

xron in outr on gron vdd vss bootstrap
vron outr in dc -10m

.ic v(out)=0.2

.control
set noaskquit
tran 10p 500n
let vddv = v(vdd)[0]
let vgs = v(gdyn) - v(in)
let vmin = (v(in) + v(out) - abs(v(in) - v(out))) / 2
let vgsoff = vmin - v(gdyn)

* period by period: gate drive, turn-on time, on-resistance, off margin
* Each result starts at a failing value, so that a measure that finds nothing fails its row.
let ton = vector(10)
let vgsmin = vector(10)
let ron = vector(10)
let offmin = vector(10)
let k = 0
while k < 10
  let t0 = k * 50n
  let trise = t0 + 26.05n
  let tlate = t0 + 49.9n
  let tsettle = t0 + 27.05n
  let tbefore = t0 + 25n
  let vgsend = 0
  let tcross = 1
  let vgslow = 0
  let iend = 1p
  let offend = -1
  meas tran vgsend find vgs at=$&tlate
  let thr = 0.9 * vgsend
  meas tran tcross when vgs=$&thr rise=1 from=$&trise to=$&tlate
  let ton[k] = tcross - trise
  meas tran vgslow min vgs from=$&tsettle to=$&tlate
  let vgsmin[k] = vgslow
  meas tran iend find i(vron) at=$&tlate
  let ron[k] = 10m / abs(iend)
  meas tran offend find vgsoff at=$&tbefore
  let offmin[k] = offend
  let k = k + 1
end

* every pair of terminals of every device of xdyn, from the schematic
* A pair whose net is missing keeps 1 kV and fails the row.
let stress = 0
set na = ( xdyn.bot xdyn.bot xdyn.bot xdyn.bot xdyn.bot xdyn.bot xdyn.bot xdyn.bot xdyn.bot xdyn.bot xdyn.bot xdyn.bot xdyn.casc xdyn.casc xdyn.casc xdyn.casc gdyn gdyn gdyn gdyn gdyn in in on on on on xdyn.onb xdyn.onb xdyn.onb xdyn.onb xdyn.ond xdyn.ond xdyn.top xdyn.top vdd vdd xdyn.xg )
set nb = ( xdyn.casc gdyn in on xdyn.onb xdyn.ond out xdyn.top vdd vss xdyn.xg xdyn.xrs gdyn xdyn.onb vdd vss in out xdyn.top vdd xdyn.xg xdyn.ond out xdyn.onb vdd vss xdyn.xrs xdyn.ond vdd vss xdyn.xg vdd vss vdd xdyn.xg xdyn.xg xdyn.xrs xdyn.xrs )
let i = 1
let n = 38
while i <= n
  let s = 1k
  let s = vecmax(abs(v($na[$&i]) - v($nb[$&i])))
  if s > stress
    let stress = s
  end
  let i = i + 1
end

let ron_ohm = vecmax(ron)
let vgs_ratio = vecmin(vgsmin) / vddv
let stress_v = stress
let ton_ns = vecmax(ton) * 1e9
let off_margin_v = vecmin(offmin)
print ron_ohm vgs_ratio stress_v ton_ns off_margin_v
.endc
.end
