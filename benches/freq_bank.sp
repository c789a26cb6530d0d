* freq_bank: tank resonance of every bank code on the VCO coil
.include ../cells/coils.spice

.param vdd=1.8
.csparam vddv={vdd}

* Supply and bank bits
vdd vdd 0 {vdd}
vk0 k0 0 dc 0
vk1 k1 0 dc 0
vk2 k2 0 dc 0

* Plate bias from the bias cell's divider
vbk vbk_src 0 {vdd/2}
rbk vbk_src vbk 25k

* Tank: coil, a MIM for the core's 0.3 pF, bank
xcoil lop lon ct coil_vco
vct ct 0 {vdd/2}
xcore lop lon sky130_fd_pr__cap_mim_m3_1 w=12 l=12 m=1
xdut lop lon k0 k1 k2 vbk vdd 0 freq_bank

* Differential test current into the tank
iin lon lop dc 0 ac 1

.control
set num_threads=1

* Find each code's resonance where the tank phase falls through zero.
* That is where the VCO runs, a little below the impedance peak of the lossy coil.
let freqs = vector(8)
let code = 0
while code < 8
  let bit0 = vddv * (code % 2)
  let bit1 = vddv * (floor(code / 2) % 2)
  let bit2 = vddv * floor(code / 4)
  alter vk0 dc = bit0
  alter vk1 dc = bit1
  alter vk2 dc = bit2
  ac lin 1201 1.8g 3.0g
  let zph = ph(v(lop) - v(lon))
  meas ac fres when zph=0 fall=1
  let const.freqs[code] = fres
  setplot const
  let code = code + 1
end

* Take the steps between adjacent codes, positive when the frequency falls
let steps = vector(7)
let monotonic = 1
let k = 0
while k < 7
  let steps[k] = (freqs[k] - freqs[k + 1]) / 1e6
  if steps[k] <= 0
    let monotonic = 0
  end
  let k = k + 1
end
let step_max_mhz = vecmax(steps)
let f_code0_ghz = freqs[0] / 1e9
let f_code7_ghz = freqs[7] / 1e9
print steps
print f_code0_ghz f_code7_ghz step_max_mhz monotonic
.endc
.end
