* Tank peak detector

.subckt peak_detector LOP LON VREF DET REF NBIAS EN VDD VSS

* Bias divider
* The VB ratio sets the detection threshold (1.21 V differential peak at tt, 27 C).
* A code step moves the tank's common mode by about 0.4 times the swing step, which the gate
* couplings carry onto VB. The gates recover through VB's Thevenin resistance, so 40 kohm in all
* (30 uA from VREF) keeps that near 3 ns. At 200 kohm it took 14 ns and a decision 25 ns after the
* step read DET 2 mV from its settled level.
* The 1.5 um width keeps the area, and with it the ratio mismatch, of the longer divider.
* EN opens the divider at its foot, so VREF draws nothing while the detector is off.
XRTOP VREF VB VSS sky130_fd_pr__res_high_po w=1.5 l=52.0
XRBOT VB VBS VSS sky130_fd_pr__res_high_po w=1.5 l=119.5
XSWV VBS EN VSS VSS sky130_fd_pr__nfet_01v8 W=20 L=0.15 nf=2 ad=3.5 as=5.8 pd=24.7 ps=49.2 $ about 60 ohm, 0.2% of the lower leg

* Gate bias and coupling
XRBP VB GP VSS sky130_fd_pr__res_high_po w=0.35 l=25 $ 25 kohm, 1.3 ns with the coupling cap
XRBN VB GN VSS sky130_fd_pr__res_high_po w=0.35 l=25
XCCP GP LOP sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 $ 50 fF, about 18 fF tank load in series with the gate
XCCN GN LON sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85

* Peak followers and replica
* lvt keeps DET and REF near 0.5 V. L=0.75 trades mismatch against gate load.
* The replica's gate sits on VREF, so it has four times the area at the followers' W/L.
XMFP DH GP DET VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=0.75 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMFN DH GN DET VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=0.75 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMRP DH VREF REF VSS sky130_fd_pr__nfet_01v8_lvt W=8 L=1.5 ad=2.32 as=2.32 pd=16.58 ps=16.58

* Hold capacitors
* With the followers near 0.2 V of peak overdrive, DET settles as C Vov / (2.5 I) after a code step,
* and the preamplifier's input already adds about 0.2 pF. 0.1 pF keeps DET settled within 0.2 mV
* 25 ns after a step in either direction, where 0.6 pF left 2.7 mV at ss_cold.
XCHD DET VSS sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ 0.1 pF
XCHR REF VSS sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ same load as DET for the preamplifier

* Bleed sinks
* Each 10 uA sink is a 2x2 series-parallel array of NBIAS units to halve the mismatch of one unit.
XSWD DET EN BD VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMBD1 BD NBIAS SD1 VSS sky130_fd_pr__nfet_01v8 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMBD2 SD1 NBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMBD3 BD NBIAS SD2 VSS sky130_fd_pr__nfet_01v8 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMBD4 SD2 NBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSWR REF EN BR VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMBR1 BR NBIAS SR1 VSS sky130_fd_pr__nfet_01v8 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMBR2 SR1 NBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMBR3 BR NBIAS SR2 VSS sky130_fd_pr__nfet_01v8 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMBR4 SR2 NBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Enable
* With EN low the follower drains are opened and DET and REF are held at VSS.
* No current flows, and both nodes charge up through the followers within a few ns after EN rises.
XENN ENB EN VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XENP ENB EN VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XHDR DH ENB VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ low drop at the follower peak current
XCLD DET ENB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XCLR REF ENB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* estimated wire loads
CWGP GP VSS 3f
CWGN GN VSS 3f
CWDET DET VSS 5f
CWREF REF VSS 5f

.ends peak_detector
