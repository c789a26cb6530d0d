* sleep: supply, reference and VREF currents with PD high, then the bias wake-up
.include ../cells/flex_tank.spice

.param vdd=1.8 vref=1.2
* Timeline (ns): PD and EN high from the operating point with the clock running, EN low at 125,
* PD low at 130, bias settled long before 1330
.param t_en_low=125n t_wake=130n t_end=1330n
.csparam current_start=20n
.csparam current_stop=120n
.csparam wake_start={t_wake}
.csparam run_end={t_end}

* Supplies and references
* The references come from their own supply, so i(vdd) is the front end's alone. The bias current
* source runs out of headroom near its supply, as a real reference does once PD opens its load.
vdd vdd 0 {vdd}
vbench bench 0 {vdd}
biref bench ibias_src i = 10u * tanh(max(v(bench, ibias_src), 0) / 0.1)
vibias ibias_src ibias dc 0
vref vref_src 0 {vref}
rref vref_src vref 1k

* Clock behind 50 ohm, 1 ns edges
vclk clk_src 0 pulse(0 {vdd} 0 1n 1n 24n 50n)
rclk clk_src clk 50

* EN high while asleep, then low through the wake-up
ven en_src 0 pwl(0 {vdd} {t_en_low} {vdd} {t_en_low + 1n} 0)
ren en_src en 50
vpd pd_src 0 pwl(0 {vdd} {t_wake} {vdd} {t_wake + 1n} 0)
rpd pd_src pd 50

vbank0 bank0 0 dc {vdd}
vbank1 bank1 0 dc {vdd}
vbank2 bank2 0 dc 0

* Amplitude search in Icarus, held in reset by PD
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

.control
set wr_singlescale
set wr_vecnames
save i(vdd) i(vibias) i(vref) v(en) v(pd) v(xdut.nbias) v(xdut.pbias) v(xdut.vcm) v(xdut.vg) v(xdut.vbk) v(xdut.xbias.pb)
tran 0.1n $&run_end 0 0.1n

* Average the currents asleep over two clock periods
meas tran idd_avg avg i(vdd) from=$&current_start to=$&current_stop
meas tran ibias_avg avg i(vibias) from=$&current_start to=$&current_stop
meas tran vref_avg avg i(vref) from=$&current_start to=$&current_stop
let sleep_idd_ua = -idd_avg * 1e6
let sleep_ibias_ua = abs(ibias_avg) * 1e6
let sleep_vref_ua = abs(vref_avg) * 1e6
print sleep_idd_ua sleep_ibias_ua sleep_vref_ua wake_start

wrdata sleep.txt v(pd) v(xdut.nbias) v(xdut.pbias) v(xdut.vcm) v(xdut.vg) v(xdut.vbk) v(xdut.xbias.pb)
.endc
.end
