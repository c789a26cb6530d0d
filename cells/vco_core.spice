* Complementary LC VCO core

.subckt vco_core LOP LON TAIL VDD VSS
* NMOS cross pair: low Vt keeps Vgs_n + Vsg_p under 1.4 V at ss_cold, 2.9 mA
xmn_p LOP LON TAIL VSS sky130_fd_pr__nfet_01v8_lvt l=0.15 w=2 nf=1 m=32 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 32 um: gm near 20 mS at 0.7 mA a side
xmn_n LON LOP TAIL VSS sky130_fd_pr__nfet_01v8_lvt l=0.15 w=2 nf=1 m=32 ad=0.58 as=0.58 pd=4.58 ps=4.58

* PMOS cross pair: 0.35 um is the shortest low-Vt PMOS, 64 um sets tank DC near VDD - 0.55 V
xmp_p LOP LON VDD VDD sky130_fd_pr__pfet_01v8_lvt l=0.35 w=4 nf=1 m=24 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp_n LON LOP VDD VDD sky130_fd_pr__pfet_01v8_lvt l=0.35 w=4 nf=1 m=24 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Wire loads, estimated
cwire_p LOP VSS 15f $ estimated wire load
cwire_n LON VSS 15f $ estimated wire load
cwire_t TAIL VSS 30f $ estimated wire load
.ends vco_core
