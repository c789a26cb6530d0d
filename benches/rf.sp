* rf: gain, S11, LO and calibration at one band edge
.include ../cells/flex_tank.spice

.param vdd=1.8 edge_ghz=2.40
.param amp=1m vref=1.2
* Timeline (ns): first calibration on bank 3 from EN at 1.5 on a 40 MHz clock, bank search 180 to 260
* on the held code, EN low, measured calibration on the picked code from 286.5 (1 ns after a 20 MHz
* clock edge), DONE near 635.7, tone 10 MHz from the LO from 665, then the probe at the band edge in
* two windows, its phase stepped by 90 degrees between them
.param t_search=180n t_segment=20n t_slow_clock=285n t_settled=665n
.param t_edge=890n t_probe1=900n t_step=960n t_probe2=970n t_end=1030n
.csparam edge={edge_ghz}
.csparam vddv={vdd}
.csparam start_bank=3
.csparam pushing=7e6
.csparam source_amplitude={amp}
.csparam search_start={t_search}
.csparam segment={t_segment}
.csparam settled={t_settled}
.csparam edge_start={t_edge}
.csparam probe_window1_start={t_probe1}
.csparam probe_window1_stop={t_step}
.csparam probe_window2_start={t_probe2}
.csparam probe_window2_stop={t_end}
.csparam run_end={t_end}
.csparam enable_after={t_search + 4 * t_segment}

* Supplies and references
vdd vdd 0 {vdd}
iref vdd ibias 10u
vref vref_src 0 {vref}
rref vref_src vref 1k

* Clock behind 50 ohm, 1 ns edges
* The first calibration only sets the tail code for the bank search, so it runs at 40 MHz to save
* time. The measured calibration runs at 20 MHz. Both clocks are low at the switch-over.
vclk_fast clk_fast 0 pulse(0 {vdd} 0 1n 1n 11.5n 25n)
vclk_slow clk_slow 0 pulse(0 {vdd} {t_slow_clock} 1n 1n 24n 50n)
bclk clk_src 0 v = time < {t_slow_clock - 15n} ? v(clk_fast) : v(clk_slow)
rclk clk_src clk 50

* Enable: a first calibration on bank 3 and the bank search, off for 25 ns, then the measured
* calibration on the picked code, EN crossing 1 ns after a clock edge
ven en_src 0 pwl(0 0 1n 0 2n {vdd} 261n {vdd} 262n 0 {t_slow_clock + 1n} 0 {t_slow_clock + 2n} {vdd})
ren en_src en 50
vpd pd 0 dc 0

* Bank pins, set by the control block
vbank0 bank0 0 dc {vdd}
vbank1 bank1 0 dc {vdd}
vbank2 bank2 0 dc 0

* Amplitude search in Icarus, driving the tail DAC's own input drivers
aadc [clk en pd cmp] [dclk den dpd dcmp] logic_in
.model logic_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=20p fall_delay=20p
acal [dcmp dpd den dclk] [ddone dt3 dt2 dt1 dt0] amp_cal
.model amp_cal d_cosim simulation="ivlng" sim_args=["$ROOT/build/amp_cal.vvp"] delay=100p
adac [dt0 dt1 dt2 dt3 ddone] [tail0 tail1 tail2 tail3 done] logic_out
.model logic_out dac_bridge out_low=0 out_high={vdd} t_rise=200p t_fall=200p

* Device under test
xdut vdd 0 rfp rfn bbp bbn ibias vref clk en pd bank0 bank1 bank2 tail0 tail1 tail2 tail3 cmp done flex_tank
cbbp bbp 0 0.5p
cbbn bbn 0 0.5p

* RF source: 50 ohm differential, the tone once calibrated, then the probe at the band edge
* The probe phase steps by 90 degrees between its two windows so that the mixer image can be separated.
vftone ftone 0 dc 2.44e9
vsig sig_on 0 pwl(0 0 {t_settled+1n} 0 {t_settled+2n} 1 {t_edge} 1 {t_edge+1n} 0)
vprobe probe_on 0 pwl(0 0 {t_edge} 0 {t_edge+1n} 1)
vphase phase 0 pwl(0 0 {t_step} 0 {t_step+10p} 1)
brfp rfp_src 0 v = {amp} * (v(sig_on) * sin(6.283185307 * v(ftone) * time) + v(probe_on) * sin(6.283185307 * {edge_ghz} * 1e9 * time + 1.570796327 * v(phase)))
brfn rfn_src 0 v = -{amp} * (v(sig_on) * sin(6.283185307 * v(ftone) * time) + v(probe_on) * sin(6.283185307 * {edge_ghz} * 1e9 * time + 1.570796327 * v(phase)))
rsp rfp_src rfp 25
rsn rfn_src rfn 25

* VCO kick: 2 mA for 0.2 ns after each enable starts the tank near its settled swing
ikick xdut.lop xdut.lon pulse(0 2m 6n 50p 50p 0.2n 1)
ikick2 xdut.lop xdut.lon pulse(0 2m {t_slow_clock + 6n} 50p 50p 0.2n 1)

.control
set wr_singlescale
set wr_vecnames
save v(xdut.lop) v(xdut.lon) v(bbp) v(bbn) v(rfp) v(rfn) v(rfp_src) v(rfn_src) v(en) v(clk) v(done) v(cmp) i(vdd)
save v(tail0) v(tail1) v(tail2) v(tail3) v(xdut.det) v(xdut.ref) v(xdut.xp) v(xdut.xn) v(xdut.ifp) v(xdut.ifn)
save v(xdut.xmixer.gp) v(xdut.xmixer.gn) v(xdut.vg) v(xdut.vcm) v(xdut.xcmp.outp) v(xdut.xcmp.outn)

* Search the bank on the code held by the first calibration, then calibrate on the picked code
let search_mode = 1 + (edge gt 2.44)
.include bank_search.inc

* Tone 10 MHz from the calibrated LO, on the side of the band edge
let lowside = edge lt 2.44
let ft = lo_ghz * 1e9 + 10e6 * (1 - 2 * lowside)
alter vftone dc = $&ft
let tone_ghz = ft / 1e9
print tone_ghz source_amplitude enable_after edge_start probe_window1_start probe_window1_stop probe_window2_start probe_window2_stop
resume

wrdata rf.txt v(xdut.lop) v(xdut.lon) v(bbp) v(bbn) v(rfp) v(rfn) v(rfp_src) v(rfn_src) v(en) v(clk) v(done) v(cmp) i(vdd) v(tail0) v(tail1) v(tail2) v(tail3) v(xdut.det) v(xdut.ref) v(xdut.xp) v(xdut.xn) v(xdut.ifp) v(xdut.ifn) v(xdut.xmixer.gp) v(xdut.xmixer.gn) v(xdut.vg) v(xdut.vcm) v(xdut.xcmp.outp) v(xdut.xcmp.outn)
.endc
.end
