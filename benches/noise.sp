* noise: DSB noise figure estimate at 1 MHz IF
.include ../cells/flex_tank.spice

.param vdd=1.8 amp=1m
.param t_search=360n t_segment=30n t_settled=930n t_window=950n t_end=1150n

* Whole circuit: a first calibration on bank 3, the bank search, then a calibration on the picked code
vdd vdd 0 {vdd}
iref vdd ibias 10u
vref vref_src 0 1.2
rref vref_src vref 1k
vclk clk_src 0 pulse(0 {vdd} 0 1n 1n 24n 50n)
rclk clk_src clk 50
ven en_src 0 pwl(0 0 1n 0 2n {vdd} 512n {vdd} 513n 0 551n 0 552n {vdd})
ren en_src en 50
vbank0 bank0 0 dc {vdd}
vbank1 bank1 0 dc {vdd}
vbank2 bank2 0 dc 0

aadc [clk en cmp] [dclk den dcmp] logic_in
.model logic_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=20p fall_delay=20p
acal [dcmp den dclk] [ddone dt3 dt2 dt1 dt0] amp_cal
.model amp_cal d_cosim simulation="ivlng" sim_args=["$ROOT/build/amp_cal.vvp"] delay=100p
adac [dt0 dt1 dt2 dt3 ddone] [tail0 tail1 tail2 tail3 done] logic_out
.model logic_out dac_bridge out_low=0 out_high={vdd} t_rise=200p t_fall=200p

* Tone 10 MHz above the calibrated LO, set once the search has run
vftone ftone 0 dc 2.45e9
vsig sig_on 0 pwl(0 0 {t_settled+1n} 0 {t_settled+2n} 1)
brfp rfp_src 0 v = {amp} * v(sig_on) * sin(6.283185307 * v(ftone) * time)
brfn rfn_src 0 v = -{amp} * v(sig_on) * sin(6.283185307 * v(ftone) * time)
rsp rfp_src rfp 25
rsn rfn_src rfn 25
xdut vdd 0 rfp rfn bbp bbn ibias vref clk en bank0 bank1 bank2 tail0 tail1 tail2 tail3 cmp flex_tank
cbbp bbp 0 0.5p
cbbn bbn 0 0.5p
ikick xdut.lop xdut.lon pulse(0 2m 6n 50p 50p 0.2n 1)
ikick2 xdut.lop xdut.lon pulse(0 2m 556n 50p 50p 0.2n 1)

* RF network copies, each with the mixer switching loss as a noiseless resistor
* Each source gives 2 V open circuit, so 1 V available.
.param rmix1=300 rmix2=450 rmix3=650 rmix4=900 rmix5=1300 rmix6=2000 rmix7=4000
.subckt rf_network srcp srcn out_p out_n k0 k1 k2 vcm vdd rmix=800
rsp srcp rfp 25
rsn srcn rfn 25
rdc srcn 0 1g noisy=0
xmatch rfp rfn out_p out_n k0 k1 k2 vdd 0 input_match
xcoil out_p out_n vcm coil_in
xmixer out_p out_n ifp ifn lo lo 0 0 mixer_quad
vlo lo 0 dc 1
cifp ifp 0 65f
cifn ifn 0 65f
rload out_p out_n {rmix} noisy=0
.ends rf_network
vsrc1 sp1 sn1 dc 0 ac 2
xrf1 sp1 sn1 po1 no1 bank0 bank1 bank2 xdut.vcm vdd rf_network rmix={rmix1}
vsrc2 sp2 sn2 dc 0 ac 2
xrf2 sp2 sn2 po2 no2 bank0 bank1 bank2 xdut.vcm vdd rf_network rmix={rmix2}
vsrc3 sp3 sn3 dc 0 ac 2
xrf3 sp3 sn3 po3 no3 bank0 bank1 bank2 xdut.vcm vdd rf_network rmix={rmix3}
vsrc4 sp4 sn4 dc 0 ac 2
xrf4 sp4 sn4 po4 no4 bank0 bank1 bank2 xdut.vcm vdd rf_network rmix={rmix4}
vsrc5 sp5 sn5 dc 0 ac 2
xrf5 sp5 sn5 po5 no5 bank0 bank1 bank2 xdut.vcm vdd rf_network rmix={rmix5}
vsrc6 sp6 sn6 dc 0 ac 2
xrf6 sp6 sn6 po6 no6 bank0 bank1 bank2 xdut.vcm vdd rf_network rmix={rmix6}
vsrc7 sp7 sn7 dc 0 ac 2
xrf7 sp7 sn7 po7 no7 bank0 bank1 bank2 xdut.vcm vdd rf_network rmix={rmix7}

* Baseband amplifier with its own bias, driven from VCM with no source resistance
iref2 vdd ibias2 10u
xbias ibias2 nbias2 pbias2 vcm2 vg2 vdd vdd 0 bias
vbbin bbinp vcm2 dc 0 ac 1
xbb bbinp vcm2 bbop bbon pbias2 vcm2 vdd vdd 0 bb_amp
cbop bbop 0 0.5p
cbon bbon 0 0.5p

* One switch finger group with 10 mV across it, for its resistance against Vgs
vsw_gate swg xdut.vcm dc 0.8
vsw_drain swd xdut.vcm dc 10m
xsw swd swg xdut.vcm 0 sky130_fd_pr__nfet_01v8 l=0.15 w=36 nf=18 ad=5.2 as=5.2 pd=40 ps=40

.csparam vddv={vdd}
.csparam search_start={t_search}
.csparam segment={t_segment}
.csparam settled={t_settled}
.csparam window_start={t_window}
.csparam window_stop={t_end}
.csparam run_end={t_end}
.csparam source_amplitude={amp}
.csparam rmix_ohm1={rmix1}
.csparam rmix_ohm2={rmix2}
.csparam rmix_ohm3={rmix3}
.csparam rmix_ohm4={rmix4}
.csparam rmix_ohm5={rmix5}
.csparam rmix_ohm6={rmix6}
.csparam rmix_ohm7={rmix7}
.control
set wr_singlescale
set wr_vecnames
save v(xdut.lop) v(xdut.lon) v(xdut.xp) v(xdut.xn) v(xdut.xmixer.gp) v(xdut.ifp) v(xdut.vg) v(xdut.vcm) v(tail0) v(tail1) v(tail2) v(tail3)

* Find the in-band code and calibrate on it
let search_mode = 0
.include bank_search.inc

* Tone 10 MHz above the LO, then the LO window: duty, overdrive and tank gain
let tone_hz = lo_ghz * 1e9 + 10e6
alter vftone dc = $&tone_hz
resume
wrdata noise_tran.txt v(xdut.lop) v(xdut.lon) v(xdut.xp) v(xdut.xn) v(xdut.xmixer.gp) v(xdut.ifp) v(xdut.vg) v(xdut.vcm)
let harmonic1 = lo_ghz * 1e9
let harmonic3 = 3 * harmonic1
let harmonic5 = 5 * harmonic1
set fh1 = "$&harmonic1"
set fh3 = "$&harmonic3"
set fh5 = "$&harmonic5"
set ftone = "$&tone_hz"

* Save everything from here on
delete all
print tone_hz source_amplitude window_start window_stop rmix_ohm1 rmix_ohm2 rmix_ohm3 rmix_ohm4 rmix_ohm5 rmix_ohm6 rmix_ohm7

* Switch resistance against Vgs
dc vsw_gate 0.3 1.3 0.005
wrdata switch_dc.txt i(vsw_drain)

* Tank gain of each copy at the tone
ac lin 1 $ftone $ftone
let tank_gain1 = mag(v(po1) - v(no1))
let tank_gain2 = mag(v(po2) - v(no2))
let tank_gain3 = mag(v(po3) - v(no3))
let tank_gain4 = mag(v(po4) - v(no4))
let tank_gain5 = mag(v(po5) - v(no5))
let tank_gain6 = mag(v(po6) - v(no6))
let tank_gain7 = mag(v(po7) - v(no7))
print tank_gain1 tank_gain2 tank_gain3 tank_gain4 tank_gain5 tank_gain6 tank_gain7

* Tank noise of each copy at the first three odd LO harmonics
foreach copy 1 2 3 4 5 6 7
  noise v(po$copy, no$copy) vsrc$copy lin 1 $fh1 $fh1
  let onoise_h1_c$copy = onoise_spectrum
  let inoise_h1_c$copy = inoise_spectrum
  print onoise_h1_c$copy inoise_h1_c$copy
  noise v(po$copy, no$copy) vsrc$copy lin 1 $fh3 $fh3
  let onoise_h3_c$copy = onoise_spectrum
  let inoise_h3_c$copy = inoise_spectrum
  print onoise_h3_c$copy inoise_h3_c$copy
  noise v(po$copy, no$copy) vsrc$copy lin 1 $fh5 $fh5
  let onoise_h5_c$copy = onoise_spectrum
  let inoise_h5_c$copy = inoise_spectrum
  print onoise_h5_c$copy inoise_h5_c$copy
end

* Baseband amplifier input-referred noise at 1 MHz
noise v(bbop, bbon) vbbin lin 1 1meg 1meg
let bb_inoise = inoise_spectrum
print bb_inoise
.endc
.end
