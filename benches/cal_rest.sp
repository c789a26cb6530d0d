* cal_rest: calibration from rest, EN 1 ns before a clock edge
.include ../cells/flex_tank.spice

.param vdd=1.8 vref=1.2
.param t_search=180n t_segment=20n t_slow_clock=310n t_settled=640n t_end=660n

vdd vdd 0 {vdd}
iref vdd ibias 10u
vref vref_src 0 {vref}
rref vref_src vref 1k
* The first calibration only sets the tail code for the bank search, so it runs at 40 MHz to save
* time. The measured calibration runs at 20 MHz. Both clocks are low at the switch-over.
vclk_fast clk_fast 0 pulse(0 {vdd} 0 1n 1n 11.5n 25n)
vclk_slow clk_slow 0 pulse(0 {vdd} {t_slow_clock} 1n 1n 24n 50n)
bclk clk_src 0 v = time < {t_slow_clock - 15n} ? v(clk_fast) : v(clk_slow)
rclk clk_src clk 50

* Enable: a first calibration on bank 3 and the bank search, off for 48 ns so the tank comes to rest,
* then EN crossing at 309.5 ns, 1 ns before the clock edge at 310.5 ns
ven en_src 0 pwl(0 0 1n 0 2n {vdd} 261n {vdd} 262n 0 {t_slow_clock - 1n} 0 {t_slow_clock} {vdd})
ren en_src en 50
vpd pd 0 dc 0

vbank0 bank0 0 dc {vdd}
vbank1 bank1 0 dc {vdd}
vbank2 bank2 0 dc 0

aadc [clk en pd cmp] [dclk den dpd dcmp] logic_in
.model logic_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=20p fall_delay=20p
acal [dcmp dpd den dclk] [ddone dt3 dt2 dt1 dt0] amp_cal
.model amp_cal d_cosim simulation="ivlng" sim_args=["$ROOT/build/amp_cal.vvp"] delay=100p
adac [dt0 dt1 dt2 dt3 ddone] [tail0 tail1 tail2 tail3 done] logic_out
.model logic_out dac_bridge out_low=0 out_high={vdd} t_rise=200p t_fall=200p

rsp rfp 0 25
rsn rfn 0 25
xdut vdd 0 rfp rfn bbp bbn ibias vref clk en pd bank0 bank1 bank2 tail0 tail1 tail2 tail3 cmp done flex_tank
cbbp bbp 0 0.5p
cbbn bbn 0 0.5p

* Kicks: 2 mA for the search's calibration, then only 10 uV for the one from rest
ikick xdut.lop xdut.lon pulse(0 2m 6n 50p 50p 0.2n 1)
ikick2 xdut.lop xdut.lon pulse(0 50n {t_slow_clock + 1n} 10p 10p 0.2n 1)

.csparam vddv={vdd}
.csparam start_bank=3
.csparam pushing=7e6
.csparam search_start={t_search}
.csparam segment={t_segment}
.csparam settled={t_settled}
.csparam run_end={t_end}
.csparam enable_after={t_search + 4 * t_segment}
.control
set wr_singlescale
set wr_vecnames
save v(xdut.lop) v(xdut.lon) v(en) v(done) v(tail0) v(tail1) v(tail2) v(tail3) v(xdut.det) v(xdut.ref)

* Find the in-band code, then calibrate on it from rest
let search_mode = 0
.include bank_search.inc
print enable_after
resume
wrdata cal_rest.txt v(xdut.lop) v(xdut.lon) v(en) v(done) v(tail0) v(tail1) v(tail2) v(tail3) v(xdut.det) v(xdut.ref)
.endc
.end
