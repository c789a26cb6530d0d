* Tapped-capacitor input match with BANK trim

.subckt input_match RFP RFN XP XN K0 K1 K2 VBK VDD VSS
* Tap capacitors: with the pads, C2 over C1 lifts 50 ohm to the 500 ohm RF tank
* The trim follows the bank code, not the LO. At sf the VCO runs about one bank step faster than
* at fs, so it takes one code more for the same LO and the network sits one trim step (about 2%)
* lower. The mixer adds 75 to 90 fF across XP and XN that no code tracks. C1, C2 and the trim
* were scaled together until the best match at tt fell on the band centre, which leaves the
* widest S11 window either side for the codes that the corners pick.
xc1p RFP XP sky130_fd_pr__cap_mim_m3_1 w=19.32 l=19.32 m=1 $ C1 0.76 pF a side, best match near 2.45 GHz on the tt code
xc1n RFN XN sky130_fd_pr__cap_mim_m3_1 w=19.32 l=19.32 m=1
xc2 RFP RFN sky130_fd_pr__cap_mim_m3_1 w=14.56 l=14.56 m=1 $ C2 0.43 pF across the port, same ratio to C1 as before

* Trim bit 0: 18 fF differential, a step of about 2% in frequency, scaled with C1 and C2
xt0p XP a0 sky130_fd_pr__cap_mim_m3_1 w=4.06 l=4.06 m=1
xt0n XN b0 sky130_fd_pr__cap_mim_m3_1 w=4.06 l=4.06 m=1
xs0 a0 k0g b0 VSS sky130_fd_pr__nfet_01v8 l=0.15 w=8 nf=4 m=1 ad=1.2 as=1.2 pd=10 ps=10 $ Q near 35
xr0a a0 k0b VSS sky130_fd_pr__res_high_po w=0.35 l=60 m=1 $ 61 kohm bias
xr0b b0 k0b VSS sky130_fd_pr__res_high_po w=0.35 l=60 m=1
xp0a a0 k0g VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 m=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum width for the least junction on the plate, which still falls to 10% within 3.2 ns at ss_cold
xp0b b0 k0g VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 m=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* Trim bit 1
xt1p XP a1 sky130_fd_pr__cap_mim_m3_1 w=5.79 l=5.79 m=1
xt1n XN b1 sky130_fd_pr__cap_mim_m3_1 w=5.79 l=5.79 m=1
xs1 a1 k1g b1 VSS sky130_fd_pr__nfet_01v8 l=0.15 w=16 nf=8 m=1 ad=2.3 as=2.3 pd=18 ps=18
xr1a a1 k1b VSS sky130_fd_pr__res_high_po w=0.35 l=60 m=1
xr1b b1 k1b VSS sky130_fd_pr__res_high_po w=0.35 l=60 m=1
xp1a a1 k1g VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 m=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp1b b1 k1g VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 m=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* Trim bit 2
xt2p XP a2 sky130_fd_pr__cap_mim_m3_1 w=8.26 l=8.26 m=1
xt2n XN b2 sky130_fd_pr__cap_mim_m3_1 w=8.26 l=8.26 m=1
xs2 a2 k2g b2 VSS sky130_fd_pr__nfet_01v8 l=0.15 w=32 nf=16 m=1 ad=4.6 as=4.6 pd=36 ps=36
xr2a a2 k2b VSS sky130_fd_pr__res_high_po w=0.35 l=60 m=1
xr2b b2 k2b VSS sky130_fd_pr__res_high_po w=0.35 l=60 m=1
xp2a a2 k2g VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 m=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp2b b2 k2g VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 m=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* Bit drivers
* An off bit's kNb comes from VBK through a low-Vt NMOS gated by kNn, as in the frequency bank.
* Plates held at VDD would ride the RF and the tank's second harmonic at XP and XN above the 1.98 V
* top of the supply range. An on bit's kNb follows its plates to ground through the resistors.
xi0a k0n K0 VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.65 nf=1 ad=0.19 as=0.19 pd=1.88 ps=1.88
xi0b k0n K0 VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=1.3 nf=1 ad=0.38 as=0.38 pd=3.18 ps=3.18
xi0c k0g k0n VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.65 nf=1 ad=0.19 as=0.19 pd=1.88 ps=1.88
xi0d k0g k0n VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=1.3 nf=1 ad=0.38 as=0.38 pd=3.18 ps=3.18
xi0e VBK k0n k0b VSS sky130_fd_pr__nfet_01v8_lvt l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xi1a k1n K1 VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.65 nf=1 ad=0.19 as=0.19 pd=1.88 ps=1.88
xi1b k1n K1 VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=1.3 nf=1 ad=0.38 as=0.38 pd=3.18 ps=3.18
xi1c k1g k1n VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.65 nf=1 ad=0.19 as=0.19 pd=1.88 ps=1.88
xi1d k1g k1n VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=1.3 nf=1 ad=0.38 as=0.38 pd=3.18 ps=3.18
xi1e VBK k1n k1b VSS sky130_fd_pr__nfet_01v8_lvt l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xi2a k2n K2 VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.65 nf=1 ad=0.19 as=0.19 pd=1.88 ps=1.88
xi2b k2n K2 VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=1.3 nf=1 ad=0.38 as=0.38 pd=3.18 ps=3.18
xi2c k2g k2n VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.65 nf=1 ad=0.19 as=0.19 pd=1.88 ps=1.88
xi2d k2g k2n VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=1.3 nf=1 ad=0.38 as=0.38 pd=3.18 ps=3.18
xi2e VBK k2n k2b VSS sky130_fd_pr__nfet_01v8_lvt l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Pad and wire loads, estimated
cpad_p RFP VSS 60f $ estimated pad and wire load
cpad_n RFN VSS 60f $ estimated pad and wire load
cwire_p XP VSS 15f $ estimated wire load
cwire_n XN VSS 15f $ estimated wire load
.ends input_match
