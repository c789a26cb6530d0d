* mixer: switch conductance, gate coupling and IF load capacitance
.include ../cells/bias.spice
.include ../cells/mixer_quad.spice
.include ../cells/bb_amp.spice

.param vdd=1.8

vdd vdd 0 {vdd}
iref vdd ibias 10u
ven en 0 {vdd}
xbias ibias nbias pbias vcm vg vbk en 0 eni vdd 0 bias

* Buffered copy of VCM for the test circuits, so that their currents leave the bias alone
ecm cm 0 vcm 0 1

* Conductance: RF nodes 10 mV above IF nodes at the common mode, two switches conduct
vrf rf cm dc 10m
vif if cm dc 0
vgate gate 0 dc 0.6
vlo lo 0 dc {vdd - 0.55}
xsw rf rf if if lo lo gate 0 mixer_quad

* Threshold: four switches diode-connected at the replica's 0.67 uA/um
idiode vdd dg dc 96.5u
xdiode dg dg cm cm lo lo dg 0 mixer_quad

* Gate coupling: LO drive with the gates biased at VG and the switch channels grounded at the common mode
vlop lop lo_dc dc 0 ac 0.5
vlon lon lo_dc dc 0 ac -0.5
vlodc lo_dc 0 dc {vdd - 0.55}
vxrf xrf cm dc 0
vxif xif cm dc 0
xcouple xrf xrf xif xif lop lon vg 0 mixer_quad

* IF load: bb_amp inputs with the switch junctions, switches held off
vqrf qrf cm dc 0
xquiet qrf qrf ifp ifn lo lo 0 0 mixer_quad
rifp ifp cm 1meg
rifn ifn cm 1meg
iif ifn ifp dc 0 ac 0
xbb ifp ifn bbp bbn pbias en vdd 0 bb_amp
cbbp bbp 0 0.5p
cbbn bbn 0 0.5p

.control
set wr_singlescale
set wr_vecnames

* Common mode and gate bias
op
let vcm_v = v(vcm)
let vg_v = v(vg)
let threshold_v = v(dg) - v(cm)
print vcm_v vg_v threshold_v

* Conductance of one switch against gate voltage
dc vgate 0 1.8 5m
let conductance = -i(vrf) / 2 / 10m
wrdata mixer_switch.txt conductance

* Gate swing per LO swing at 2.44 GHz
ac lin 1 2.44g 2.44g
let coupling = mag(v(xcouple.gp) - v(xcouple.gn)) / mag(v(lop) - v(lon))
print coupling

* IF capacitance, differential, at 10 MHz
alter iif ac = 1
ac lin 1 10meg 10meg
let if_capacitance = -1 / (2 * pi * 10e6 * imag(v(ifp) - v(ifn)))
print if_capacitance
.endc
.end
