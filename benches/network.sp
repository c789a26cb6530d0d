* network: input network seen from the mixer, on every trim code
.include ../cells/bias.spice
.include ../cells/coils.spice
.include ../cells/input_match.spice
.include ../cells/mixer_quad.spice

.param vdd=1.8

vdd vdd 0 {vdd}
iref vdd ibias 10u
ven en 0 {vdd}
xbias ibias nbias pbias vcm vg vbk en 0 eni vdd 0 bias

* Trim pins, set by the control block
vk0 k0 0 0
vk1 k1 0 0
vk2 k2 0 0

* Source: 50 ohm differential, 1 V a side, so the gain reads against the matched port voltage
vsp sp 0 dc 0 ac 1
vsn sn 0 dc 0 ac -1
rsp sp rfp 25
rsn sn rfn 25
xmatch rfp rfn xp xn k0 k1 k2 vbk vdd 0 input_match
xcoil xp xn vcm coil_in

* Mixer switches held off, so only their junction and overlap capacitance loads the network
xmix xp xn ifp ifn lo lo 0 0 mixer_quad
vlo lo 0 {vdd - 0.55}
rifp ifp vcm 100k
rifn ifn vcm 100k

* Test current for the output impedance
iz xn xp dc 0 ac 0

.csparam vddv={vdd}
.control
set wr_singlescale
set wr_vecnames
foreach code 0 1 2 3 4 5 6 7
  let pin0 = vddv * ($code - 2 * floor($code / 2))
  let pin1 = vddv * (floor($code / 2) - 2 * floor($code / 4))
  let pin2 = vddv * floor($code / 4)
  alter vk0 dc = $&pin0
  alter vk1 dc = $&pin1
  alter vk2 dc = $&pin2

  * Open-circuit gain from the port
  alter vsp ac = 1
  alter vsn ac = -1
  alter iz ac = 0
  ac lin 241 1.6g 4g
  let gain = mag(v(xp) - v(xn))
  wrdata network_gain_$code gain

  * Output impedance with the source quiet
  alter vsp ac = 0
  alter vsn ac = 0
  alter iz ac = 1
  ac lin 241 1.6g 4g
  let resistance = real(v(xp) - v(xn))
  let reactance = imag(v(xp) - v(xn))
  wrdata network_impedance_$code resistance reactance
end
print vddv
.endc
.end
