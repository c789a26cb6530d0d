* stress: terminal voltages on the tank and RF nets over every bank code at tail codes 8 and 15
.include ../cells/flex_tank.spice

.param vdd=1.8 vref=1.2 large=17.78m
* Timeline (ns): EN at 1.5, then each bank code for 40 ns from 20 ns, tail code 8 for its first
* 20 ns and 15 for the rest, so each code sees the steps 15 to 8 and 8 to 15 under a -25 dBm tone
.param t_end=340n
.csparam run_end={t_end}

vdd vdd 0 {vdd}
iref vdd ibias 10u
vref vref_src 0 {vref}
rref vref_src vref 1k
vclk clk_src 0 pulse(0 {vdd} 0 1n 1n 24n 50n)
rclk clk_src clk 50
ven en_src 0 pwl(0 0 1n 0 2n {vdd})
ren en_src en 50
vpd pd 0 dc 0

* Bank code from 0 to 7, one every 40 ns, 1 ns edges
vbank0 bank0 0 pulse(0 {vdd} 59.5n 1n 1n 39n 80n)
vbank1 bank1 0 pulse(0 {vdd} 99.5n 1n 1n 79n 160n)
vbank2 bank2 0 pulse(0 {vdd} 179.5n 1n 1n 159n 320n)

* Tail code 8, then 15 for the second half of each bank code
vtail3 tail3 0 dc {vdd}
vtail0 tail0 0 pulse(0 {vdd} 39.5n 1n 1n 19n 40n)
vtail1 tail1 0 pulse(0 {vdd} 39.5n 1n 1n 19n 40n)
vtail2 tail2 0 pulse(0 {vdd} 39.5n 1n 1n 19n 40n)

* -25 dBm at the band centre from the 50 ohm source
brfp rfp_src 0 v = {large} * sin(6.283185307 * 2.44e9 * time)
brfn rfn_src 0 v = -{large} * sin(6.283185307 * 2.44e9 * time)
rsp rfp_src rfp 25
rsn rfn_src rfn 25

* DONE low keeps the comparator armed, as while calibrating
vdone done 0 0
xdut vdd 0 rfp rfn bbp bbn ibias vref clk en pd bank0 bank1 bank2 tail0 tail1 tail2 tail3 cmp done flex_tank
cbbp bbp 0 0.5p
cbbn bbn 0 0.5p
ccmp cmp 0 10f

ikick xdut.lop xdut.lon pulse(0 2m 6n 50p 50p 0.2n 1)

.control
set wr_singlescale
set wr_vecnames
save v(xdut.lop) v(xdut.lon)
option klu
tran 10p $&run_end 0 10p
wrdata stress.txt v(xdut.lop) v(xdut.lon)
.endc
.end
