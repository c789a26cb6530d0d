* VCO tail current DAC

.subckt tail_dac TAIL EN B0 B1 B2 B3 NBIAS VDD VSS
* Current units: the reference diode's own size, 10 uA each
* Drawn as single 40 um fingers, ten units a finger, in a common-centroid row
* A 40 um finger carries about 12% more than ten 4 um units at the same NBIAS (narrow-width effect
* in the models), so the reference diode holds the ratio only when drawn as one such finger.
xub1 db NBIAS VSS VSS sky130_fd_pr__nfet_01v8 l=0.5 w=40 nf=1 ad=5.8 as=5.8 pd=40.29 ps=40.29 $ base 1.4 mA while EN, near 1.0 V on its own
xub2 db NBIAS VSS VSS sky130_fd_pr__nfet_01v8 l=0.5 w=40 nf=1 ad=5.8 as=5.8 pd=40.29 ps=40.29
xub3 db NBIAS VSS VSS sky130_fd_pr__nfet_01v8 l=0.5 w=40 nf=1 ad=5.8 as=5.8 pd=40.29 ps=40.29
xub4 db NBIAS VSS VSS sky130_fd_pr__nfet_01v8 l=0.5 w=40 nf=1 ad=5.8 as=5.8 pd=40.29 ps=40.29
xub5 db NBIAS VSS VSS sky130_fd_pr__nfet_01v8 l=0.5 w=40 nf=1 ad=5.8 as=5.8 pd=40.29 ps=40.29
xub6 db NBIAS VSS VSS sky130_fd_pr__nfet_01v8 l=0.5 w=40 nf=1 ad=5.8 as=5.8 pd=40.29 ps=40.29
xub7 db NBIAS VSS VSS sky130_fd_pr__nfet_01v8 l=0.5 w=40 nf=1 ad=5.8 as=5.8 pd=40.29 ps=40.29
xub8 db NBIAS VSS VSS sky130_fd_pr__nfet_01v8 l=0.5 w=40 nf=1 ad=5.8 as=5.8 pd=40.29 ps=40.29
xub9 db NBIAS VSS VSS sky130_fd_pr__nfet_01v8 l=0.5 w=40 nf=1 ad=5.8 as=5.8 pd=40.29 ps=40.29
xub10 db NBIAS VSS VSS sky130_fd_pr__nfet_01v8 l=0.5 w=40 nf=1 ad=5.8 as=5.8 pd=40.29 ps=40.29
xub11 db NBIAS VSS VSS sky130_fd_pr__nfet_01v8 l=0.5 w=40 nf=1 ad=5.8 as=5.8 pd=40.29 ps=40.29
xub12 db NBIAS VSS VSS sky130_fd_pr__nfet_01v8 l=0.5 w=40 nf=1 ad=5.8 as=5.8 pd=40.29 ps=40.29
xub13 db NBIAS VSS VSS sky130_fd_pr__nfet_01v8 l=0.5 w=40 nf=1 ad=5.8 as=5.8 pd=40.29 ps=40.29
xub14 db NBIAS VSS VSS sky130_fd_pr__nfet_01v8 l=0.5 w=40 nf=1 ad=5.8 as=5.8 pd=40.29 ps=40.29
xu0 d0 NBIAS VSS VSS sky130_fd_pr__nfet_01v8 l=0.5 w=40 nf=1 ad=5.8 as=5.8 pd=40.29 ps=40.29 $ LSB 0.1 mA, 1.2 V near code 5 at tt, room for ss_hot
xu1a d1 NBIAS VSS VSS sky130_fd_pr__nfet_01v8 l=0.5 w=40 nf=1 ad=5.8 as=5.8 pd=40.29 ps=40.29
xu1b d1 NBIAS VSS VSS sky130_fd_pr__nfet_01v8 l=0.5 w=40 nf=1 ad=5.8 as=5.8 pd=40.29 ps=40.29
xu2a d2 NBIAS VSS VSS sky130_fd_pr__nfet_01v8 l=0.5 w=40 nf=1 ad=5.8 as=5.8 pd=40.29 ps=40.29
xu2b d2 NBIAS VSS VSS sky130_fd_pr__nfet_01v8 l=0.5 w=40 nf=1 ad=5.8 as=5.8 pd=40.29 ps=40.29
xu2c d2 NBIAS VSS VSS sky130_fd_pr__nfet_01v8 l=0.5 w=40 nf=1 ad=5.8 as=5.8 pd=40.29 ps=40.29
xu2d d2 NBIAS VSS VSS sky130_fd_pr__nfet_01v8 l=0.5 w=40 nf=1 ad=5.8 as=5.8 pd=40.29 ps=40.29
xu3a d3 NBIAS VSS VSS sky130_fd_pr__nfet_01v8 l=0.5 w=40 nf=1 ad=5.8 as=5.8 pd=40.29 ps=40.29
xu3b d3 NBIAS VSS VSS sky130_fd_pr__nfet_01v8 l=0.5 w=40 nf=1 ad=5.8 as=5.8 pd=40.29 ps=40.29
xu3c d3 NBIAS VSS VSS sky130_fd_pr__nfet_01v8 l=0.5 w=40 nf=1 ad=5.8 as=5.8 pd=40.29 ps=40.29
xu3d d3 NBIAS VSS VSS sky130_fd_pr__nfet_01v8 l=0.5 w=40 nf=1 ad=5.8 as=5.8 pd=40.29 ps=40.29
xu3e d3 NBIAS VSS VSS sky130_fd_pr__nfet_01v8 l=0.5 w=40 nf=1 ad=5.8 as=5.8 pd=40.29 ps=40.29
xu3f d3 NBIAS VSS VSS sky130_fd_pr__nfet_01v8 l=0.5 w=40 nf=1 ad=5.8 as=5.8 pd=40.29 ps=40.29
xu3g d3 NBIAS VSS VSS sky130_fd_pr__nfet_01v8 l=0.5 w=40 nf=1 ad=5.8 as=5.8 pd=40.29 ps=40.29
xu3h d3 NBIAS VSS VSS sky130_fd_pr__nfet_01v8 l=0.5 w=40 nf=1 ad=5.8 as=5.8 pd=40.29 ps=40.29
xu0x d0 VSS VSS VSS sky130_fd_pr__nfet_01v8 l=0.5 w=40 nf=1 ad=5.8 as=5.8 pd=40.29 ps=40.29 $ dummy on the LSB's drain strip, held off

* Drain switches: width in step with current, about 30 mV drop each
xsb TAIL enb db VSS sky130_fd_pr__nfet_01v8 l=0.15 w=42 nf=3 m=1 ad=9 as=9 pd=57.3 ps=57.3
xs0 TAIL b0g d0 VSS sky130_fd_pr__nfet_01v8 l=0.15 w=3 nf=1 m=1 ad=0.87 as=0.87 pd=6.6 ps=6.6
xs1 TAIL b1g d1 VSS sky130_fd_pr__nfet_01v8 l=0.15 w=6 nf=1 m=1 ad=1.74 as=1.74 pd=12.6 ps=12.6
xs2 TAIL b2g d2 VSS sky130_fd_pr__nfet_01v8 l=0.15 w=12 nf=1 m=1 ad=3.5 as=3.5 pd=24.6 ps=24.6
xs3 TAIL b3g d3 VSS sky130_fd_pr__nfet_01v8 l=0.15 w=24 nf=2 m=1 ad=7.4 as=4 pd=49.2 ps=24.7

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
.ends tail_dac
