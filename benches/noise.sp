* noise: DSB noise figure estimate at 1 MHz IF
.include ../cells/flex_tank.spice

.param vdd=1.8
.param code3=0 code2=1 code1=0 code0=0 bank=4
.param ftone=2.445e9 amp=1m

* Whole circuit for the short LO transient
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
brfp rfp_src 0 v = {amp} * sin(6.283185307 * {ftone} * time)
brfn rfn_src 0 v = -{amp} * sin(6.283185307 * {ftone} * time)
rsp rfp_src rfp 25
rsn rfn_src rfn 25
xdut vdd 0 rfp rfn bbp bbn ibias vref clk en bank0 bank1 bank2 tail0 tail1 tail2 tail3 cmp flex_tank
cbbp bbp 0 0.5p
cbbn bbn 0 0.5p
ccmp cmp 0 10f
ikick xdut.lop xdut.lon pulse(0 2m 5n 50p 50p 0.2n 1)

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
xbb bbinp vcm2 bbop bbon pbias2 vdd vdd 0 bb_amp
cbop bbop 0 0.5p
cbon bbon 0 0.5p

* One switch finger group with 10 mV across it, for its resistance against Vgs
vsw_gate swg xdut.vcm dc 0.8
vsw_drain swd xdut.vcm dc 10m
xsw swd swg xdut.vcm 0 sky130_fd_pr__nfet_01v8 l=0.15 w=24 nf=12 ad=3.5 as=3.5 pd=27 ps=27

.csparam tone_hz={ftone}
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
save v(xdut.lop) v(xdut.lon) v(xdut.xp) v(xdut.xn) v(xdut.xmixer.gp) v(xdut.ifp) v(xdut.vg) v(xdut.vcm)

* Short LO transient: duty, overdrive and tank gain
tran 10p 160n 0 10p
wrdata noise_tran.txt v(xdut.lop) v(xdut.lon) v(xdut.xp) v(xdut.xn) v(xdut.xmixer.gp) v(xdut.ifp) v(xdut.vg) v(xdut.vcm)
let vlo = v(xdut.lop) - v(xdut.lon)
meas tran tfirst when vlo=0 rise=1 from=60n to=160n
meas tran tlast when vlo=0 rise=201 from=60n to=160n
let flo = 200 / (tlast - tfirst)
let harmonic1 = flo
let harmonic3 = 3 * flo
let harmonic5 = 5 * flo
set fh1 = "$&harmonic1"
set fh3 = "$&harmonic3"
set fh5 = "$&harmonic5"
set ftone = "$&tone_hz"

* Save everything from here on
delete all
print flo tone_hz source_amplitude rmix_ohm1 rmix_ohm2 rmix_ohm3 rmix_ohm4 rmix_ohm5 rmix_ohm6 rmix_ohm7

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
