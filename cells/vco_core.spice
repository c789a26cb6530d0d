* Complementary LC VCO core

.subckt vco_core LOP LON TAIL VDD VSS
* NMOS cross pair: low Vt keeps Vgs_n + Vsg_p under 1.4 V at ss_cold, 2.9 mA
xmn_p LOP LON TAIL VSS sky130_fd_pr__nfet_01v8_lvt l=0.15 w=64 nf=8 m=1 ad=10.6 as=9.9 pd=2.6 ps=35.8 $ 64 um: gm near 20 mS at 0.7 mA a side
xmn_n LON LOP TAIL VSS sky130_fd_pr__nfet_01v8_lvt l=0.15 w=64 nf=8 m=1 ad=10.6 as=9.9 pd=2.6 ps=35.8

* PMOS cross pair: 0.35 um is the shortest low-Vt PMOS, 96 um sets tank DC near VDD - 0.55 V
xmp_p LOP LON VDD VDD sky130_fd_pr__pfet_01v8_lvt l=0.35 w=96 nf=8 m=1 ad=13.9 as=20.9 pd=2.3 ps=51.5
xmp_n LON LOP VDD VDD sky130_fd_pr__pfet_01v8_lvt l=0.35 w=96 nf=8 m=1 ad=13.9 as=20.9 pd=2.3 ps=51.5
.ends vco_core
