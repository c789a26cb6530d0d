* compress: gain at -25 dBm against small-signal gain
.include ../cells/flex_tank.spice

.param vdd=1.8
.param small=1m large=17.78m
.param t_search=180n t_segment=20n t_slow_clock=285n t_settled=615n t_small=635n t_large=875n t_end=1095n

vdd vdd 0 {vdd}
iref vdd ibias 10u
vref vref_src 0 1.2
rref vref_src vref 1k
* The first calibration only sets the tail code for the bank search, so it runs at 40 MHz to save
* time. The measured calibration runs at 20 MHz. Both clocks are low at the switch-over.
vclk_fast clk_fast 0 pulse(0 {vdd} 0 1n 1n 11.5n 25n)
vclk_slow clk_slow 0 pulse(0 {vdd} {t_slow_clock} 1n 1n 24n 50n)
bclk clk_src 0 v = time < {t_slow_clock - 15n} ? v(clk_fast) : v(clk_slow)
rclk clk_src clk 50

* Enable: a first calibration on bank 3 and the bank search, off, then a calibration on the picked code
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

* Source: off until calibrated, 1 mV available, then 17.78 mV (-25 dBm) from t_large
vftone ftone 0 dc 2.45e9
vlevel level 0 pwl(0 0 {t_settled+1n} 0 {t_settled+2n} {small} {t_large-20n} {small} {t_large-19n} {large})
brfp rfp_src 0 v = v(level) * sin(6.283185307 * v(ftone) * time)
brfn rfn_src 0 v = -v(level) * sin(6.283185307 * v(ftone) * time)
rsp rfp_src rfp 25
rsn rfn_src rfn 25

xdut vdd 0 rfp rfn bbp bbn ibias vref clk en pd bank0 bank1 bank2 tail0 tail1 tail2 tail3 cmp done flex_tank
cbbp bbp 0 0.5p
cbbn bbn 0 0.5p

ikick xdut.lop xdut.lon pulse(0 2m 6n 50p 50p 0.2n 1)
ikick2 xdut.lop xdut.lon pulse(0 2m {t_slow_clock + 6n} 50p 50p 0.2n 1)

.csparam vddv={vdd}
.csparam start_bank=3
.csparam pushing=7e6
.csparam search_start={t_search}
.csparam segment={t_segment}
.csparam settled={t_settled}
.csparam run_end={t_end}
.csparam small_v={small}
.csparam large_v={large}
.csparam small_start={t_small}
.csparam large_start={t_large}
.control
set wr_singlescale
set wr_vecnames
save v(xdut.lop) v(xdut.lon) v(bbp) v(bbn) v(tail0) v(tail1) v(tail2) v(tail3)

* Find the in-band code and calibrate on it
let search_mode = 0
.include bank_search.inc

* Tone 10 MHz above the calibrated LO at both levels
let tone_hz = lo_ghz * 1e9 + 10e6
alter vftone dc = $&tone_hz
print tone_hz small_v large_v small_start large_start
resume
wrdata compress.txt v(xdut.lop) v(xdut.lon) v(bbp) v(bbn)
.endc
.end
