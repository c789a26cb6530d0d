* Bias generator
.subckt bias IBIAS NBIAS PBIAS VCM VG VBK EN PD ENI VDD VSS

* invert PD
XPDN PDB PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ logic only
XPDP PDB PD VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ logic only

* gate EN with PD
* ENI is the one enable of the VCO tail, the amplifier, the detector and the comparator.
XENA ENIB EN ENS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ NAND of EN and PDB
XENB ENS PDB VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XENC ENIB EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XEND ENIB PDB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XENE ENI ENIB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives four blocks' enable gates
XENF ENI ENIB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* take the reference current
* PD opens the pin from the diode, so the reference current is no longer sunk, and grounds the mirror gates.
XSWI IBIAS PDB NREF VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 40 mV at 10 uA, outside the diode loop
XMREF NREF NREF VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ project mirror unit at 10 uA
XOFR NREF PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ mirrors off in power-down

* mirror into the PMOS references
XMNA PA NREF VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ two units, 20 uA for PBIAS
XMNB PB NREF VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ two units, 20 uA for the local PMOS reference

* set PBIAS
* PBIAS has its own diode, so the charge drawn by the amplifier at enable stays off VCM and VG.
XMPA PA PA VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ tail unit of bb_amp, 20 uA, wide for a low Vsd,sat at 1.62 V
XRPA PA PBIAS VSS sky130_fd_pr__res_high_po w=0.35 l=10 $ about 10 kohm, isolates the decap from the diode
XCPA PBIAS VDD sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ about 1.8 pF to VDD
XOFPA PA PDB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ PMOS gates to VDD in power-down
XOFPB PBIAS PDB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26

* set the local PMOS reference
XMPB PB PB VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ same unit as XMPA, 20 uA
XCPB PB VDD sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ about 0.8 pF to VDD
XOFPC PB PDB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26

* set NBIAS from a stiff 100 uA diode
* The tail DAC's drain switches kick about 30 fC into its 5 pF of gates at each code change.
* A 10 uA diode behind a filter took 300 ns to recover, so the reference runs at ten units here.
XMPNB NBIAS PB VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=0.5 nf=5 ad=11.6 as=11.6 pd=82.9 ps=82.9 $ five units, 100 uA
XMNBD NBIAS NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ one DAC finger (ten units), so the mirror matches the drawn fingers; 1/gm near 400 ohm
XCNB NBIAS VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ about 1.8 pF
XOFNB NBIAS PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ DAC and bleed sinks off in power-down

* set VCM
XMPCM VCM PB VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=0.5 nf=4 ad=9.3 as=9.3 pd=66.3 ps=66.3 $ four units, 80 uA plus the replica's 20 uA keeps the tap stiff
XRCM VCM VSS VSS sky130_fd_pr__res_high_po w=1.41 l=11.5 $ about 2.9 kohm for 0.3 V with 100 uA
XCCM VCM VSS sky130_fd_pr__cap_mim_m3_1 w=45 l=45 $ about 4 pF RF return at the centre tap

* set VG from a switch replica
XMPVG VG PB VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ one unit, 20 uA makes VG stiff against the EN step coupled from the gates
XMREP VG VG VCM VSS sky130_fd_pr__nfet_01v8 w=30 l=0.15 nf=5 ad=5.2 as=5.2 pd=36 ps=36 $ five 6 um switch fingers at 0.67 uA/um, the same finger width as the switches so their threshold tracks
XCVG VG VSS sky130_fd_pr__cap_mim_m3_1 w=45 l=45 $ about 4 pF, 0.2 V step at EN recovers in about 15 ns
XOFVG VG PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ mixer gates off in power-down

* set VBK near 0.9 V
* The bank and trim plates that are switched off sit at VBK, which leaves room for the tank's 0.8 V
* peak either way. Plates of a bit that turns off draw up to 2 pC from VBK within a few ns, so a
* low-Vt follower drives it, sourcing far more than its 20 uA bias when the plates pull it down.
XRBK1 VDD VBKG VSS sky130_fd_pr__res_high_po w=0.35 l=30 $ 0.87 of VDD at VBKG less the follower's 0.65 V puts VBK near 0.90 V at tt
XRBK2 VBKG BKS VSS sky130_fd_pr__res_high_po w=0.35 l=200 $ 230 kohm in all, 8 uA
XSWBK BKS PDB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ opens the divider in power-down
XCBKG VBKG VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ about 0.2 pF against the follower's gate kick
XMBK VDD VBKG VBK VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 nf=2 ad=3.5 as=5.8 pd=24.7 ps=49.2 $ 20 uA near threshold, about 1 mA for 0.15 V more Vgs
XMBKS VBK NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ a fifth of the NBIAS diode, 20 uA
XCBK VBK VSS sky130_fd_pr__cap_mim_m3_1 w=32 l=32 $ about 2 pF

* add estimated wire loads
CWNB NBIAS VSS 20f $ estimated wire load
CWPB PBIAS VSS 20f $ estimated wire load
CWCM VCM VSS 20f $ estimated wire load
CWVG VG VSS 20f $ estimated wire load
CWBK VBK VSS 20f $ estimated wire load
CWEN ENI VSS 20f $ estimated wire load

.ends bias
