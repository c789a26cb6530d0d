* vco_core: start-up with coil_vco from a 10 uV kick
.include ../cells/coils.spice

.param vdd=1.8
* Bank stand-in: one MIM near the mid-code differential capacitance
.param cbank_side=20

* Supply, enable and the tail reference
vdd vdd 0 {vdd}
ven en 0 pwl(0 0 10n 0 10.1n {vdd})
iref vdd nbias 100u

* Tail mirror: one 40 um finger as diode, 14 such fingers as the 1.4 mA base, switched in the drain
xref nbias nbias 0 0 sky130_fd_pr__nfet_01v8 l=0.5 w=40 nf=1 ad=11.6 as=11.6 pd=80.6 ps=80.6
xbase base nbias 0 0 sky130_fd_pr__nfet_01v8 l=0.5 w=560 nf=14 ad=81.2 as=81.2 pd=564 ps=564
xswitch tail en base 0 sky130_fd_pr__nfet_01v8 l=0.15 w=42 nf=3 ad=9 as=9 pd=57.3 ps=57.3

* Tank
xcoil lop lon ct coil_vco
xbank lop lon sky130_fd_pr__cap_mim_m3_1 w={cbank_side} l={cbank_side} m=1
xdut lop lon tail vdd 0 vco_core

* 10 uV kick: 50 nA for 0.2 ns into about 1 pF of tank
ikick lop lon pulse(0 50n 11n 10p 10p 0.2n 1)

.control
set num_threads=1
save v(lop) v(lon) v(en) v(tail)
tran 10p 200n 0 10p

* Settled swing as the mean differential peak over the last 40 ns
let diff = v(lop) - v(lon)
meas tran diff_max max diff from=160n to=200n
meas tran diff_min min diff from=160n to=200n
let settled_swing_v = (diff_max - diff_min) / 2
print settled_swing_v

* First crossing of 90% of it after enable
let magnitude = abs(diff)
let threshold = 0.9 * settled_swing_v
meas tran enable_s when v(en)=0.9 rise=1
meas tran reach_s when magnitude=$&threshold rise=1 from=10n
let start_ns = (reach_s - enable_s) * 1e9
print start_ns

* LO frequency over the settled window
meas tran cross_first when diff=0 rise=2 from=160n
meas tran cross_last when diff=0 rise=42 from=160n
let lo_ghz = 40 / (cross_last - cross_first) / 1e9
print lo_ghz
meas tran tail_v avg v(tail) from=160n to=200n
.endc
.end
