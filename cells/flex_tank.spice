* flex-tank analog top

.include coils.spice
.include vco_core.spice
.include tail_dac.spice
.include freq_bank.spice
.include mixer_quad.spice
.include input_match.spice
.include peak_detector.spice
.include comparator.spice
.include bb_amp.spice
.include bias.spice

.subckt flex_tank VDD VSS RFP RFN BBP BBN IBIAS VREF CLK EN PD BANK0 BANK1 BANK2 TAIL0 TAIL1 TAIL2 TAIL3 CMP DONE
* Receive path
xmatch RFP RFN XP XN BANK0 BANK1 BANK2 VBK VDD VSS input_match
xcoil_in XP XN VCM coil_in
xmixer XP XN IFP IFN LOP LON VG VSS mixer_quad
xbb IFP IFN BBP BBN PBIAS ENI VDD VSS bb_amp

* Oscillator
xcoil_vco LOP LON LOCT coil_vco
xvco LOP LON TAILN VDD VSS vco_core
xbank LOP LON BANK0 BANK1 BANK2 VBK VDD VSS freq_bank
xdac TAILN ENI TAIL0 TAIL1 TAIL2 TAIL3 NBIAS VDD VSS tail_dac

* Amplitude detection
xdet LOP LON VREF DET REF NBIAS ENI VDD VSS peak_detector
xcmp DET REF CLK ENI DONE PBIAS CMP VDD VSS comparator

* Bias and power-down
* ENI, EN gated by PD, enables every block that draws current, so PD high leaves leakage only.
xbias IBIAS NBIAS PBIAS VCM VG VBK EN PD ENI VDD VSS bias
.ends flex_tank
