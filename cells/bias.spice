* Bias generator
.subckt bias IBIAS NBIAS PBIAS VCM VG EN VDD VSS

* take the reference current
XMREF IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ project mirror unit at 10 uA


* mirror into the PMOS references
XMNA PA IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ two units, 20 uA for PBIAS
XMNB PB IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ two units, 20 uA for the local PMOS reference

* set PBIAS
* PBIAS has its own diode, so the charge drawn by the amplifier at enable stays off VCM and VG.
XMPA PA PA VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ tail unit of bb_amp, 20 uA, wide for a low Vsd,sat at 1.62 V
XRPA PA PBIAS VSS sky130_fd_pr__res_high_po w=0.35 l=10 $ about 10 kohm, isolates the decap from the diode
XCPA PBIAS VDD sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ about 1.8 pF to VDD

* set the local PMOS reference
XMPB PB PB VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ same unit as XMPA, 20 uA
XCPB PB VDD sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ about 0.8 pF to VDD

* set NBIAS from a stiff 100 uA diode
* The tail DAC's drain switches kick about 30 fC into its 5 pF of gates at each code change.
* A 10 uA diode behind a filter took 300 ns to recover, so the reference runs at ten units here.
XMPNB NBIAS PB VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=0.5 nf=5 ad=11.6 as=11.6 pd=82.9 ps=82.9 $ five units, 100 uA
XMNBD NBIAS NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ one DAC finger (ten units), so the mirror matches the drawn fingers; 1/gm near 400 ohm
XCNB NBIAS VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ about 1.8 pF

* set VCM
XMPCM VCM PB VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=0.5 nf=4 ad=9.3 as=9.3 pd=66.3 ps=66.3 $ four units, 80 uA plus the replica's 20 uA keeps the tap stiff
XRCM VCM VSS VSS sky130_fd_pr__res_high_po w=1.41 l=11.5 $ about 2.9 kohm for 0.3 V with 100 uA
XCCM VCM VSS sky130_fd_pr__cap_mim_m3_1 w=45 l=45 $ about 4 pF RF return at the centre tap

* set VG from a switch replica
XMPVG VG PB VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ one unit, 20 uA makes VG stiff against the EN step coupled from the gates
XMREP VG VG VCM VSS sky130_fd_pr__nfet_01v8 w=30 l=0.15 nf=5 ad=5.2 as=5.2 pd=36 ps=36 $ five 6 um switch fingers at 0.67 uA/um, the same finger width as the switches so their threshold tracks
XCVG VG VSS sky130_fd_pr__cap_mim_m3_1 w=45 l=45 $ about 4 pF, 0.2 V step at EN recovers in about 15 ns

* add estimated wire loads
CWNB NBIAS VSS 20f $ estimated wire load
CWPB PBIAS VSS 20f $ estimated wire load
CWCM VCM VSS 20f $ estimated wire load
CWVG VG VSS 20f $ estimated wire load

.ends bias
