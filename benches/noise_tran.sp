* noise_tran: calibrated operating point for the noise estimate
.include ../cells/flex_tank.spice

.param vdd=1.8 amp=1m
.param t_search=180n t_segment=20n t_slow_clock=285n t_settled=615n t_window=635n t_end=735n

* Whole circuit: a first calibration on bank 3, the bank search, then a calibration on the picked code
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

* Tone 10 MHz above the calibrated LO, set once the search has run
vftone ftone 0 dc 2.45e9
vsig sig_on 0 pwl(0 0 {t_settled+1n} 0 {t_settled+2n} 1)
brfp rfp_src 0 v = {amp} * v(sig_on) * sin(6.283185307 * v(ftone) * time)
brfn rfn_src 0 v = -{amp} * v(sig_on) * sin(6.283185307 * v(ftone) * time)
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
.csparam window_start={t_window}
.csparam window_stop={t_end}
.csparam run_end={t_end}
.csparam source_amplitude={amp}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(xdut.lop) v(xdut.lon) v(xdut.xp) v(xdut.xn) v(xdut.xmixer.gp) v(xdut.ifp) v(xdut.vg) v(xdut.vcm) v(tail0) v(tail1) v(tail2) v(tail3)

* Find the in-band code and calibrate on it
let search_mode = 0
.include bank_search.inc

* Tone 10 MHz above the LO, then the LO window: duty, overdrive and tank gain
let tone_hz = lo_ghz * 1e9 + 10e6
alter vftone dc = $&tone_hz
resume
print tone_hz source_amplitude window_start window_stop
wrdata noise_tran.txt v(xdut.lop) v(xdut.lon) v(xdut.xp) v(xdut.xn) v(xdut.xmixer.gp) v(xdut.ifp) v(xdut.vg) v(xdut.vcm)
.endc
.end
