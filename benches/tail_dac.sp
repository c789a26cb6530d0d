* tail_dac: DNL over the 16 codes with TAIL held
.include ../cells/tail_dac.spice

.param vdd=1.8
* Tail node of the VCO at the slow corners, used at every corner for the least headroom
.param vtail=0.4

vdd vdd 0 {vdd}
ven en 0 {vdd}

* NBIAS from a diode of ten units at 100 uA, drawn as one 40 um finger like a DAC unit
iref vdd nbias 100u
xdiode nbias nbias 0 0 sky130_fd_pr__nfet_01v8 l=0.5 w=40 nf=1 ad=11.6 as=11.6 pd=80.6 ps=80.6

* Code from one swept source, one bit a line
vcode code 0 dc 0
.func bit_of(c, b) {floor(c / pow(2, b)) - 2 * floor(c / pow(2, b + 1))}
bb0 b0 0 v = {vdd} * bit_of(floor(v(code) + 0.5), 0)
bb1 b1 0 v = {vdd} * bit_of(floor(v(code) + 0.5), 1)
bb2 b2 0 v = {vdd} * bit_of(floor(v(code) + 0.5), 2)
bb3 b3 0 v = {vdd} * bit_of(floor(v(code) + 0.5), 3)

vtail tail 0 dc {vtail}
xdut tail en b0 b1 b2 b3 nbias vdd 0 tail_dac

.control
set num_threads=1
dc vcode 0 15 1
let itail = -i(vtail)

* Step of each code against the mean step over the full scale
let lsb = (itail[15] - itail[0]) / 15
let step = itail[1,15] - itail[0,14]
let dnl = step / lsb - 1
let dnl_lsb = vecmax(abs(dnl))
let dnl_min_lsb = vecmin(dnl)
let base_ma = itail[0] * 1e3
let lsb_ua = lsb * 1e6
let full_ma = itail[15] * 1e3
print dnl
print dnl_lsb dnl_min_lsb base_ma lsb_ua full_ma
.endc
.end
