* rf: gain, S11, LO and calibration at one band edge
.include ../cells/flex_tank.spice

.param vdd=1.8 edge_ghz=2.40
.param amp=1m
* Timeline (ns): first calibration on bank 3 from EN at 1.5, bank search 360 to 600 on the held code,
* EN low, second calibration on the picked bank from 651.5, search of that bank and its neighbours
* 1010 to 1100 on the new held code, EN low, measured calibration from 1151.5 (1 ns after a clock edge),
* DONE near 1500.5, tone retuned at 1530, tone off at 1800, S11 probe windows after it
.param t_search=360n t_segment=30n t_search2=1010n t_retune=1530n
.param t_tone_off=1800n t_probe1=1815n t_step=1875n t_probe2=1890n t_end=1950n
.csparam edge={edge_ghz}
.csparam vddv={vdd}
.csparam source_amplitude={amp}
.csparam search_start={t_search}
.csparam search2_start={t_search2}
.csparam segment={t_segment}
.csparam retune={t_retune}
.csparam tone_off={t_tone_off}
.csparam probe_window1_start={t_probe1}
.csparam probe_window1_stop={t_step}
.csparam probe_window2_start={t_probe2}
.csparam probe_window2_stop={t_end}
.csparam run_end={t_end}

* Supplies and references
vdd vdd 0 {vdd}
iref vdd ibias 10u
vref vref_src 0 1.2
rref vref_src vref 1k

* Clock, 20 MHz, 1 ns edges behind 50 ohm
vclk clk_src 0 pulse(0 {vdd} 0 1n 1n 24n 50n)
rclk clk_src clk 50

* Enable: first calibration and bank search, off, second calibration and search, off, then the measured calibration
ven en_src 0 pwl(0 0 1n 0 2n {vdd} 602n {vdd} 603n 0 651n 0 652n {vdd} 1102n {vdd} 1103n 0 1151n 0 1152n {vdd})
ren en_src en 50

* Bank pins, set by the control block
vbank0 bank0 0 dc {vdd}
vbank1 bank1 0 dc {vdd}
vbank2 bank2 0 dc 0

* Amplitude search in Icarus, driving the tail DAC's own input drivers
aadc [clk en cmp] [dclk den dcmp] logic_in
.model logic_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=20p fall_delay=20p
acal [dcmp den dclk] [ddone dt3 dt2 dt1 dt0] amp_cal
.model amp_cal d_cosim simulation="ivlng" sim_args=["$ROOT/build/amp_cal.vvp"] delay=100p
adac [dt0 dt1 dt2 dt3 ddone] [tail0 tail1 tail2 tail3 done] logic_out
.model logic_out dac_bridge out_low=0 out_high={vdd} t_rise=200p t_fall=200p

* Device under test
xdut vdd 0 rfp rfn bbp bbn ibias vref clk en bank0 bank1 bank2 tail0 tail1 tail2 tail3 cmp flex_tank
cbbp bbp 0 0.5p
cbbn bbn 0 0.5p

* RF source: 50 ohm differential, the tone after the search, then the S11 probe
* The probe phase steps by 90 degrees between its two windows so that the mixer image can be separated.
vftone ftone 0 dc 2.41e9
vsig sig_on 0 pwl(0 0 1105n 0 1107n 1 {t_tone_off} 1 {t_tone_off+1n} 0)
vprobe probe_on 0 pwl(0 0 {t_tone_off+1n} 0 {t_tone_off+2n} 1)
vphase phase 0 pwl(0 0 {t_step} 0 {t_step+10p} 1)
brfp rfp_src 0 v = {amp} * (v(sig_on) * sin(6.283185307 * v(ftone) * time) + v(probe_on) * sin(6.283185307 * {edge_ghz} * 1e9 * time + 1.570796327 * v(phase)))
brfn rfn_src 0 v = -{amp} * (v(sig_on) * sin(6.283185307 * v(ftone) * time) + v(probe_on) * sin(6.283185307 * {edge_ghz} * 1e9 * time + 1.570796327 * v(phase)))
rsp rfp_src rfp 25
rsn rfn_src rfn 25

* VCO kick: 2 mA for 0.2 ns after each enable starts the tank near its settled swing
ikick xdut.lop xdut.lon pulse(0 2m 6n 50p 50p 0.2n 1)
ikick2 xdut.lop xdut.lon pulse(0 2m 656n 50p 50p 0.2n 1)
ikick3 xdut.lop xdut.lon pulse(0 2m 1156n 50p 50p 0.2n 1)

.control
set wr_singlescale
set wr_vecnames
save v(xdut.lop) v(xdut.lon) v(bbp) v(bbn) v(rfp) v(rfn) v(rfp_src) v(rfn_src) v(en) v(clk) v(done) v(cmp) i(vdd)
save v(tail0) v(tail1) v(tail2) v(tail3) v(xdut.det) v(xdut.ref) v(xdut.xp) v(xdut.xn) v(xdut.ifp) v(xdut.ifn)
save v(xdut.xmixer.gp) v(xdut.xmixer.gn) v(xdut.vg) v(xdut.vcm)

* Pause at the start of each search, at the end of each 30 ns bank segment, and for the retune
stop when time=$&search_start
stop when time=390n
stop when time=420n
stop when time=450n
stop when time=480n
stop when time=510n
stop when time=540n
stop when time=570n
stop when time=600n
stop when time=$&search2_start
stop when time=1040n
stop when time=1070n
stop when time=1100n
stop when time=$&retune
tran 10p $&run_end 0 10p

* Search the bank on the code held by the first calibration: LO over the last 10 ns of each segment
compose bank_bit0 values 0 1 0 1 0 1 0 1
compose bank_bit1 values 0 0 1 1 0 0 1 1
compose bank_bit2 values 0 0 0 0 1 1 1 1
foreach code 0 1 2 3 4 5 6 7
  let b0 = vddv * bank_bit0[$code]
  let b1 = vddv * bank_bit1[$code]
  let b2 = vddv * bank_bit2[$code]
  alter vbank0 dc = $&b0
  alter vbank1 dc = $&b1
  alter vbank2 dc = $&b2
  resume
  let tstop = search_start + segment * ($code + 1)
  let tstart = tstop - 10n
  let vlo = v(xdut.lop) - v(xdut.lon)
  meas tran tfirst when vlo=0 rise=1 from=$&tstart to=$&tstop
  meas tran tlast when vlo=0 rise=21 from=$&tstart to=$&tstop
  let f$code = 20 / (tlast - tfirst)
  print f$code
end

* Pick the lowest in-band LO at the low edge, the highest at the high edge
let lowside = edge lt 2.44
let best = -1
let fbest = 0
let fnear = 1e12
foreach code 0 1 2 3 4 5 6 7
  let f = f$code
  let inband = (f ge 2.40e9) and (f le 2.48e9)
  let better = (best lt 0) or (lowside and (f lt fbest)) or ((not lowside) and (f gt fbest))
  if inband and better
    let best = $code
    let fbest = f
  end
  let miss = abs(f - edge * 1e9)
  if miss lt fnear
    let fnear = miss
    let near = $code
    let fnearval = f
  end
end
if best lt 0
  echo no bank code lands in 2.40 to 2.48 GHz, using the nearest
  let best = near
  let fbest = fnearval
end
let first_bank_code = best
print first_bank_code

* Calibrate on the picked code, which moves the tail code and with it the LO by pushing
let b0 = vddv * bank_bit0[best]
let b1 = vddv * bank_bit1[best]
let b2 = vddv * bank_bit2[best]
alter vbank0 dc = $&b0
alter vbank1 dc = $&b1
alter vbank2 dc = $&b2
resume

* Search the picked code and its neighbours again on the new held code
let first = best - 1
if first lt 0
  let first = 0
end
if first gt 5
  let first = 5
end
foreach step 0 1 2
  let code = first + $step
  let b0 = vddv * bank_bit0[code]
  let b1 = vddv * bank_bit1[code]
  let b2 = vddv * bank_bit2[code]
  alter vbank0 dc = $&b0
  alter vbank1 dc = $&b1
  alter vbank2 dc = $&b2
  resume
  let tstop = search2_start + segment * ($step + 1)
  let tstart = tstop - 10n
  let vlo = v(xdut.lop) - v(xdut.lon)
  meas tran tfirst when vlo=0 rise=1 from=$&tstart to=$&tstop
  meas tran tlast when vlo=0 rise=21 from=$&tstart to=$&tstop
  let g$step = 20 / (tlast - tfirst)
  print g$step
end

* A code other than the calibrated one must sit 15 MHz inside the band, because calibrating
* on it moves the tail code by about two steps and the LO by about 10 MHz.
let best = -1
let fbest = 0
let fnear = 1e12
foreach step 0 1 2
  let f = g$step
  let guard = 15e6 * ((first + $step) ne first_bank_code)
  let inband = (f ge 2.40e9 + guard) and (f le 2.48e9 - guard)
  let better = (best lt 0) or (lowside and (f lt fbest)) or ((not lowside) and (f gt fbest))
  if inband and better
    let best = first + $step
    let fbest = f
  end
  let miss = abs(f - edge * 1e9)
  if miss lt fnear
    let fnear = miss
    let near = first + $step
    let fnearval = f
  end
end
if best lt 0
  echo no bank code lands in 2.40 to 2.48 GHz after the second calibration, using the nearest
  let best = near
  let fbest = fnearval
end

* Set the picked code and a first tone 10 MHz into the band
let ft = fbest + 10e6 * (1 - 2 * (not lowside))
let b0 = vddv * bank_bit0[best]
let b1 = vddv * bank_bit1[best]
let b2 = vddv * bank_bit2[best]
alter vbank0 dc = $&b0
alter vbank1 dc = $&b1
alter vbank2 dc = $&b2
alter vftone dc = $&ft
let bank_code = best
let lo_search_ghz = fbest / 1e9
print bank_code lo_search_ghz
resume

* Retune the tone 10 MHz from the LO measured after DONE
let vlo = v(xdut.lop) - v(xdut.lon)
let tstart = retune - 20n
meas tran tfirst when vlo=0 rise=1 from=$&tstart to=$&retune
meas tran tlast when vlo=0 rise=41 from=$&tstart to=$&retune
let flo = 40 / (tlast - tfirst)
let ft = flo + 10e6 * (1 - 2 * (not lowside))
alter vftone dc = $&ft
let tone_ghz = ft / 1e9
print tone_ghz source_amplitude search_start tone_off probe_window1_start probe_window1_stop probe_window2_start probe_window2_stop
resume

wrdata rf.txt v(xdut.lop) v(xdut.lon) v(bbp) v(bbn) v(rfp) v(rfn) v(rfp_src) v(rfn_src) v(en) v(clk) v(done) v(cmp) i(vdd) v(tail0) v(tail1) v(tail2) v(tail3) v(xdut.det) v(xdut.ref) v(xdut.xp) v(xdut.xn) v(xdut.ifp) v(xdut.ifn) v(xdut.xmixer.gp) v(xdut.xmixer.gn) v(xdut.vg) v(xdut.vcm)
.endc
.end
