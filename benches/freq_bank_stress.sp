* freq_bank: device voltages on a driven tank

.param vdd=1.8 tank_dc=1.1 swing=0.8 r_vbk=25k c_vbk=2p
.param t_on=30n t_off=70n t_end=120n
.csparam t_on={t_on}
.csparam t_off={t_off}
.csparam t_end={t_end}

* Supply and plate bias as the bias cell gives it
vdd vdd 0 {vdd}
vbk vbk_src 0 {vdd/2}
rbk vbk_src vbk {r_vbk}
cbk vbk 0 {c_vbk}

* Tank sides at full swing, opposite in phase
vlop lop 0 sin({tank_dc} {swing} 2.44g 0 0 0)
vlon lon 0 sin({tank_dc} {swing} 2.44g 0 0 180)

* Every bit off, on from t_on, off again from t_off
vk0 k0 0 pwl(0 0 {t_on} 0 {t_on + 0.1n} {vdd} {t_off} {vdd} {t_off + 0.1n} 0)
vk1 k1 0 pwl(0 0 {t_on} 0 {t_on + 0.1n} {vdd} {t_off} {vdd} {t_off + 0.1n} 0)
vk2 k2 0 pwl(0 0 {t_on} 0 {t_on + 0.1n} {vdd} {t_off} {vdd} {t_off + 0.1n} 0)

xdut lop lon k0 k1 k2 vbk vdd 0 freq_bank

.control
set num_threads=1
tran 5p $&t_end 0 5p

* Name the held and switching windows
let from = vector(5)
let to = vector(5)
let from[0] = 10e-9
let to[0] = t_on
let from[1] = t_on
let to[1] = t_on + 10e-9
let from[2] = t_on + 10e-9
let to[2] = t_off
let from[3] = t_off
let to[3] = t_off + 20e-9
let from[4] = t_end - 20e-9
let to[4] = t_end
let tp = v(lop)
let tn = v(lon)
let vd = v(vdd)
let vk = v(vbk)
let zero = 0 * vd

* Take the largest terminal pair of each device group, window by window
foreach bit 0 1 2
  let pa = v(xdut.a{$bit})
  let pb = v(xdut.b{$bit})
  let kg = v(xdut.k{$bit}g)
  let kn = v(xdut.k{$bit}n)
  let kb = v(xdut.k{$bit}b)
  let kin = v(k{$bit})

  let mim = zero
  foreach pair tp-pa tn-pb
    let u = abs($pair)
    let mim = (mim + u + abs(mim - u)) / 2
  end
  let switch = zero
  foreach pair pa-pb pa-kg pb-kg pa pb kg
    let u = abs($pair)
    let switch = (switch + u + abs(switch - u)) / 2
  end
  let resistor = zero
  foreach pair pa-kb pb-kb pa pb kb
    let u = abs($pair)
    let resistor = (resistor + u + abs(resistor - u)) / 2
  end
  let driver = zero
  foreach pair kin-kn kin-vd kn-vd kn-kg kg-vd kin kn kg vd kn-kb kn-vk kb-vk kb vk
    let u = abs($pair)
    let driver = (driver + u + abs(driver - u)) / 2
  end

  * How far n diffusion falls below the substrate and p diffusion rises above its well
  let ndiff = -pa
  foreach node pb kb kn kg
    let u = -$node
    let ndiff = (ndiff + u + abs(ndiff - u)) / 2
  end
  let pdiff = kn - vd
  let u = kg - vd
  let pdiff = (pdiff + u + abs(pdiff - u)) / 2

  let w = 0
  foreach window held_off switching_on held_on switching_off settled_off
    let t1 = from[w]
    let t2 = to[w]
    meas tran mim_max max mim from=$&t1 to=$&t2
    meas tran switch_max max switch from=$&t1 to=$&t2
    meas tran resistor_max max resistor from=$&t1 to=$&t2
    meas tran driver_max max driver from=$&t1 to=$&t2
    meas tran n_below max ndiff from=$&t1 to=$&t2
    meas tran p_above max pdiff from=$&t1 to=$&t2
    echo bit $bit $window mim $&mim_max switch $&switch_max resistor $&resistor_max driver $&driver_max n_below $&n_below p_above $&p_above
    let w = w + 1
  end

  * Plate shortfall a search segment after the bit turns off, and the end of forward bias
  let plate_cm = (pa + pb) / 2
  let t1 = t_off + 18e-9
  let t2 = t_off + 20e-9
  meas tran cm_held avg plate_cm from=10e-9 to=$&t_on
  meas tran cm_late avg plate_cm from=$&t1 to=$&t2
  let shortfall_mv = (cm_held - cm_late) * 1000
  let forward_end = t_off
  meas tran forward_end when ndiff=0.1 fall=last
  let forward_ns = (forward_end - t_off) * 1e9
  echo bit $bit plate_held $&cm_held shortfall_20ns_mv $&shortfall_mv forward_ns $&forward_ns
end

* Plate bias droop while the plates charge, and the charge drawn from the source
meas tran vbk_low min vk from=$&t_off to=$&t_end
meas tran vbk_end find vk at=$&t_end
meas tran vbk_charge integ i(vbk) from=$&t_off to=$&t_end
.endc
.end
