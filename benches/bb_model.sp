* bb_model: baseband amplifier input noise and large-signal transfer
.include ../cells/bias.spice
.include ../cells/bb_amp.spice

.param vdd=1.8

vdd vdd 0 {vdd}
iref vdd ibias 10u
ven en 0 {vdd}
xbias ibias nbias pbias vcm vg vbk en 0 eni vdd 0 bias

* Differential drive about the mixer common mode, noiseless
vdiff diff 0 dc 0 ac 1
ep inp vcm diff 0 0.5
en inn vcm diff 0 -0.5
xdut inp inn bbp bbn pbias en vdd 0 bb_amp
cbbp bbp 0 0.5p
cbbn bbn 0 0.5p

.control
set wr_singlescale
set wr_vecnames

* Input noise at 1 MHz, flicker included
noise v(bbp, bbn) vdiff lin 1 1meg 1meg
setplot noise1
let bb_input_noise = inoise_spectrum
print bb_input_noise
setplot const

* Transfer of the differential input
dc vdiff -0.3 0.3 2m
let output = v(bbp) - v(bbn)
wrdata bb_transfer.txt output
.endc
.end
