* tail_sweep: swing against every forced tail code, gain at four codes
.include ../cells/flex_tank.spice

.param vdd=1.8 amp=1m
.param t_search=30n t_segment=30n t_settled=200n t_end=2200n

vdd vdd 0 {vdd}
iref vdd ibias 10u
vref vref_src 0 1.2
rref vref_src vref 1k
vclk clk_src 0 pulse(0 {vdd} 0 1n 1n 24n 50n)
rclk clk_src clk 50
ven en_src 0 pwl(0 0 0.5n 0 1.5n {vdd})
ren en_src en 50
vpd pd 0 dc 0
vbank0 bank0 0 dc {vdd}
vbank1 bank1 0 dc {vdd}
vbank2 bank2 0 dc 0

* Code 5 for the bank search, codes 0 to 15 for 60 ns each from 200 ns, then codes 0, 5, 10 and 15
* for 260 ns each from 1160 ns
.func code_at(t) {t < 200n ? 5 : (t < 1160n ? min(15, floor((t - 200n) / 60n)) : min(15, 5 * floor((t - 1160n) / 260n)))}
.func bit_of(c, b) {floor(c / pow(2, b)) - 2 * floor(c / pow(2, b + 1))}
btail0 tail0 0 v = {vdd} * bit_of(code_at(time), 0)
btail1 tail1 0 v = {vdd} * bit_of(code_at(time), 1)
btail2 tail2 0 v = {vdd} * bit_of(code_at(time), 2)
btail3 tail3 0 v = {vdd} * bit_of(code_at(time), 3)

* Tone retuned 10 MHz above the LO 30 ns into each gain segment
vftone ftone 0 dc 2.42e9
brfp rfp_src 0 v = {amp} * sin(6.283185307 * v(ftone) * time)
brfn rfn_src 0 v = -{amp} * sin(6.283185307 * v(ftone) * time)
rsp rfp_src rfp 25
rsn rfn_src rfn 25

xdut vdd 0 rfp rfn bbp bbn ibias vref clk en pd bank0 bank1 bank2 tail0 tail1 tail2 tail3 cmp done flex_tank
cbbp bbp 0 0.5p
cbbn bbn 0 0.5p
ccmp cmp 0 10f

* No logic: DONE held low, so the comparator stays armed while EN is high
vdone done 0 0

ikick xdut.lop xdut.lon pulse(0 2m 5n 50p 50p 0.2n 1)

.csparam source_amplitude={amp}
.csparam vddv={vdd}
.csparam start_bank=3
.csparam pushing=0
.csparam search_start={t_search}
.csparam segment={t_segment}
.csparam settled={t_settled}
.csparam run_end={t_end}
.control
set wr_singlescale
set wr_vecnames
save v(xdut.lop) v(xdut.lon) v(bbp) v(bbn) i(vdd) v(tail0) v(tail1) v(tail2) v(tail3)

* Find the in-band code on code 5, then sweep the codes
stop when time=1190n
stop when time=1450n
stop when time=1710n
stop when time=1970n
let search_mode = 0
.include bank_search.inc
resume
foreach segment 0 1 2 3
  let tstop = 1190n + 260n * $segment
  let tstart = tstop - 20n
  let vlo = v(xdut.lop) - v(xdut.lon)
  meas tran tfirst when vlo=0 rise=1 from=$&tstart to=$&tstop
  meas tran tlast when vlo=0 rise=41 from=$&tstart to=$&tstop
  let tone = 40 / (tlast - tfirst) + 10e6
  alter vftone dc = $&tone
  let tone_hz$segment = tone
  print tone_hz$segment
  resume
end
print source_amplitude
wrdata tail_sweep.txt v(xdut.lop) v(xdut.lon) v(bbp) v(bbn) i(vdd)
.endc
.end
