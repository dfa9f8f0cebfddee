* Trip-point bench of a flash comparator, included by offset.sp and offset75.sp after
* they set thr and full and place the comparator as xdut. With full = 0 the bench runs
* only the coarse pass and prints only offset_mv.

* The clock runs at twice the stage's rate, a 25 ns period; each phase is still ten
* times as long as the comparator's resets.
.param vcm=0.55 first={thr - 35m} step=10m periods=8 wobble=0
.param period=25n sample={period / 2 - 1n}
* At the default reltol of 1e-3 the trip point moves by a mV or two with the time
* steps, as wide as the decision band we measure.
.option reltol=1e-4
.csparam mismatch={MC_MM_SWITCH}
.csparam full={full}
.csparam thr={thr}
.csparam vddv={vdd}
.csparam period={period}

vdd vdd 0 {vdd}
vss vss 0 0
vrefp refp 0 0.85
vrefn refn 0 0.25
rrefp refp vrefp 25
rrefn refn vrefn 25

* clocks: PHI1 from 0.5 ns, PHI1E falling 0.5 ns before it, PHI2 0.9 ns after PHI1,
* STROBE 0.8 ns after PHI2, both until 0.9 ns before the next PHI1
vphi1 phi1 0 pulse(0 {vdd} 0.45n 0.1n 0.1n {period / 2 - 1.1n} {period})
vphi1e phi1e 0 pulse(0 {vdd} 0.45n 0.1n 0.1n {period / 2 - 1.6n} {period})
vphi2 phi2 0 pulse(0 {vdd} {period / 2 + 0.45n} 0.1n 0.1n {period / 2 - 1.1n} {period})
vstrobe strobe 0 pulse(0 {vdd} {period / 2 + 1.25n} 0.1n 0.1n {period / 2 - 1.9n} {period})

* differential ramp around vcm, at first on the first sample; wobble adds -+ its value
* in alternate periods
vin ramp 0 pwl(0 {first - step} {period + sample} {first} {(periods + 1) * period} {first + step * (periods * period - sample) / period})
vwobble vin ramp pulse({-wobble} {wobble} 0 0.5n 0.5n {period - 0.5n} {2 * period})
vcm cm 0 {vcm}
einp inp cm vin 0 0.5
einn inn cm vin 0 -0.5

* bootstrapped input lines, each with the 350 fF of an MDAC unit on its own switch
xbp inp bpout phi1 gp vdd vss bootstrap
cbp bpout 0 350f
xbn inn bnout phi1 gn vdd vss bootstrap
cbn bnout 0 350f

* the comparator's outputs, loaded as the shuffler's gates would
coutp outp 0 5f
coutn outn 0 5f
cdone done 0 5f

.control
set noaskquit
let half = vddv / 2
let trips = vector(3)
let delays = vector(4) + 1000

* passes: a coarse ramp of 8 samples in 10 mV steps over the threshold +- 35 mV;
* without mismatch then 25 samples in 0.5 mV steps over that trip point +- 6 mV, and
* 25 in 1 mV steps over the fine trip point +- 12 mV with the input common mode 10 mV up.
* A simulation costs about the same for each period, whatever its length, so the
* passes are as short as their resolution allows.
* A pass that doesn't start low and end high keeps a trip point 1 V away, which fails.
let pass = 0
let passes = 3
let coarse = (mismatch gt 0) + (full eq 0)
if coarse > 0
  let passes = 1
end
let first = thr - 35m
let step = 10m
let count = 8
while pass < passes
  if pass = 1
    let first = trips[0] - 6m
    let step = 0.5m
    let count = 25
  end
  if pass = 2
    let first = trips[1] - 12m
    let step = 1m
    alterparam vcm = 0.56
  end
  if pass > 0
    alterparam first = $&first
    alterparam step = $&step
    alterparam periods = $&count
    reset
  end
  let stop = (count + 1) * period
  tran 50p $&stop 0 1n

  * decisions of every period after the first, read just before STROBE falls
  * Near its trip point a noiseless latch decides either way within a band that the
  * simulator's tolerances set, so the trip point comes from the count of high
  * decisions, which is the middle of that band.
  let k = 0
  let highs = 0
  let firstlevel = 1
  let lastlevel = 0
  while k < count
    let tread = (k + 2) * period - 1n
    meas tran level find v(outp) at=$&tread
    let high = level gt half
    let highs = highs + high
    if k = 0
      let firstlevel = high
    end
    let lastlevel = high
    let k = k + 1
  end
  let trips[pass] = thr + 1
  if firstlevel = 0
    if lastlevel = 1
      let trips[pass] = first + step * (count - highs - 0.5)
    end
  end
  let pass = pass + 1
end

* after one period to settle, four at the fine trip point - 1, + 1, - 1 and + 1 mV, without
* mismatch. A period whose decision is wrong or whose DONE never rises keeps 1 us.
if passes = 3
  let centre = trips[1]
  alterparam first = $&centre
  alterparam step = 0
  alterparam periods = 4
  alterparam vcm = 0.55
  alterparam wobble = 1m
  reset
  let stop = 5 * period
  tran 20p $&stop 0 50p
  let k = 0
  let even = 0
  while k < 4
    let tstrobe = (k + 1.5) * period + 1.3n
    let tend = (k + 2) * period
    let tread = (k + 2) * period - 1n
    let tdone = 1
    meas tran tdone when v(done)=$&half rise=1 from=$&tstrobe to=$&tend
    meas tran level find v(outp) at=$&tread
    let wrong = abs((level gt half) - even)
    let delays[k] = (tdone - tstrobe) * 1e9
    if wrong > 0.5
      let delays[k] = 1000
    end
    let even = 1 - even
    let k = k + 1
  end
end

* results, in the const plot that holds trips and delays
setplot const
let offset_mv = (trips[0] - thr) * 1000
if passes = 1
  print offset_mv
else
  let centred = abs(trips[1] - thr)
  let shifted = abs(trips[2] - thr)
  let threshold_error_mv = (centred + shifted + abs(centred - shifted)) / 2 * 1000
  let decision_ns = vecmax(delays)
  print offset_mv threshold_error_mv decision_ns
end
.endc
