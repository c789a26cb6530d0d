* threshold: trip point of the calibration loop from above and from below, with mismatch
.include ../cells/bias.spice
.include ../cells/peak_detector.spice
.include ../cells/comparator.spice

.param vdd=1.8 vref=1.2
.param amp=1.2 step=0.13 tenv=1.5n cm_per_swing=-0.4
.param lo_dc={vdd - 0.55}

* Supplies and references
vdd vdd 0 {vdd}
iref vdd ibias 10u
vref vref_src 0 {vref}
rref vref_src vref 1k
ven en 0 {vdd}
vdone done 0 0

* Clock as in the loop
* It starts high, so the core starts in reset, and falls once at 5 ns as for the decision before.
* The code steps on the rising edge at 30 ns and the comparator decides on the falling edge at
* 55 ns, 25 ns later.
vclk clk_src 0 pulse({vdd} 0 5n 1n 1n 24n 50n)
rclk clk_src clk 50

* Tank
* The differential peak of the sources is amp + step until the code step at 30.5 ns, then settles
* to amp with the tank's own envelope time constant. The tank's common mode moves against the swing,
* as the pairs' gate-source voltages follow the tail current. Each source sits behind 300 ohm.
benv env 0 v = {amp} + {step} * exp(-max(time - 30.5n, 0) / {tenv})
bcm cm 0 v = {lo_dc} + {cm_per_swing} * (v(env) - {amp} - {step})
blop lop_src 0 v = v(cm) + v(env) / 2 * sin(6.283185307 * 2.44e9 * time)
blon lon_src 0 v = v(cm) - v(env) / 2 * sin(6.283185307 * 2.44e9 * time)
rlop lop_src lop 300
rlon lon_src lon 300

* Detector and comparator as in the loop
xbias ibias nbias pbias vcm vg vbk en 0 eni vdd 0 bias
xdet lop lon vref det ref nbias en vdd 0 peak_detector
xcmp det ref clk en done pbias cmp vdd 0 comparator
ccmp cmp 0 10f

* Start the output latch low
.ic v(xcmp.q)=0 v(xcmp.qb)={vdd}

.csparam vddv={vdd}
.csparam largest_step={step}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option reltol=1e-4
save v(det) v(ref) v(cmp) v(lop) v(lon)

* Average DET - REF over five LO periods up to the decision
let decide = 55.5n
let window_start = decide - 5 / 2.44e9
let run_end = 58n

* Keep every result in the constant plot
* A failed measure keeps its old value, so each one starts from 1e3 and is checked.
let step_size = largest_step
let step_try = 0
let amp_try = 0
let gap_meas = 0
let cmp_try = 0
let flip_low = 1.19
let flip_high = 1.25
let gap_flip_low = 0
let gap_flip_high = 0
let cmp_low = 1
let cmp_high = 0
let tries = 0
let halving = 0
let amp_above = 0
let offset_gap = 0
let below_low = 0
let below_high = 0
let gap_below_low = 0
let gap_below_high = 0
let amp_below = 0
let amp_scale_source = 0

* Bracket the flip approached from above, the case of a cleared bit
let step_try = step_size
alterparam step=$&step_try
while cmp_low gt 0.5 and tries lt 4
  alterparam amp=$&flip_low
  reset
  tran 20p $&run_end 0 20p
  let cmp_low = v(cmp)[length(time) - 1] / vddv
  let gap = v(det) - v(ref)
  let gap_meas = 1e3
  meas tran gap_meas avg gap from=$&window_start to=$&decide
  let gap_flip_low = gap_meas
  if cmp_low gt 0.5
    let flip_high = flip_low
    let flip_low = flip_low - 0.04
  end
  let tries = tries + 1
end
let tries = 0
while cmp_high lt 0.5 and tries lt 4
  alterparam amp=$&flip_high
  reset
  tran 20p $&run_end 0 20p
  let cmp_high = v(cmp)[length(time) - 1] / vddv
  let gap = v(det) - v(ref)
  let gap_meas = 1e3
  meas tran gap_meas avg gap from=$&window_start to=$&decide
  let gap_flip_high = gap_meas
  if cmp_high lt 0.5
    let flip_low = flip_high
    let flip_high = flip_high + 0.04
  end
  let tries = tries + 1
end
if cmp_low gt 0.5 or cmp_high lt 0.5 or abs(gap_flip_low) gt 1 or abs(gap_flip_high) gt 1
  echo threshold: no flip bracketed from above
  quit 1
end

* Halve the bracket six times
while halving lt 6
  let amp_try = (flip_low + flip_high) / 2
  alterparam amp=$&amp_try
  reset
  tran 20p $&run_end 0 20p
  let cmp_try = v(cmp)[length(time) - 1] / vddv
  let gap = v(det) - v(ref)
  let gap_meas = 1e3
  meas tran gap_meas avg gap from=$&window_start to=$&decide
  if abs(gap_meas) gt 1
    echo threshold: decision measure failed
    quit 1
  end
  if cmp_try gt 0.5
    let flip_high = amp_try
    let gap_flip_high = gap_meas
  else
    let flip_low = amp_try
    let gap_flip_low = gap_meas
  end
  let halving = halving + 1
end
let amp_above = (flip_low + flip_high) / 2
let offset_gap = (gap_flip_low + gap_flip_high) / 2
wrdata threshold_tank.txt v(lop) v(lon)
let amp_scale_source = amp_try + step_size

* Approach from below, the case of a kept bit
* Two runs 10 mV either side of the flip from above must bracket the flip again. The trip point
* is where DET - REF at the decision reaches the comparator's offset found from above.
let step_try = -step_size
alterparam step=$&step_try
let below_low = amp_above - 0.01
let below_high = amp_above + 0.01
let cmp_low = 1
let cmp_high = 0
let tries = 0
while (cmp_low gt 0.5 or cmp_high lt 0.5) and tries lt 3
  alterparam amp=$&below_low
  reset
  tran 20p $&run_end 0 20p
  let cmp_low = v(cmp)[length(time) - 1] / vddv
  let gap = v(det) - v(ref)
  let gap_meas = 1e3
  meas tran gap_meas avg gap from=$&window_start to=$&decide
  let gap_below_low = gap_meas
  alterparam amp=$&below_high
  reset
  tran 20p $&run_end 0 20p
  let cmp_high = v(cmp)[length(time) - 1] / vddv
  let gap = v(det) - v(ref)
  let gap_meas = 1e3
  meas tran gap_meas avg gap from=$&window_start to=$&decide
  let gap_below_high = gap_meas
  if cmp_low gt 0.5
    let below_low = below_low - 0.02
  end
  if cmp_high lt 0.5
    let below_high = below_high + 0.02
  end
  let tries = tries + 1
end
if cmp_low gt 0.5 or cmp_high lt 0.5 or abs(gap_below_low) gt 1 or abs(gap_below_high) gt 1
  echo threshold: no flip bracketed from below
  quit 1
end
let amp_below = below_low + (offset_gap - gap_below_low) * (below_high - below_low) / (gap_below_high - gap_below_low)

* Report in source amplitude, the post script scales to the tank swing
print amp_scale_source amp_above amp_below offset_gap step_size
.endc
.end
