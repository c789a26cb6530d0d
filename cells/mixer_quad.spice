* Double-balanced passive mixer quad

.subckt mixer_quad RFP RFN IFP IFN LOP LON VG VSS
* Switches: 24 um, about 110 ohm effective each at tt, traded against the gate load on the VCO tank
xsw_pp RFP gp IFP VSS sky130_fd_pr__nfet_01v8 l=0.15 w=24 nf=12 m=1 ad=3.5 as=3.5 pd=27 ps=27
xsw_nn RFN gp IFN VSS sky130_fd_pr__nfet_01v8 l=0.15 w=24 nf=12 m=1 ad=3.5 as=3.5 pd=27 ps=27
xsw_pn RFP gn IFN VSS sky130_fd_pr__nfet_01v8 l=0.15 w=24 nf=12 m=1 ad=3.5 as=3.5 pd=27 ps=27
xsw_np RFN gn IFP VSS sky130_fd_pr__nfet_01v8 l=0.15 w=24 nf=12 m=1 ad=3.5 as=3.5 pd=27 ps=27

* Gate coupling: 0.8 pF is ten times the 80 fF of two switch gates
xcc_p LOP gp sky130_fd_pr__cap_mim_m3_1 w=20 l=20 m=1
xcc_n LON gn sky130_fd_pr__cap_mim_m3_1 w=20 l=20 m=1

* Gate bias from VG: 15 kohm with 0.8 pF recovers a tank DC step in 12 ns
xrg_p gp VG VSS sky130_fd_pr__res_high_po w=0.35 l=16 m=1
xrg_n gn VG VSS sky130_fd_pr__res_high_po w=0.35 l=16 m=1

* Wire loads, estimated
cwire_gp gp VSS 10f $ estimated wire load
cwire_gn gn VSS 10f $ estimated wire load
cwire_ip IFP VSS 10f $ estimated wire load
cwire_in IFN VSS 10f $ estimated wire load
.ends mixer_quad
