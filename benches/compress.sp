* compress: gain at -25 dBm against small-signal gain
.include ../cells/flex_tank.spice

.param vdd=1.8
* Tail code 0100 and bank code 4, as the rf testbench calibrates them at tt (2.455 GHz)
.param code3=0 code2=1 code1=0 code0=0 bank=4
.param ftone=2.445e9 small=1m large=17.78m

vdd vdd 0 {vdd}
iref vdd ibias 10u
vref vref_src 0 1.2
rref vref_src vref 1k
vclk clk_src 0 pulse(0 {vdd} 0 1n 1n 24n 50n)
rclk clk_src clk 50
ven en_src 0 pwl(0 0 0.5n 0 1.5n {vdd})
ren en_src en 50

vbank0 bank0 0 dc {vdd * (bank - 2 * floor(bank / 2))}
vbank1 bank1 0 dc {vdd * (floor(bank / 2) - 2 * floor(bank / 4))}
vbank2 bank2 0 dc {vdd * floor(bank / 4)}
vtail0 tail0 0 dc {vdd * code0}
vtail1 tail1 0 dc {vdd * code1}
vtail2 tail2 0 dc {vdd * code2}
vtail3 tail3 0 dc {vdd * code3}

* Source: 1 mV available until 300 ns, then 17.78 mV (-25 dBm)
vlevel level 0 pwl(0 {small} 300n {small} 301n {large})
brfp rfp_src 0 v = v(level) * sin(6.283185307 * {ftone} * time)
brfn rfn_src 0 v = -v(level) * sin(6.283185307 * {ftone} * time)
rsp rfp_src rfp 25
rsn rfn_src rfn 25

xdut vdd 0 rfp rfn bbp bbn ibias vref clk en bank0 bank1 bank2 tail0 tail1 tail2 tail3 cmp flex_tank
cbbp bbp 0 0.5p
cbbn bbn 0 0.5p
ccmp cmp 0 10f

ikick xdut.lop xdut.lon pulse(0 2m 5n 50p 50p 0.2n 1)

.csparam tone_hz={ftone}
.csparam small_v={small}
.csparam large_v={large}
.control
set wr_singlescale
set wr_vecnames
save v(xdut.lop) v(xdut.lon) v(bbp) v(bbn)
tran 10p 600n 0 10p
print tone_hz small_v large_v
wrdata compress.txt v(xdut.lop) v(xdut.lon) v(bbp) v(bbn)
.endc
.end
