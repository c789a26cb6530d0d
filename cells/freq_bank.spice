* Switched-MIM frequency bank

.subckt freq_bank LOP LON K0 K1 K2 VBK VDD VSS
* Bit 0: 45 fF differential after off-state loss, 1/7 of the 0.32 pF that moves 2.62 GHz to 2.26 GHz
xc0p LOP a0 sky130_fd_pr__cap_mim_m3_1 w=7.28 l=7.28 m=1 $ 110 fF a side, in series 55 fF
xc0n LON b0 sky130_fd_pr__cap_mim_m3_1 w=7.28 l=7.28 m=1
xs0a a0 k0g b0 VSS sky130_fd_pr__nfet_01v8 l=0.15 w=12 nf=2 m=1 ad=3.72 as=1.98 pd=25.2 ps=12.7 $ 34 ohm on: Q near 35, more width only adds off-state capacitance
xs0b b0 k0g a0 VSS sky130_fd_pr__nfet_01v8 l=0.15 w=12 nf=2 m=1 ad=3.72 as=1.98 pd=25.2 ps=12.7 $ mirrored half, so each plate sees three diffusion columns
xr0a a0 k0b VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=60 m=1 $ 61 kohm: 6 ns with the plate, far above the 600 ohm tank
xr0b b0 k0b VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=60 m=1
xp0a a0 k0g VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 m=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pulls the plates down in 0.3 ns when the bit turns on
xp0b b0 k0g VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 m=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Bit 1: twice bit 0
xc1p LOP a1 sky130_fd_pr__cap_mim_m3_1 w=10.35 l=10.35 m=1 $ 220 fF a side
xc1n LON b1 sky130_fd_pr__cap_mim_m3_1 w=10.35 l=10.35 m=1
xs1a a1 k1g b1 VSS sky130_fd_pr__nfet_01v8 l=0.15 w=24 nf=2 m=1 ad=7.44 as=3.96 pd=49.2 ps=24.7 $ twice bit 0
xs1b b1 k1g a1 VSS sky130_fd_pr__nfet_01v8 l=0.15 w=24 nf=2 m=1 ad=7.44 as=3.96 pd=49.2 ps=24.7
xr1a a1 k1b VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=30 m=1 $ 31 kohm: 6 ns
xr1b b1 k1b VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=30 m=1
xp1a a1 k1g VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 m=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp1b b1 k1g VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 m=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Bit 2: four times bit 0
xc2p LOP a2 sky130_fd_pr__cap_mim_m3_1 w=14.71 l=14.71 m=1 $ 441 fF a side
xc2n LON b2 sky130_fd_pr__cap_mim_m3_1 w=14.71 l=14.71 m=1
xs2a a2 k2g b2 VSS sky130_fd_pr__nfet_01v8 l=0.15 w=48 nf=4 m=1 ad=11.4 as=7.92 pd=73.9 ps=49.3 $ four times bit 0
xs2b b2 k2g a2 VSS sky130_fd_pr__nfet_01v8 l=0.15 w=48 nf=4 m=1 ad=11.4 as=7.92 pd=73.9 ps=49.3
xr2a a2 k2b VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=15 m=1 $ 16 kohm: 6 ns, the off plates must settle within a search segment
xr2b b2 k2b VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=15 m=1
xp2a a2 k2g VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 m=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp2b b2 k2g VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 m=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Fixed tank capacitance: sets code 0 near 2.63 GHz and code 7 near 2.26 GHz at tt with the core extracted
xcfixa LOP LON sky130_fd_pr__cap_mim_m3_1 w=13.30 l=8.40 m=1 $ two halves with opposite top plates load LOP and LON alike
xcfixb LON LOP sky130_fd_pr__cap_mim_m3_1 w=13.30 l=8.40 m=1

* Bit drivers
* kNg swings from rail to rail. An off bit's kNb comes from VBK through a low-Vt NMOS gated by kNn,
* which keeps most of VDD as gate drive while the plates charge, where a PMOS from VBK would have only
* VBK. An on bit's kNb follows its plates to ground through the resistors.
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

.ends freq_bank
