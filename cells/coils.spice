* Lumped coils

* coil_vco: 4 nH differential, Q 10 at 2.44 GHz, centre tap CT
* Each half is 2 nH with a series loss of w L / Q = 3.07 ohm at 2.44 GHz.
.subckt coil_vco P N CT
lhalf_p P mid_p 2n
rloss_p mid_p CT 3.07
lhalf_n N mid_n 2n
rloss_n mid_n CT 3.07
.ends coil_vco

* coil_in: 9 nH differential, Q 10 at 2.44 GHz, centre tap CT
* 9 nH sets the port unloaded Q near 6 once the mixer loads it (see input_match).
.subckt coil_in P N CT
lhalf_p P mid_p 4.5n
rloss_p mid_p CT 6.90
lhalf_n N mid_n 4.5n
rloss_n mid_n CT 6.90
.ends coil_in
