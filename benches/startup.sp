* startup: VCO start on the base current from a 10 uV kick, in band and on bank 7
.include ../cells/flex_tank.spice

.param vdd=1.8
.param t_search=60n t_segment=20n t_settled=250n t_end=400n

* Supplies and references
vdd vdd 0 {vdd}
iref vdd ibias 10u
vref vref_src 0 1.2
rref vref_src vref 1k
vclk clk_src 0 pulse(0 {vdd} 0 1n 1n 24n 50n)
rclk clk_src clk 50

* Enable: the bank search on the base current, then a start from rest on the picked code at
* 151.5 ns and one on bank 7 at 301.5 ns, each 1 ns after a clock edge
ven en_src 0 pwl(0 0 1n 0 2n {vdd} 142n {vdd} 143n 0 151n 0 152n {vdd} 252n {vdd} 253n 0 301n 0 302n {vdd})
ren en_src en 50
vpd pd 0 dc 0

* Base current only: tail code 0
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

xdut vdd 0 rfp rfn bbp bbn ibias vref clk en pd bank0 bank1 bank2 tail0 tail1 tail2 tail3 cmp done flex_tank
cbbp bbp 0 0.5p
cbbn bbn 0 0.5p
ccmp cmp 0 10f

* No logic: DONE held low, so the comparator stays armed while EN is high
vdone done 0 0

* Kicks: 2 mA for the search, then 10 uV (50 nA for 0.2 ns into about 1 pF) for each start
ikick xdut.lop xdut.lon pulse(0 2m 6n 50p 50p 0.2n 1)
ikick2 xdut.lop xdut.lon pulse(0 50n 153n 10p 10p 0.2n 1)
ikick3 xdut.lop xdut.lon pulse(0 50n 303n 10p 10p 0.2n 1)

.csparam vddv={vdd}
.csparam start_bank=3
.csparam pushing=0
.csparam search_start={t_search}
.csparam segment={t_segment}
.csparam settled={t_settled}
.csparam run_end={t_end}
.control
set wr_singlescale
set wr_vecnames
save v(xdut.lop) v(xdut.lon) v(en) v(xdut.tailn) v(xdut.nbias) v(tail0) v(tail1) v(tail2) v(tail3)

* Find the in-band code on the base current, then start from rest on it
let search_mode = 0
.include bank_search.inc

* Start from rest on bank 7, the lowest tank resistance
alter vbank0 dc = $&vddv
alter vbank1 dc = $&vddv
alter vbank2 dc = $&vddv
resume
meas tran tail_node_v avg v(xdut.tailn) from=220n to=250n
meas tran nbias_v avg v(xdut.nbias) from=145n to=150n
wrdata startup.txt v(xdut.lop) v(xdut.lon) v(en)
.endc
.end
