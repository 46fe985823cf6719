Bias start-up after supply step, supply ramp and enable cycle

* battery behind its source impedance
.param settled=0 tsupply=1u trise=10n
Vbat vbat 0 PWL(0 {settled*vdd} {tsupply} {settled*vdd} {tsupply+trise} {vdd})
Rbat vbat avdd 0.1

* enable from the VIO domain
.param toff=1 ton=1.1
Ven ven 0 PWL(0 {vio} {toff} {vio} {toff+10n} 0 {ton} 0 {ton+10n} {vio})
Ren ven en 200

* bias generator with its own supply sensed
Vown avdd avdd_bias 0
Xdut avdd_bias 0 en ib1 ib2 ib3 ib4 ib5 celda_bias

* diode-connected PMOS loads as in each block
Vsense avdd load1 0
XL1 ib1 ib1 load1 load1 sg13_hv_pmos w=4u l=2u
XL2 ib2 ib2 avdd avdd sg13_hv_pmos w=4u l=2u
XL3 ib3 ib3 avdd avdd sg13_hv_pmos w=4u l=2u
XL4 ib4 ib4 avdd avdd sg13_hv_pmos w=4u l=2u
XL5 ib5 ib5 avdd avdd sg13_hv_pmos w=4u l=2u
XC1 ib1 0 cparasitic c=50f
XC2 ib2 0 cparasitic c=50f
XC3 ib3 0 cparasitic c=50f
XC4 ib4 0 cparasitic c=50f
XC5 ib5 0 cparasitic c=50f

* The hint steers the operating point of the enable cycle to the running state, so the
* reference current does not depend on the start-up device. At zero supply it has no effect.
.nodeset v(xdut.ng)=1.4 v(xdut.pg)=1.6

.control
set num_threads=1
let failed_us = 0

* run the enable cycle from a settled supply
alterparam settled=1
alterparam toff=30u
alterparam ton=50u
reset
tran 10n 90u 0 20n
let n = length(time)
let index = vector(n)
let ib = i(vsense)
let window = (time ge 25u) and (time le 30u)
let ib_ref = mean(ib * window) / mean(window)
let idd = mean(i(vown) * window) / mean(window)
let window = time ge 85u
let ib_end = mean(ib * window) / mean(window)
let window = (time ge 48u) and (time le 50u)
let ib_off = vecmax(ib * window)

* reject a reference outside the design range
let reference_ok = (ib_ref gt 6u) and (ib_ref lt 14u)
if reference_ok = 0
  echo "reference current out of range"
  let failed_us = 1060
end

* find enable rising through 0.6 V
let last_below = vecmax((v(en) lt 0.6) * (index + 1))
let i = last_below - 1
let cycle_en_t50 = time[i] + (0.6 - v(en)[i]) * (time[i+1] - time[i]) / (v(en)[i+1] - v(en)[i])

* find the last rise of the output through 90%
let threshold = 0.9 * ib_ref
let last_below = vecmax((ib lt threshold) * (index + 1))
let cycle_ok = (last_below gt 0) and (last_below lt n) and (ib_off lt 0.05 * ib_ref)
let cycle_ok = cycle_ok and (abs(ib_end - ib_ref) lt 0.1 * ib_ref)
if cycle_ok
  let i = last_below - 1
  let cycle_bias_t90 = time[i] + (threshold - ib[i]) * (time[i+1] - time[i]) / (ib[i+1] - ib[i])
  let cycle_start = cycle_bias_t90 - cycle_en_t50
else
  echo "enable cycle did not power down or restart"
  let cycle_bias_t90 = 90u
  let cycle_start = 90u
end
set cycle_en_t50_us = "$&cycle_en_t50"
set cycle_bias_t90_us = "$&cycle_bias_t90"
set cycle_start_us = "$&cycle_start"
set ib_ref_ua = "$&ib_ref"
set idd_ua = "$&idd"

* run the 10 ns supply step
alterparam settled=0
alterparam toff=1
alterparam ton=1.1
alterparam tsupply=1u
alterparam trise=10n
reset
tran 10n 60u 0 20n
let n = length(time)
let index = vector(n)
let ib = i(vsense)
let vfinal = v(avdd)[n-1]
let ib_end = mean(ib * (time ge 55u)) / mean(time ge 55u)
let last_below = vecmax((v(avdd) lt 0.9 * vfinal) * (index + 1))
let i = last_below - 1
let step_avdd_t90 = time[i] + (0.9 * vfinal - v(avdd)[i]) * (time[i+1] - time[i]) / (v(avdd)[i+1] - v(avdd)[i])
let threshold = 0.9 * $ib_ref_ua
let last_below = vecmax((ib lt threshold) * (index + 1))
let step_ok = (last_below gt 0) and (last_below lt n) and (abs(ib_end - $ib_ref_ua) lt 0.1 * $ib_ref_ua)
if step_ok
  let i = last_below - 1
  let step_bias_t90 = time[i] + (threshold - ib[i]) * (time[i+1] - time[i]) / (ib[i+1] - ib[i])
  let step_start = step_bias_t90 - step_avdd_t90
else
  echo "bias did not start after the supply step"
  let step_bias_t90 = 60u
  let step_start = 60u
end
set step_avdd_t90_us = "$&step_avdd_t90"
set step_bias_t90_us = "$&step_bias_t90"
set step_start_us = "$&step_start"

* run the 1 ms supply ramp
alterparam trise=1m
reset
tran 100n 1.06m 0 500n
let n = length(time)
let index = vector(n)
let ib = i(vsense)
let vfinal = v(avdd)[n-1]
let ib_end = mean(ib * (time ge 1.05m)) / mean(time ge 1.05m)
let last_below = vecmax((v(avdd) lt 0.9 * vfinal) * (index + 1))
let i = last_below - 1
let ramp_avdd_t90 = time[i] + (0.9 * vfinal - v(avdd)[i]) * (time[i+1] - time[i]) / (v(avdd)[i+1] - v(avdd)[i])
let threshold = 0.9 * $ib_ref_ua
let last_below = vecmax((ib lt threshold) * (index + 1))
let ramp_ok = (last_below gt 0) and (last_below lt n) and (abs(ib_end - $ib_ref_ua) lt 0.1 * $ib_ref_ua)
if ramp_ok
  let i = last_below - 1
  let ramp_bias_t90 = time[i] + (threshold - ib[i]) * (time[i+1] - time[i]) / (ib[i+1] - ib[i])
  let ramp_start = ramp_bias_t90 - ramp_avdd_t90
else
  echo "bias did not start during the supply ramp"
  let ramp_bias_t90 = 1.06m
  let ramp_start = 1.06m
end

* take the worst case, zero when the bias was already up
let step_avdd_t90_us = $step_avdd_t90_us * 1e6
let step_bias_t90_us = $step_bias_t90_us * 1e6
let ramp_avdd_t90_us = ramp_avdd_t90 * 1e6
let ramp_bias_t90_us = ramp_bias_t90 * 1e6
let cycle_en_t50_us = $cycle_en_t50_us * 1e6
let cycle_bias_t90_us = $cycle_bias_t90_us * 1e6
let worst = $step_start_us
let worst = (ramp_start gt worst) * ramp_start + (ramp_start le worst) * worst
let worst = ($cycle_start_us gt worst) * $cycle_start_us + ($cycle_start_us le worst) * worst
let start_us = (worst gt 0) * worst * 1e6
let start_us = (failed_us gt start_us) * failed_us + (failed_us le start_us) * start_us
let ib_ua = $ib_ref_ua * 1e6
let idd_ua = $idd_ua * 1e6
print step_avdd_t90_us step_bias_t90_us ramp_avdd_t90_us ramp_bias_t90_us
print cycle_en_t50_us cycle_bias_t90_us ib_ua idd_ua start_us
.endc
.end
