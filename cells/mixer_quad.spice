* Double-balanced passive mixer quad

.subckt mixer_quad RFP RFN IFP IFN LOP LON VG VSS
* Switches: 36 um in 6 um fingers, about 70 ohm each at tt; wider switches cut the switch noise but load the VCO tank
xsw_pp RFP gp IFP VSS sky130_fd_pr__nfet_01v8 l=0.15 w=36 nf=6 m=1 ad=5.94 as=7.68 pd=38 ps=50.6
xsw_nn RFN gp IFN VSS sky130_fd_pr__nfet_01v8 l=0.15 w=36 nf=6 m=1 ad=5.94 as=7.68 pd=38 ps=50.6
xsw_pn RFP gn IFN VSS sky130_fd_pr__nfet_01v8 l=0.15 w=36 nf=6 m=1 ad=5.94 as=7.68 pd=38 ps=50.6
xsw_np RFN gn IFP VSS sky130_fd_pr__nfet_01v8 l=0.15 w=36 nf=6 m=1 ad=5.94 as=7.68 pd=38 ps=50.6

* Gate coupling: 1.2 pF is ten times the 120 fF of two switch gates
* Top plates on the gates, so that the bottom plate's 17 fF to VSS loads the tank
xcc_p gp LOP sky130_fd_pr__cap_mim_m3_1 w=24.5 l=24.5 m=1
xcc_n gn LON sky130_fd_pr__cap_mim_m3_1 w=24.5 l=24.5 m=1

* Gate bias from VG: 10 kohm with 1.2 pF recovers a tank DC step in 12 ns
xrg_p gp VG VSS sky130_fd_pr__res_high_po w=0.35 l=10.5 m=1
xrg_n gn VG VSS sky130_fd_pr__res_high_po w=0.35 l=10.5 m=1

.ends mixer_quad
