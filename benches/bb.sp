* bb: baseband amplifier driven through the mixer at on-resistance
.include ../cells/bias.spice
.include ../cells/bb_amp.spice

.param vdd=1.8
* 500 ohm differential tank resistance, switch gates at VG plus the mean overdrive of a 0.54 V sine
.param rtank=500 overdrive=0.34

vdd vdd 0 {vdd}
ven en 0 {vdd}
iref vdd ibias 10u
xbias ibias nbias pbias vcm vg vbk en 0 eni vdd 0 bias

* Source: the tank resistance from VCM, differential ac 1 V
vacp srcp vcm dc 0 ac 0.5
vacn srcn vcm dc 0 ac -0.5
rtp srcp rfp {rtank/2}
rtn srcn rfn {rtank/2}

* Conducting switches of the quad, gates at VG plus the overdrive
vgate gate vg dc {overdrive}
xswp rfp gate ifp 0 sky130_fd_pr__nfet_01v8 l=0.15 w=36 nf=6 ad=5.94 as=7.68 pd=38 ps=50.6
xswn rfn gate ifn 0 sky130_fd_pr__nfet_01v8 l=0.15 w=36 nf=6 ad=5.94 as=7.68 pd=38 ps=50.6
* Off switches load the IF nodes with their junctions
xoffp rfn vcm ifp 0 sky130_fd_pr__nfet_01v8 l=0.15 w=36 nf=6 ad=5.94 as=7.68 pd=38 ps=50.6
xoffn rfp vcm ifn 0 sky130_fd_pr__nfet_01v8 l=0.15 w=36 nf=6 ad=5.94 as=7.68 pd=38 ps=50.6

xdut ifp ifn bbp bbn pbias en vdd 0 bb_amp
cbbp bbp 0 0.5p
cbbn bbn 0 0.5p

.control
* Headroom of the cascode and the pair over their Vdsat
op
let casc_margin_p = abs(@m.xdut.xmc1.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xmc1.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let casc_margin_n = abs(@m.xdut.xmc2.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xmc2.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let pair_margin_p = abs(@m.xdut.xm1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xm1.msky130_fd_pr__pfet_01v8[vdsat])
let pair_margin_n = abs(@m.xdut.xm2.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xm2.msky130_fd_pr__pfet_01v8[vdsat])
let cascode_margin_v = min(casc_margin_p, casc_margin_n)
let pair_margin_v = min(pair_margin_p, pair_margin_n)
let output_dc_v = v(bbp)
let cascode_gate_v = v(xdut.vbc)
print cascode_margin_v pair_margin_v output_dc_v cascode_gate_v

* Gain and bandwidth through the conducting switches
ac dec 40 100k 5g
let gain = db(v(bbp) - v(bbn))
let amp_gain = db((v(bbp) - v(bbn)) / (v(ifp) - v(ifn)))
meas ac gain_1mhz_db find gain at=1meg
meas ac gain_10mhz_db find gain at=10meg
meas ac bb_gain_1mhz_db find amp_gain at=1meg
meas ac bb_gain_10mhz_db find amp_gain at=10meg
let edge = gain_1mhz_db - 3
meas ac bw_hz when gain=edge fall=1
let bw_mhz = bw_hz / 1e6
print bw_mhz

* Amplifier's own pole, IF nodes to output
let amp_edge = bb_gain_1mhz_db - 3
meas ac bb_pole_hz when amp_gain=amp_edge fall=1
let bb_pole_mhz = bb_pole_hz / 1e6
print bb_pole_mhz
.endc
.end
