* VCO tail current DAC

.subckt tail_dac TAIL EN B0 B1 B2 B3 NBIAS VDD VSS
* Current units: the reference diode's own size, 10 uA each
xub db NBIAS VSS VSS sky130_fd_pr__nfet_01v8 l=0.5 w=4 nf=1 m=140 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ base 1.4 mA while EN, near 1.0 V on its own
xu0 d0 NBIAS VSS VSS sky130_fd_pr__nfet_01v8 l=0.5 w=4 nf=1 m=10 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ LSB 0.1 mA, 1.2 V near code 5 at tt, room for ss_hot
xu1 d1 NBIAS VSS VSS sky130_fd_pr__nfet_01v8 l=0.5 w=4 nf=1 m=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xu2 d2 NBIAS VSS VSS sky130_fd_pr__nfet_01v8 l=0.5 w=4 nf=1 m=40 ad=1.16 as=1.16 pd=8.58 ps=8.58
xu3 d3 NBIAS VSS VSS sky130_fd_pr__nfet_01v8 l=0.5 w=4 nf=1 m=80 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Drain switches: width in step with current, about 30 mV drop each
xsb TAIL enb db VSS sky130_fd_pr__nfet_01v8 l=0.15 w=42 nf=14 m=1 ad=6.1 as=6.1 pd=46 ps=46
xs0 TAIL b0g d0 VSS sky130_fd_pr__nfet_01v8 l=0.15 w=3 nf=1 m=1 ad=0.87 as=0.87 pd=6.6 ps=6.6
xs1 TAIL b1g d1 VSS sky130_fd_pr__nfet_01v8 l=0.15 w=6 nf=2 m=1 ad=0.87 as=0.87 pd=7.2 ps=7.2
xs2 TAIL b2g d2 VSS sky130_fd_pr__nfet_01v8 l=0.15 w=12 nf=4 m=1 ad=1.74 as=1.74 pd=14 ps=14
xs3 TAIL b3g d3 VSS sky130_fd_pr__nfet_01v8 l=0.15 w=24 nf=8 m=1 ad=3.5 as=3.5 pd=27 ps=27

* Switch drivers: two inverters from each logic input
xdea ena EN VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.65 nf=1 ad=0.19 as=0.19 pd=1.88 ps=1.88
xdeb ena EN VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=1.3 nf=1 ad=0.38 as=0.38 pd=3.18 ps=3.18
xdec enb ena VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xded enb ena VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xd0a b0a B0 VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.65 nf=1 ad=0.19 as=0.19 pd=1.88 ps=1.88
xd0b b0a B0 VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=1.3 nf=1 ad=0.38 as=0.38 pd=3.18 ps=3.18
xd0c b0g b0a VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.65 nf=1 ad=0.19 as=0.19 pd=1.88 ps=1.88
xd0d b0g b0a VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=1.3 nf=1 ad=0.38 as=0.38 pd=3.18 ps=3.18
xd1a b1a B1 VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.65 nf=1 ad=0.19 as=0.19 pd=1.88 ps=1.88
xd1b b1a B1 VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=1.3 nf=1 ad=0.38 as=0.38 pd=3.18 ps=3.18
xd1c b1g b1a VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.65 nf=1 ad=0.19 as=0.19 pd=1.88 ps=1.88
xd1d b1g b1a VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=1.3 nf=1 ad=0.38 as=0.38 pd=3.18 ps=3.18
xd2a b2a B2 VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.65 nf=1 ad=0.19 as=0.19 pd=1.88 ps=1.88
xd2b b2a B2 VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=1.3 nf=1 ad=0.38 as=0.38 pd=3.18 ps=3.18
xd2c b2g b2a VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.65 nf=1 ad=0.19 as=0.19 pd=1.88 ps=1.88
xd2d b2g b2a VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=1.3 nf=1 ad=0.38 as=0.38 pd=3.18 ps=3.18
xd3a b3a B3 VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.65 nf=1 ad=0.19 as=0.19 pd=1.88 ps=1.88
xd3b b3a B3 VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=1.3 nf=1 ad=0.38 as=0.38 pd=3.18 ps=3.18
xd3c b3g b3a VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.65 nf=1 ad=0.19 as=0.19 pd=1.88 ps=1.88
xd3d b3g b3a VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=1.3 nf=1 ad=0.38 as=0.38 pd=3.18 ps=3.18

* Wire loads, estimated
cwire_t TAIL VSS 40f $ estimated wire load
cwire_b NBIAS VSS 20f $ estimated wire load
.ends tail_dac
