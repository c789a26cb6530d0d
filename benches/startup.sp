* startup: VCO start on the base current from a 10 uV kick
.include ../cells/flex_tank.spice

.param vdd=1.8

* Supplies and references
vdd vdd 0 {vdd}
iref vdd ibias 10u
vref vref_src 0 1.2
rref vref_src vref 1k
vclk clk_src 0 pulse(0 {vdd} 0 1n 1n 24n 50n)
rclk clk_src clk 50

* Enable 1 ns after a clock edge; bias has been up since time zero
ven en_src 0 pwl(0 0 51n 0 52n {vdd})
ren en_src en 50

* Code 0 and bank code 3
vbank0 bank0 0 dc {vdd}
vbank1 bank1 0 dc {vdd}
vbank2 bank2 0 dc 0
vtail0 tail0 0 dc 0
vtail1 tail1 0 dc 0
vtail2 tail2 0 dc 0
vtail3 tail3 0 dc 0

* Quiet RF port
rsp rfp 0 25
rsn rfn 0 25

xdut vdd 0 rfp rfn bbp bbn ibias vref clk en bank0 bank1 bank2 tail0 tail1 tail2 tail3 cmp flex_tank
cbbp bbp 0 0.5p
cbbn bbn 0 0.5p
ccmp cmp 0 10f

* 10 uV kick: 50 nA for 0.2 ns into about 1 pF of tank
ikick xdut.lop xdut.lon pulse(0 50n 53n 10p 10p 0.2n 1)

.control
set wr_singlescale
set wr_vecnames
save v(xdut.lop) v(xdut.lon) v(en) v(xdut.tailn) v(xdut.nbias)
tran 10p 250n 0 10p
meas tran tail_node_v avg v(xdut.tailn) from=200n to=250n
meas tran tail_node_idle_v avg v(xdut.tailn) from=40n to=50n
meas tran nbias_v avg v(xdut.nbias) from=40n to=50n
wrdata startup.txt v(xdut.lop) v(xdut.lon) v(en)
.endc
.end
