* noise_ac: tank, switch and amplifier noise at the calibrated code
.include ../cells/flex_tank.spice

.param vdd=1.8 bank=0 f_lo=2.44e9 f_tone=2.45e9

vdd vdd 0 {vdd}
iref vdd ibias 10u
xbias ibias nbias pbias vcm vg vbk vdd 0 eni vdd 0 bias
vbank0 bank0 0 dc {vdd * (bank - 2 * floor(bank / 2))}
vbank1 bank1 0 dc {vdd * (floor(bank / 2) - 2 * floor(bank / 4))}
vbank2 bank2 0 dc {vdd * floor(bank / 4)}

* RF network with the mixer switching loss as a noiseless resistor, stepped over seven values
* The source gives 2 V open circuit, so 1 V available.
.param rmix1=300 rmix2=450 rmix3=650 rmix4=900 rmix5=1300 rmix6=2000 rmix7=4000
vsrc srcp srcn dc 0 ac 2
rdc srcn 0 1g noisy=0
rsp srcp rfp 25
rsn srcn rfn 25
xmatch rfp rfn xp xn bank0 bank1 bank2 vbk vdd 0 input_match
xcoil xp xn vcm coil_in
xmixer xp xn ifp ifn lo lo 0 0 mixer_quad
vlo lo 0 dc 1
cifp ifp 0 65f
cifn ifn 0 65f
rload xp xn {rmix1} noisy=0

* Baseband amplifier driven from VCM with no source resistance
vbbin bbinp vcm dc 0 ac 1
xbb bbinp vcm bbop bbon pbias vdd vdd 0 bb_amp
cbop bbop 0 0.5p
cbon bbon 0 0.5p

* One switch with 10 mV across it, for its resistance against Vgs
vsw_gate swg vcm dc 0.8
vsw_drain swd vcm dc 10m
xsw swd swg vcm 0 sky130_fd_pr__nfet_01v8 l=0.15 w=36 nf=6 ad=5.94 as=7.68 pd=38 ps=50.6

.csparam harmonic1={f_lo}
.csparam harmonic3={3 * f_lo}
.csparam harmonic5={5 * f_lo}
.csparam tone={f_tone}
.csparam rmix_ohm1={rmix1}
.csparam rmix_ohm2={rmix2}
.csparam rmix_ohm3={rmix3}
.csparam rmix_ohm4={rmix4}
.csparam rmix_ohm5={rmix5}
.csparam rmix_ohm6={rmix6}
.csparam rmix_ohm7={rmix7}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set fh1 = "$&harmonic1"
set fh3 = "$&harmonic3"
set fh5 = "$&harmonic5"
set ftone = "$&tone"
print rmix_ohm1 rmix_ohm2 rmix_ohm3 rmix_ohm4 rmix_ohm5 rmix_ohm6 rmix_ohm7

* Switch resistance against Vgs
dc vsw_gate 0.3 1.3 0.005
wrdata switch_dc.txt i(vsw_drain)

* Tank gain and tank noise at the first three odd LO harmonics for each mixer load
foreach copy 1 2 3 4 5 6 7
  let load = rmix_ohm$copy
  alter rload = $&load
  ac lin 1 $ftone $ftone
  let tank_gain$copy = mag(v(xp) - v(xn))
  print tank_gain$copy
  noise v(xp, xn) vsrc lin 1 $fh1 $fh1
  let onoise_h1_c$copy = onoise_spectrum
  let inoise_h1_c$copy = inoise_spectrum
  print onoise_h1_c$copy inoise_h1_c$copy
  noise v(xp, xn) vsrc lin 1 $fh3 $fh3
  let onoise_h3_c$copy = onoise_spectrum
  let inoise_h3_c$copy = inoise_spectrum
  print onoise_h3_c$copy inoise_h3_c$copy
  noise v(xp, xn) vsrc lin 1 $fh5 $fh5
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
