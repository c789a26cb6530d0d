* vco_banks: LO on every bank code at a forced tail code
.include ../cells/bias.spice
.include ../cells/coils.spice
.include ../cells/vco_core.spice
.include ../cells/freq_bank.spice
.include ../cells/tail_dac.spice
.include ../cells/mixer_quad.spice
.include ../cells/peak_detector.spice

.param vdd=1.8 code=8
* Bank code b holds from b * t_segment; the LO is taken over the last 12 ns of each segment
.param t_segment=25n

* Supplies and references
vdd vdd 0 {vdd}
iref vdd ibias 10u
vref vref_src 0 1.2
rref vref_src vref 1k
ven en 0 {vdd}
xbias ibias nbias pbias vcm vg vbk en 0 eni vdd 0 bias

* Bank code stepped, tail code fixed
.func bit_of(c, b) {floor(c / pow(2, b)) - 2 * floor(c / pow(2, b + 1))}
bbank0 bank0 0 v = {vdd} * bit_of(min(7, floor(time / {t_segment})), 0)
bbank1 bank1 0 v = {vdd} * bit_of(min(7, floor(time / {t_segment})), 1)
bbank2 bank2 0 v = {vdd} * bit_of(min(7, floor(time / {t_segment})), 2)
vtail0 tail0 0 {vdd * bit_of(code, 0)}
vtail1 tail1 0 {vdd * bit_of(code, 1)}
vtail2 tail2 0 {vdd * bit_of(code, 2)}
vtail3 tail3 0 {vdd * bit_of(code, 3)}

* Oscillator with its tank loads
xcoil_vco lop lon loct coil_vco
xvco lop lon tail vdd 0 vco_core
xbank lop lon bank0 bank1 bank2 vbk vdd 0 freq_bank
xdac tail en tail0 tail1 tail2 tail3 nbias vdd 0 tail_dac
xmixer xp xn ifp ifn lop lon vg 0 mixer_quad
xcoil_in xp xn vcm coil_in
rifp ifp vcm 100k
rifn ifn vcm 100k
xdet lop lon vref det ref nbias en vdd 0 peak_detector

ikick lop lon pulse(0 2m 1n 50p 50p 0.2n 1)

.csparam t_segment={t_segment}
.csparam code={code}
.control
set wr_singlescale
set wr_vecnames
save v(lop) v(lon)
let t_end = 8 * t_segment
tran 10p $&t_end 0 10p
wrdata vco_banks.txt v(lop) v(lon)
print t_segment code
.endc
.end
