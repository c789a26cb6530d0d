* Bank search and LO on the picked code
* A deck includes this inside its .control block after its own save and stop lines, with
* search_start, segment, settled, run_end, start_bank, pushing and vddv as .csparam values and
* search_mode set (0 band centre, 1 low edge, 2 high edge). It saves v(xdut.lop), v(xdut.lon)
* and v(tail0) to v(tail3) and drives the bank pins from vbank0 to vbank2, set to start_bank.

* Set the pauses
let search_stop1 = search_start + segment
let search_stop2 = search_start + 2 * segment
let search_stop3 = search_start + 3 * segment
let search_stop4 = search_start + 4 * segment
stop when time=$&search_start
stop when time=$&search_stop1
stop when time=$&search_stop2
stop when time=$&search_stop3
stop when time=$&search_stop4
stop when time=$&settled
option klu
tran 10p $&run_end 0 10p

* Pick the target
* Calibrating on a code other than the one held during the search moves the tail code, and the LO
* by 4 to 10 MHz per bank step, up for a lower code, so every comparison below uses the LO predicted
* with pushing per bank step. The deck sets pushing to 0 where the tail code is forced.
let band_low = 2.40e9
let band_high = 2.48e9
let band_centre = 2.44e9
let bank_target = band_centre
if search_mode eq 1
  let bank_target = band_low + 10e6
end
if search_mode eq 2
  let bank_target = band_high - 10e6
end

* Keep each bank bit whose predicted LO stays above the target, MSB first
* A higher code adds capacitance, so the LO falls as the code rises. Each code's LO is kept for
* the choice below.
let bank_code = 0
let search_step = 0
let lo_code0 = 0
let lo_code1 = 0
let lo_code2 = 0
let lo_code3 = 0
let lo_code4 = 0
let lo_code5 = 0
let lo_code6 = 0
let lo_code7 = 0
foreach bit 4 2 1
  let trial = bank_code + $bit
  let bank_bit2 = floor(trial / 4)
  let bank_bit1 = floor(trial / 2) - 2 * bank_bit2
  let bank_bit0 = trial - 2 * floor(trial / 2)
  let bank_pin0 = vddv * bank_bit0
  let bank_pin1 = vddv * bank_bit1
  let bank_pin2 = vddv * bank_bit2
  alter vbank0 dc = $&bank_pin0
  alter vbank1 dc = $&bank_pin1
  alter vbank2 dc = $&bank_pin2
  resume
  let search_step = search_step + 1
  let segment_stop = search_start + search_step * segment
  let segment_start = segment_stop - 10n
  let vlo = v(xdut.lop) - v(xdut.lon)
  meas tran search_first when vlo=0 rise=1 from=$&segment_start to=$&segment_stop
  meas tran search_last when vlo=0 rise=21 from=$&segment_start to=$&segment_stop
  let search_lo = 20 / (search_last - search_first)
  let lo_code$&trial = search_lo
  echo bank search: code $&trial at $&search_lo Hz
  if search_lo + pushing * (start_bank - trial) gt bank_target
    let bank_code = trial
  end
end

* Take the two codes either side of the target
* The binary search has measured both, except code 0 when every bit was dropped, which the fourth
* segment measures.
let code_above = bank_code
if code_above gt 6
  let code_above = 6
end
let fourth_used = 0
if lo_code0 eq 0 and code_above eq 0
  alter vbank0 dc = 0
  alter vbank1 dc = 0
  alter vbank2 dc = 0
  resume
  let segment_start = search_stop4 - 10n
  let vlo = v(xdut.lop) - v(xdut.lon)
  meas tran search_first when vlo=0 rise=1 from=$&segment_start to=$&search_stop4
  meas tran search_last when vlo=0 rise=21 from=$&segment_start to=$&search_stop4
  let lo_code0 = 20 / (search_last - search_first)
  echo bank search: code 0 at $&lo_code0 Hz
  let fourth_used = 1
end
let trial = code_above
let search_lo0 = lo_code$&trial
let trial = code_above + 1
let search_lo1 = lo_code$&trial

* Predict each code's LO after its own calibration
let predicted0 = search_lo0 + pushing * (start_bank - code_above)
let predicted1 = search_lo1 + pushing * (start_bank - code_above - 1)
let guard = 5e6
let above_in_band = (predicted0 ge band_low + guard) and (predicted0 le band_high - guard)
let below_in_band = (predicted1 ge band_low + guard) and (predicted1 le band_high - guard)

* Choose between them
* The low edge prefers the upper code, the lowest LO above its target, and the high edge the
* lower code. Otherwise, or where the preferred code is out of band, the code nearer the band
* centre is taken.
let bank_code = code_above
if abs(predicted1 - band_centre) lt abs(predicted0 - band_centre)
  let bank_code = code_above + 1
end
if (search_mode eq 1) and above_in_band
  let bank_code = code_above
end
if (search_mode eq 1) and (not above_in_band) and below_in_band
  let bank_code = code_above + 1
end
if (search_mode eq 2) and below_in_band
  let bank_code = code_above + 1
end
if (search_mode eq 2) and (not below_in_band) and above_in_band
  let bank_code = code_above
end
echo bank search: picked code $&bank_code

* Set the picked code and run to the settled point, through the fourth pause where it was not used
let bank_bit2 = floor(bank_code / 4)
let bank_bit1 = floor(bank_code / 2) - 2 * bank_bit2
let bank_bit0 = bank_code - 2 * floor(bank_code / 2)
let bank_pin0 = vddv * bank_bit0
let bank_pin1 = vddv * bank_bit1
let bank_pin2 = vddv * bank_bit2
alter vbank0 dc = $&bank_pin0
alter vbank1 dc = $&bank_pin1
alter vbank2 dc = $&bank_pin2
resume
if fourth_used eq 0
  resume
end

* Measure the LO and read the tail code at the settled point
let vlo = v(xdut.lop) - v(xdut.lon)
let lo_start = settled - 20n
meas tran settled_first when vlo=0 rise=1 from=$&lo_start to=$&settled
meas tran settled_last when vlo=0 rise=41 from=$&lo_start to=$&settled
let lo_ghz = 40 / (settled_last - settled_first) / 1e9
let last_point = length(time) - 1
let tail_code = 8 * (v(tail3)[last_point] gt vddv / 2) + 4 * (v(tail2)[last_point] gt vddv / 2) + 2 * (v(tail1)[last_point] gt vddv / 2) + (v(tail0)[last_point] gt vddv / 2)
print bank_code lo_ghz tail_code
