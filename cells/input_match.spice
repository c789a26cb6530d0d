* Tapped-capacitor input match with BANK trim

.subckt input_match RFP RFN XP XN K0 K1 K2 VDD VSS
* Tap capacitors: with the pads, C2 over C1 lifts 50 ohm to the 500 ohm RF tank
* Both were set by an .ac sweep with the mixer's junctions and its switching loss as 790 ohm.
* The VCO tank is only two thirds MIM, so at the high capacitor corner the input resonance falls
* about 2% further than the LO, and the best match lies below the resonance. The tank therefore
* resonates above the LO, set by the rf bench so that S11 at the two band edges balances over the
* corners with the mixer's drawn RF wiring (about 9 fF a side) in place.
xc1p RFP XP sky130_fd_pr__cap_mim_m3_1 w=20.72 l=20.72 m=1 $ C1 0.87 pF a side, sets the resonance above the LO on each code
xc1n RFN XN sky130_fd_pr__cap_mim_m3_1 w=20.72 l=20.72 m=1
xc2 RFP RFN sky130_fd_pr__cap_mim_m3_1 w=15.63 l=15.63 m=1 $ C2 0.50 pF across the port, best match on code 0

* Trim bit 0: 20 fF differential, 5% of the tank like a bank LSB
xt0p XP a0 sky130_fd_pr__cap_mim_m3_1 w=4.36 l=4.36 m=1
xt0n XN b0 sky130_fd_pr__cap_mim_m3_1 w=4.36 l=4.36 m=1
xs0 a0 k0g b0 VSS sky130_fd_pr__nfet_01v8 l=0.15 w=8 nf=4 m=1 ad=1.2 as=1.2 pd=10 ps=10 $ Q near 30
xr0a a0 k0b VSS sky130_fd_pr__res_high_po w=0.35 l=60 m=1 $ 61 kohm bias
xr0b b0 k0b VSS sky130_fd_pr__res_high_po w=0.35 l=60 m=1
xp0a a0 k0g VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 m=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pulls the plates down in 0.3 ns where the bias resistors alone take up to 26 ns
xp0b b0 k0g VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 m=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Trim bit 1
xt1p XP a1 sky130_fd_pr__cap_mim_m3_1 w=6.22 l=6.22 m=1
xt1n XN b1 sky130_fd_pr__cap_mim_m3_1 w=6.22 l=6.22 m=1
xs1 a1 k1g b1 VSS sky130_fd_pr__nfet_01v8 l=0.15 w=16 nf=8 m=1 ad=2.3 as=2.3 pd=18 ps=18
xr1a a1 k1b VSS sky130_fd_pr__res_high_po w=0.35 l=60 m=1
xr1b b1 k1b VSS sky130_fd_pr__res_high_po w=0.35 l=60 m=1
xp1a a1 k1g VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 m=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp1b b1 k1g VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 m=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Trim bit 2
xt2p XP a2 sky130_fd_pr__cap_mim_m3_1 w=8.87 l=8.87 m=1
xt2n XN b2 sky130_fd_pr__cap_mim_m3_1 w=8.87 l=8.87 m=1
xs2 a2 k2g b2 VSS sky130_fd_pr__nfet_01v8 l=0.15 w=32 nf=16 m=1 ad=4.6 as=4.6 pd=36 ps=36
xr2a a2 k2b VSS sky130_fd_pr__res_high_po w=0.35 l=60 m=1
xr2b b2 k2b VSS sky130_fd_pr__res_high_po w=0.35 l=60 m=1
xp2a a2 k2g VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 m=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp2b b2 k2g VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 m=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Bit drivers
xi0a k0b K0 VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.65 nf=1 ad=0.19 as=0.19 pd=1.88 ps=1.88
xi0b k0b K0 VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=1.3 nf=1 ad=0.38 as=0.38 pd=3.18 ps=3.18
xi0c k0g k0b VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.65 nf=1 ad=0.19 as=0.19 pd=1.88 ps=1.88
xi0d k0g k0b VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=1.3 nf=1 ad=0.38 as=0.38 pd=3.18 ps=3.18
xi1a k1b K1 VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.65 nf=1 ad=0.19 as=0.19 pd=1.88 ps=1.88
xi1b k1b K1 VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=1.3 nf=1 ad=0.38 as=0.38 pd=3.18 ps=3.18
xi1c k1g k1b VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.65 nf=1 ad=0.19 as=0.19 pd=1.88 ps=1.88
xi1d k1g k1b VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=1.3 nf=1 ad=0.38 as=0.38 pd=3.18 ps=3.18
xi2a k2b K2 VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.65 nf=1 ad=0.19 as=0.19 pd=1.88 ps=1.88
xi2b k2b K2 VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=1.3 nf=1 ad=0.38 as=0.38 pd=3.18 ps=3.18
xi2c k2g k2b VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.65 nf=1 ad=0.19 as=0.19 pd=1.88 ps=1.88
xi2d k2g k2b VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=1.3 nf=1 ad=0.38 as=0.38 pd=3.18 ps=3.18

* Pad and wire loads, estimated
cpad_p RFP VSS 60f $ estimated pad and wire load
cpad_n RFN VSS 60f $ estimated pad and wire load
cwire_p XP VSS 15f $ estimated wire load
cwire_n XN VSS 15f $ estimated wire load
.ends input_match
