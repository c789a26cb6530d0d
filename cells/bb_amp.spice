* Baseband amplifier
.subckt bb_amp INP INN OUTP OUTN PBIAS EN VDD VSS

* invert EN
XMINVP ENB EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ logic only, minimum size
XMINVN ENB EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ logic only, minimum size

* switch the tail current
* The switch sits on the tail drain. The tail gate and source then stay put when EN toggles,
* which keeps the PBIAS disturbance at enable small.
XMTAIL TAILD PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=240 l=0.5 nf=30 ad=69.6 as=69.6 pd=497.4 ps=497.4 $ 30 units of the 20 uA PBIAS diode, 0.6 mA
XMEN TAIL ENB TAILD VDD sky130_fd_pr__pfet_01v8 w=120 l=0.15 nf=30 ad=34.8 as=34.8 pd=257.4 ps=257.4 $ about 50 mV drop at 0.6 mA

* amplify with the input pair
* Bodies are tied to TAIL in a shared well to remove the body effect and raise the input drain headroom.
XM1 D1 INP TAIL TAIL sky130_fd_pr__pfet_01v8 w=120 l=0.15 nf=30 ad=34.8 as=34.8 pd=257.4 ps=257.4 $ gm 3.4 mS for the noise target, Cin about 65 fF differential
XM2 D2 INN TAIL TAIL sky130_fd_pr__pfet_01v8 w=120 l=0.15 nf=30 ad=34.8 as=34.8 pd=257.4 ps=257.4 $ matches XM1

* cascode the pair drains
* Gates are grounded, and the cascode Vsg then sets the pair drains near 0.9 V at tt.
XMC1 OUTN VSS D1 TAIL sky130_fd_pr__pfet_01v8 w=120 l=0.15 nf=30 ad=34.8 as=34.8 pd=257.4 ps=257.4 $ wide for a small Vsd,sat below the 0.65 V output
XMC2 OUTP VSS D2 TAIL sky130_fd_pr__pfet_01v8 w=120 l=0.15 nf=30 ad=34.8 as=34.8 pd=257.4 ps=257.4 $ matches XMC1

* load to VSS
XRL1 OUTN VSS VSS sky130_fd_pr__res_high_po w=1.41 l=8.7 $ about 2.3 kohm for 16 dB with gm 3.4 mS
XRL2 OUTP VSS VSS sky130_fd_pr__res_high_po w=1.41 l=8.7 $ matches XRL1

* add estimated wire loads
CWINP INP VSS 3f $ estimated wire load
CWINN INN VSS 3f $ estimated wire load
CWOUTP OUTP VSS 10f $ estimated wire load
CWOUTN OUTN VSS 10f $ estimated wire load
CWTAIL TAIL VSS 10f $ estimated wire load

.ends bb_amp
