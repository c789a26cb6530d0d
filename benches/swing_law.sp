* swing_law: VCO swing, LO and tail current at two forced codes
.include ../cells/bias.spice
.include ../cells/coils.spice
.include ../cells/vco_core.spice
.include ../cells/freq_bank.spice
.include ../cells/tail_dac.spice
.include ../cells/mixer_quad.spice
.include ../cells/peak_detector.spice

.param vdd=1.8 bank=3 code_a=4 code_b=12
* Each code settles within 20 ns of a step at the typical corner; the swing is taken over the last
* 15 ns of each
.param t_switch=35n t_end=70n

* Supplies and references
vdd vdd 0 {vdd}
iref vdd ibias 10u
vref vref_src 0 1.2
rref vref_src vref 1k
ven en 0 {vdd}
xbias ibias nbias pbias vcm vg vbk en 0 eni vdd 0 bias

* Bank and tail code pins
.func bit_of(c, b) {floor(c / pow(2, b)) - 2 * floor(c / pow(2, b + 1))}
vbank0 bank0 0 {vdd * bit_of(bank, 0)}
vbank1 bank1 0 {vdd * bit_of(bank, 1)}
vbank2 bank2 0 {vdd * bit_of(bank, 2)}
btail0 tail0 0 v = {vdd} * (time < {t_switch} ? bit_of({code_a}, 0) : bit_of({code_b}, 0))
btail1 tail1 0 v = {vdd} * (time < {t_switch} ? bit_of({code_a}, 1) : bit_of({code_b}, 1))
btail2 tail2 0 v = {vdd} * (time < {t_switch} ? bit_of({code_a}, 2) : bit_of({code_b}, 2))
btail3 tail3 0 v = {vdd} * (time < {t_switch} ? bit_of({code_a}, 3) : bit_of({code_b}, 3))

* Oscillator, tail current brought out
xcoil_vco lop lon loct coil_vco
xvco lop lon tailn vdd 0 vco_core
xbank lop lon bank0 bank1 bank2 vbk vdd 0 freq_bank
vtail tailn tail 0
xdac tail en tail0 tail1 tail2 tail3 nbias vdd 0 tail_dac

* Tank loads: mixer gates over the input coil, detector
xmixer xp xn ifp ifn lop lon vg 0 mixer_quad
xcoil_in xp xn vcm coil_in
rifp ifp vcm 100k
rifn ifn vcm 100k
xdet lop lon vref det ref nbias en vdd 0 peak_detector

* Start the tank near its settled swing
ikick lop lon pulse(0 2m 1n 50p 50p 0.2n 1)

.csparam t_switch={t_switch}
.csparam t_end={t_end}
.csparam code_a={code_a}
.csparam code_b={code_b}
.control
set wr_singlescale
set wr_vecnames
save v(lop) v(lon) i(vtail)
tran 10p $&t_end 0 10p
wrdata swing_law.txt v(lop) v(lon) i(vtail)
print t_switch t_end code_a code_b
.endc
.end
