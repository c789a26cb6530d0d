* threshold: swing at which the comparator flips, with mismatch
.include ../cells/bias.spice
.include ../cells/peak_detector.spice
.include ../cells/comparator.spice

.param vdd=1.8
.param amp=1.2 clocked=1
.param lo_dc={vdd - 0.55}

* Supplies and references
vdd vdd 0 {vdd}
iref vdd ibias 10u
vref vref_src 0 1.2
rref vref_src vref 1k
ven en 0 {vdd}
vdone done 0 0

* Clock
* It starts high, so the core starts in reset, and falls at 25 and 75 ns.
* With clocked=0 it stays high and the hold nodes settle without kicks.
vclk clk_src 0 pulse({vdd} {vdd * (1 - clocked)} 25n 1n 1n 24n 50n)
rclk clk_src clk 50

* Tank
* amp is the differential peak of the sources, each behind the tank's 300 ohm a side
vlop lop_src 0 sin({lo_dc} {amp / 2} 2.44g)
vlon lon_src 0 sin({lo_dc} {-amp / 2} 2.44g)
rlop lop_src lop 300
rlon lon_src lon 300

* Detector and comparator as in the loop
xbias ibias nbias pbias vcm vg en vdd 0 bias
xdet lop lon vref det ref nbias en vdd 0 peak_detector
xcmp det ref clk en done pbias cmp vdd 0 comparator
ccmp cmp 0 10f

* Start the output latch low
.ic v(xcmp.q)=0 v(xcmp.qb)={vdd}

.csparam vddv={vdd}
.csparam mismatch_on={MC_MM_SWITCH}
.csparam mismatch_nfet={sw_mm_vth0_sky130_fd_pr__nfet_01v8}
.csparam mismatch_nfet_lvt={sw_mm_vth0_sky130_fd_pr__nfet_01v8_lvt}
.csparam mismatch_pfet={sw_mm_vth0_sky130_fd_pr__pfet_01v8}
.csparam mismatch_pfet_lvt={sw_mm_vth0_sky130_fd_pr__pfet_01v8_lvt}
.csparam mismatch_res={sw_mm_sky130_fd_pr__res_high_po}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option reltol=1e-4
save v(det) v(ref) v(cmp) v(lop) v(lon)

* Average DET - REF over five LO periods up to the second falling clock edge
* The settled runs, without the clock, take the same window 20 ns earlier.
let decide = 75.5n
let window_start = decide - 5 / 2.44e9
let run_end = 78n
let settle_end = 58n
let settle_window_end = decide - 20n
let settle_window_start = window_start - 20n

* Keep every result in the constant plot
* A failed measure keeps its old value, so each one starts from 1e3 and is checked.
let amp_low = 1.16
let amp_high = 1.28
let amp_try = 0
let gap_meas = 0
let cmp_try = 0
let gap_side0 = 0
let gap_side1 = 0
let amp_nominal = 0
let amp_settled = 0
let slope = 0
let pass = 0
let flip_low = 0
let flip_high = 0
let gap_flip_low = 0
let gap_flip_high = 0
let cmp_low = 1
let cmp_high = 0
let tries = 0
let step = 0
let amp_last = 0
let gap_last = 0

* Keep the kit's mismatch coefficients, the .csparam copies change with each reset
let keep_nfet = mismatch_nfet
let keep_nfet_lvt = mismatch_nfet_lvt
let keep_pfet = mismatch_pfet
let keep_pfet_lvt = mismatch_pfet_lvt
let keep_res = mismatch_res
let keep_on = mismatch_on
let decision_slope = 0
let amp_flip = 0
let amp_decision = 0

* Settle without the clock at two swings, first the nominal circuit, then the sample
* The run's header sets MC_MM_SWITCH again after the deck, so the nominal pass zeroes
* each device family's mismatch coefficient instead. Without mismatch it is left out.
alterparam clocked=0
if keep_on eq 0
  let pass = 1
end
while pass lt 2
  if pass eq 0
    alterparam sw_mm_vth0_sky130_fd_pr__nfet_01v8=0
    alterparam sw_mm_vth0_sky130_fd_pr__nfet_01v8_lvt=0
    alterparam sw_mm_vth0_sky130_fd_pr__pfet_01v8=0
    alterparam sw_mm_vth0_sky130_fd_pr__pfet_01v8_lvt=0
    alterparam sw_mm_sky130_fd_pr__res_high_po=0
  else
    alterparam sw_mm_vth0_sky130_fd_pr__nfet_01v8=$&keep_nfet
    alterparam sw_mm_vth0_sky130_fd_pr__nfet_01v8_lvt=$&keep_nfet_lvt
    alterparam sw_mm_vth0_sky130_fd_pr__pfet_01v8=$&keep_pfet
    alterparam sw_mm_vth0_sky130_fd_pr__pfet_01v8_lvt=$&keep_pfet_lvt
    alterparam sw_mm_sky130_fd_pr__res_high_po=$&keep_res
  end
  foreach side 0 1
    let amp_try = amp_low + $side * (amp_high - amp_low)
    alterparam amp=$&amp_try
    reset
    tran 20p $&settle_end 0 10p
    let gap = v(det) - v(ref)
    let gap_meas = 1e3
    meas tran gap_meas avg gap from=$&settle_window_start to=$&settle_window_end
    if abs(gap_meas) gt 1
      echo threshold: settled measure failed
      quit 1
    end
    let gap_side$side = gap_meas
  end
  let slope = (gap_side1 - gap_side0) / (amp_high - amp_low)
  if pass eq 0
    let amp_nominal = amp_low - gap_side0 / slope
  else
    let amp_settled = amp_low - gap_side0 / slope
  end
  if keep_on eq 0
    let amp_nominal = amp_settled
  end
  let pass = pass + 1
end
wrdata threshold_tank.txt v(lop) v(lon)
print amp_high

* Bracket the flip with the clock running
alterparam clocked=1
let flip_low = amp_settled - 0.02
let flip_high = amp_settled + 0.02
while cmp_low gt 0.5 and tries lt 4
  alterparam amp=$&flip_low
  reset
  tran 20p $&run_end 0 10p
  let cmp_low = v(cmp)[length(time) - 1] / vddv
  let gap = v(det) - v(ref)
  let gap_meas = 1e3
  meas tran gap_meas avg gap from=$&window_start to=$&decide
  let gap_flip_low = gap_meas
  if cmp_low gt 0.5
    let flip_high = flip_low
    let flip_low = flip_low - 0.03
  end
  let tries = tries + 1
end
let tries = 0
while cmp_high lt 0.5 and tries lt 4
  alterparam amp=$&flip_high
  reset
  tran 20p $&run_end 0 10p
  let cmp_high = v(cmp)[length(time) - 1] / vddv
  let gap = v(det) - v(ref)
  let gap_meas = 1e3
  meas tran gap_meas avg gap from=$&window_start to=$&decide
  let gap_flip_high = gap_meas
  if cmp_high lt 0.5
    let flip_low = flip_high
    let flip_high = flip_high + 0.03
  end
  let tries = tries + 1
end
if cmp_low gt 0.5 or cmp_high lt 0.5 or abs(gap_flip_low) gt 1 or abs(gap_flip_high) gt 1
  echo threshold: no flip bracketed
  quit 1
end
let decision_slope = (gap_flip_high - gap_flip_low) / (flip_high - flip_low)

* Halve the bracket six times
let amp_last = flip_low
let gap_last = gap_flip_low
while step lt 6
  let amp_try = (flip_low + flip_high) / 2
  alterparam amp=$&amp_try
  reset
  tran 20p $&run_end 0 10p
  let cmp_try = v(cmp)[length(time) - 1] / vddv
  let gap = v(det) - v(ref)
  let gap_meas = 1e3
  meas tran gap_meas avg gap from=$&window_start to=$&decide
  if abs(gap_meas) gt 1
    echo threshold: decision measure failed
    quit 1
  end
  let amp_last = amp_try
  let gap_last = gap_meas
  if cmp_try gt 0.5
    let flip_high = amp_try
  else
    let flip_low = amp_try
  end
  let step = step + 1
end
let amp_flip = (flip_low + flip_high) / 2
let amp_decision = amp_last - gap_last / decision_slope

* Report in source amplitude, the post script scales to the tank swing
print amp_nominal amp_settled amp_decision amp_flip slope decision_slope
.endc
.end
