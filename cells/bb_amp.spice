* Baseband amplifier
.subckt bb_amp INP INN OUTP OUTN PBIAS EN VDD VSS

* invert EN
XMINVP ENB EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ logic only, minimum size
XMINVN ENB EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ logic only, minimum size

* switch the tail current
* The switch sits on the tail drain. The tail gate and source then stay put when EN toggles,
* which keeps the PBIAS disturbance at enable small.
XMTAIL TAILD PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=640 l=0.5 nf=80 ad=185.6 as=185.6 pd=1296 ps=1296 $ 80 units of the 20 uA PBIAS diode, 1.6 mA for the pair's noise
XMEN TAIL ENB TAILD VDD sky130_fd_pr__pfet_01v8 w=240 l=0.15 nf=60 ad=69.6 as=69.6 pd=497 ps=497 $ about 50 mV drop at 1.6 mA

* amplify with the input pair
* Wells are tied to VDD: the body effect raises the pair's Vsg by about 0.1 V, which is headroom for
* the cascode and the load when fast PMOS runs hot.
XM1 D1 INP TAIL VDD sky130_fd_pr__pfet_01v8 w=200 l=0.15 nf=50 ad=58 as=58 pd=416 ps=416 $ 2.4 nV/sqrt(Hz) thermal at 0.8 mA, Cin about 105 fF differential
XM2 D2 INN TAIL VDD sky130_fd_pr__pfet_01v8 w=200 l=0.15 nf=50 ad=58 as=58 pd=416 ps=416 $ matches XM1

* cascode the pair drains
XMC1 OUTN VBC D1 TAIL sky130_fd_pr__pfet_01v8_lvt w=200 l=0.35 nf=50 ad=58 as=58 pd=416 ps=416 $ 0.35 um is the shortest low-Vt PMOS
XMC2 OUTP VBC D2 TAIL sky130_fd_pr__pfet_01v8_lvt w=200 l=0.35 nf=50 ad=58 as=58 pd=416 ps=416 $ matches XMC1

* bias the cascode gates from a replica
* XRB scales the load's voltage drop, so node B sits a fixed share above the output at every corner,
* and a 1/40 replica of the cascode at its current density puts VBC one cascode Vsg below B. The
* pair drains then follow B and not the cascode threshold.
XMRT RS PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=0.5 nf=2 ad=4.64 as=4.64 pd=33 ps=33 $ two PBIAS units, 40 uA
XMRE B ENB RS VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ off with the amplifier
XRB B VSS VSS sky130_fd_pr__res_high_po w=0.35 l=40 $ 20 uA in about 40 kohm, B near the output plus 0.3 V at tt
XMRC VBC VBC B TAIL sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 1/40 of XMC1 at 20 uA
XMST NS PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ one PBIAS unit, 20 uA
XMSE ND ENB NS VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ off with the amplifier
XMND ND ND VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ sink diode
XMNS VBC ND VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ draws the replica's 20 uA from VBC
XCB VBC VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ about 0.2 pF holds VBC against the IF swing

* load to VSS
* I x RL is about 0.53 V at res high and 85 C, with 0.1 V over Vdsat in the cascode and the pair.
XRL1 OUTN VSS VSS sky130_fd_pr__res_high_po w=1.41 l=1.4 $ about 600 ohm, 13 dB with gm near 7 mS
XRL2 OUTP VSS VSS sky130_fd_pr__res_high_po w=1.41 l=1.4 $ matches XRL1

* add estimated wire loads
CWINP INP VSS 3f $ estimated wire load
CWINN INN VSS 3f $ estimated wire load
CWOUTP OUTP VSS 10f $ estimated wire load
CWOUTN OUTN VSS 10f $ estimated wire load
CWTAIL TAIL VSS 10f $ estimated wire load
CWBC VBC VSS 5f $ estimated wire load
CWB B VSS 5f $ estimated wire load

.ends bb_amp
