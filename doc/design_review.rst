Design review
=============

The plan was reviewed before design work by reviewers who saw only the requirements and the plan. The table keeps each finding with its failing case, severity, the fix, and the run that covers it. Results name the run that produced them. A result marked "not run yet" has a bench or a row, but the corner or condition it needs has not been simulated in this state of the design.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by, result
   * - DR1
     - Tank DC at VDD - Vsg_p drives the mixer gates directly, so the switch duty follows the supply (0.6 at ff_cold, 0.33 at ss_cold) and all four switches conduct together for a quarter of the period at 1.98 V.
     - serious
     - Gates AC-coupled through 0.8 pF MIM (ten times the gate load) and biased at VG = VCM + Vgs of a diode-connected replica of 15 switch fingers at the switches' current density, from the bias block.
     - rf bench prints switch_duty and all_on_share at every corner. All four corners: duty 0.515 to 0.520, all four switches above threshold for 2.9 to 3.8% of the period (signoff run of 2026-12-20). The ff 1.98 V 85 C crossing has not been run.
   * - DR2
     - A fixed input match detunes by 5.5% at the capacitor corners, S11 near -4.8 dB at the far edge.
     - serious
     - Three-bit trim of switched MIM at the RF tank, driven by BANK, a scaled copy of the VCO bank, resonating about 2% above the LO; 9 nH coil_in so the port unloaded Q stays near 5.
     - An .ac sweep of input_match at each code during design; the s11 row at every corner. S11 from -8.3 dB (ss_cold, 2.48 GHz) to -18.3 dB over the four corners (signoff run of 2026-12-20).
   * - DR3
     - At 1.62 V the stacked Vgs_n + Vsg_p leaves the tail DAC in triode.
     - serious
     - Low-Vt cross pairs (nfet_01v8_lvt 64 um, pfet_01v8_lvt 96 um), tank DC at VDD - Vsg_p, DAC units of the reference size.
     - startup bench prints the tail node at every corner. Tail node in oscillation on code 0: 0.64 V at tt, 0.44 V at ss_hot, 0.40 V at ss_cold, 0.84 V at ff_cold (startup bench, signoff run of 2026-12-20). The static top-code operating point at ss_cold was not run as its own bench.
   * - DR4
     - The mixer's own input resistance 1/(4 f C_IF) loads the RF tank and was left out of the gain budget.
     - serious
     - Cascoded bb_amp with 65 fF differential input capacitance, R_T budgeted as coil in parallel with the mixer load, noise netlist given the mixer load found from a short transient.
     - rf bench prints tank_gain_db with the LO running. Tank gain over the available voltage with the LO running: 11.0 to 11.5 dB over the four corners (signoff run of 2026-12-20). The LO-off case has not been run.
   * - DR5
     - The tail DAC loads NBIAS with about 1.3 pF, and a first decision 75 ns after EN can come before the swing is up.
     - serious
     - Bias mirrors stay up while EN is low (the DAC switches its unit drains), one idle period after the two-flop synchroniser, kick applied after the bias has settled.
     - startup bench prints NBIAS before EN; rf bench prints done_ns. NBIAS 0.69 to 0.74 V before EN at every corner; done_ns 349.2 ns at every corner (signoff run of 2026-12-20). NBIAS recovery after a code change was the cause of one design failure, see doc/failures.rst.
   * - DR6
     - Calibration rows read rf figures but the plan printed them from a separate bench.
     - serious
     - The rf bench prints amp_v, amp_pre_error_pct, done_ns and idd_ma at each band edge.
     - signoff run shows every rf row with a figure. Every rf row has a figure at every corner (signoff run of 2026-12-20).
   * - DR7
     - A DFT at an assumed 10 MHz reads low when the LO moves, and an S11 probe can fall next to the tone.
     - serious
     - LO measured after DONE, tone fitted by least squares at the measured IF over two IF periods, S11 taken in its own window with the tone off.
     - pytest: an 11 MHz tone with a product 0.5 MHz away at -20 dB returns within 0.1 dB (passes).
   * - DR8
     - A 1.0 mA base current leaves codes 0 to 5 unusable, since the coil alone needs 1.54 mA.
     - minor
     - Base 1.4 mA, LSB 0.1 mA.
     - make tail-sweep records swing against all 16 codes at tt on the bank code it finds. Swing from 1.042 V on code 0 to 1.507 V on code 15, 1.2 V near code 4, steps of 42 mV at the bottom down to 23 mV at the top, gain 22.3 to 22.4 dB on codes 0, 5, 10 and 15, bank code 3 (make tail-sweep at tt on commit 0a5058c, 2026-12-20, doc/tail_sweep.csv). The sweep at ss_hot and ff_cold has not been run.
   * - DR9
     - The single-follower formula for the detector error is off by 3.6 to 5.1% of the swing.
     - minor
     - VB ratio set from a detector testbench at tt.
     - Detector testbench at tt during design. Crossing at 1.230 V differential peak at tt, 1.213 V at -20 C and 1.248 V at 85 C (detector testbench during design, not part of CI).
   * - DR10
     - At the fourth comparator read the trial bit is still set.
     - minor
     - Swing measured after DONE, pre-calibration error before the first decision.
     - rf bench windows. Post-DONE swing 1.139 to 1.210 V against a mid-code swing 9.7 to 11.8% above 1.2 V (signoff run of 2026-12-20).
   * - DR11
     - An .ac run with static switches gives the IF node the coil's few ohms.
     - minor
     - bb bench drives bb_amp through two conducting switches at the mean overdrive and 500 ohm of tank resistance.
     - bb_bw row at every corner. bb_bw 111 to 167 MHz over the four corners (signoff run of 2026-12-20). The comparison with static switches has not been run.
   * - DR12
     - With 40 to 60 MHz steps the edge run's tone can sit one step inside the band.
     - minor
     - The rf bench prints the tone frequency and the bank code beside each figure; S11 is probed at exactly the edge.
     - rf bench log. The rf log prints bank_code, tone_ghz and lo_ghz at each edge; at tt one bank code (3, 2.448 GHz) lies in band and serves both edges (signoff run of 2026-12-20).
   * - DR13
     - Res low costs 1.4 dB and a 20 MHz pole costs 1 dB of gain at 10 MHz.
     - minor
     - bb_amp gain quoted at 10 MHz, bandwidth kept at 40 MHz or more.
     - bb bench at ff_cold. Gain at 10 MHz at ff_cold 25.2 dB, bandwidth 167 MHz (signoff run of 2026-12-20).
   * - DR14
     - One side clips first at 1.62 V, so a single-ended crest detector can over-read.
     - minor
     - Detector reading checked against the true differential peak.
     - rf bench at ss_cold. Calibrated swing 1.139 V at ss_cold against the true differential peak measured on LOP minus LON (signoff run of 2026-12-20). A separate print of the detector reading against the true peak is not made yet.
   * - DR15
     - The plan did not say how the drawn core is simulated.
     - minor
     - A drawn cell gets its layout key with parasitics "c" and an analog configuration of its own.
     - vco_core, tail_dac, freq_bank and mixer_quad are drawn, each with its own configuration, and flex_tank.toml simulates their capacitance-only extraction. Each of the four configurations ends in SIGNOFF PASS (make signoff on commit 74770ee, 2026-12-20).

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by, result
   * - R2.1
     - The mixer draws current at the image 2 f_LO - f_probe, which a short S11 window cannot separate from the probe, so a failing match can read as a pass.
     - serious
     - The probe runs in two equal windows with its phase stepped by 90 degrees in the second. The image follows minus the probe phase, so a joint least-squares fit of probe and image over both windows separates them even when the LO sits exactly on the probe.
     - pytest: Zin of 30 + j20 ohm with a 0.2 image 2 MHz away is recovered within 0.3 dB (passes), and a single-window fit is off by more than 1 dB (passes). rf bench uses two 60 ns windows.
   * - R2.2
     - No run calibrates from a real enable with EN 1 ns before a clock edge, and the detector bias time constant is unbounded.
     - serious
     - A calibration testbench runs from rest with EN 1 ns before a clock edge and a 10 uV kick, held to the amp_cal limits at every corner. The detector gate bias time constant is 1.3 ns (25 kohm with 50 fF). The first decision comes 125 ns after EN, after the detector has recovered from the enable step (2 mV within 40 ns).
     - cal_rest bench with its own rows cal_rest_amp and cal_rest_done at every corner: swing 1.141 to 1.203 V, DONE 301.2 ns (signoff run of 2026-12-20).
   * - R2.3
     - A BANK change after calibration leaves the old tail code in force while DONE stays high.
     - serious
     - DONE is valid only for the BANK code present during calibration; EN must be cycled after a BANK change. The rf bench runs this sequence: a first calibration on bank 3, the bank search on the held code, EN low, a calibration on the picked code and a search of it and its neighbours, EN low, and the measured calibration.
     - rf bench sequence at every corner, and the logic testbench (rtl/amp_cal_tb.sv), which changes the model's swing curve by 10 to 20% eight times, cycles EN and checks the new code and DONE within 400 ns: 35 checks, no error (logic bench, signoff sim on 2026-12-21).

Review of the revised plan
--------------------------

A review of the revised plan, with the run files of the first landing, hunted faults against the budgets.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by, result
   * - P1
     - A wider amplifier pair adds IF capacitance and lowers the mixer load, so width alone bottoms out near 10.3 dB of noise figure at ss_hot.
     - blocker
     - The levers were ranked (passive gain, current density, switches), and the amplifier runs 1.6 mA in a 200 um pair (R3.1).
     - nf row at every corner: 7.91 to 9.65 dB (signoff run of 2026-12-20 on commit 74770ee).
   * - P2
     - Bank searches in every RF bench and a DAC extracted unit by unit would take CI past 240 CPU minutes.
     - serious
     - A binary bank search of three segments, matched units drawn as few wide fingers, and short block decks for the model and the mismatch run.
     - CI time printed by .ci/run: 150 user and 2 system minutes on commit ee348a6 (2026-12-20). The model, cal_mc, logic and flow benches take about 5, 33, 0.1 and 1.7 CPU minutes (their signoff sim runs on 2026-12-21), and the threshold bench leaves CI because its row now reads the cal_mc runs.
   * - P3
     - A bb_amp load at half length still passes every gating row, because the model rows are stretch rows and the goals compare two figures that move together.
     - serious
     - The planted fault bb_tail_width enters the amplifier tail at a tenth of its width and fails the project row bb_gain (at least 9 dB at 10 MHz) on the bb bench, which the model bench also runs. A load at half length moves the gain by only 2.5 dB, because the res_high_po end resistance does not scale, so a budget floor would not catch it.
     - bb bench with the patch, during design: 0.6 to 1.3 dB at tt, ss_hot and ff_cold against the 9 dB floor, and the fault check of the whole signoff run in CI.
   * - P4
     - Separate detector and comparator decks of one sample draw correlated offsets.
     - serious
     - cal_mc runs the threshold deck, with the detector, replica and comparator in one deck, on each sample. Its swing-law deck takes the corner's header with mismatch off, so it draws no second sample.
     - amp_mc row, 30 samples at tt: calibrated swing 1.162 to 1.232 V, and the threshold_3sigma row, which reads the same runs: 1.176 to 1.245 V (cal_mc, signoff sim on 2026-12-21).
   * - P5
     - A control fragment pulled in with `source` hides a failed measure from signoff.
     - minor
     - The bank search is pulled in with .include inside the .control block.
     - Every RF deck includes benches/bank_search.inc in place and prints bank_code and lo_ghz (signoff run of 2026-12-20 on commit 74770ee).

Third review
------------

A review of the first full run over the four corners read the netlists, the benches and the waveforms, and reran the noise bench at the codes that the rf bench picks. Its seven findings are kept here with the run that covers each. Figures from the drawn core name the extraction. The signoff run of 2026-12-20 named in this table is the full run of flex_tank.toml with the four core cells extracted.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by, result
   * - R3.1
     - The nf row missed: 10.2 dB at tt and 11.2 dB at ss_hot at the codes that rf picks. The amplifier's input noise was 69 to 70% of the noise factor.
     - blocker
     - bb_amp runs 1.6 mA (was 0.6 mA) in a 200 um pair at L = 0.15, with the headroom freed by R3.6. The switches are 36 um instead of 24 um. The noise bench estimates at its own calibrated in-band point (R3.2). coil_in stays at 9 nH, because the mixer load (about 900 ohm) dominates the tank resistance, so a 12 nH coil gains about 0.4 dB of signal and would need a new match.
     - nf row at every corner: 8.70 dB at tt, 9.65 at ss_hot, 8.17 at ss_cold and 7.91 at ff_cold with the core extracted (signoff run of 2026-12-20 on commit 74770ee), and 7.91 to 9.69 dB at the crossings (doc/crossings.rst). ss_hot keeps 0.35 dB of margin. nf_stretch (7 dB) stays missed and printed.
   * - R3.2
     - noise, compress, cal_rest and tail_sweep fixed bank 4 at every corner, out of band everywhere.
     - serious
     - One control fragment (benches/bank_search.inc), pulled in with .include inside each deck's .control block, searches the three bank bits in three 30 ns segments and measures the two codes either side of the target in two more. It predicts each code's LO after its own calibration from the pushing per bank step. Every RF bench then calibrates through amp_cal in d_cosim on the picked code, and prints lo_ghz, bank_code and tail_code. The noise bench is a command bench of two decks (see doc/failures.rst).
     - Project rows noise_lo_band, compress_lo_band, cal_rest_lo_band and startup_lo_band, with the locked lo_band: every RF bench lands between 2.419 and 2.473 GHz after calibration at every corner, on bank codes 2 to 5 (signoff run of 2026-12-20 on commit 74770ee).
   * - R3.3
     - Both gain rows measured mid-band, because the tone sat on the inner side of the LO.
     - serious
     - The tone sits 10 MHz below the LO in the 2.40 GHz run and 10 MHz above it in the 2.48 GHz run. The rf bench prints tone_ghz with the gain, and edge_gain_db with the tone exactly at 2.40 or 2.48 GHz on the same code (edge_if_mhz gives the IF, with no row).
     - rf bench log at every corner: edge_gain_db lies within 0.28 dB of gain_db at every corner and edge, at edge IFs from 6.4 to 73.6 MHz (signoff run of 2026-12-20 on commit 74770ee).
   * - R3.4
     - The comparator's 0.5 pF input pair kicked the 0.6 pF hold capacitors by up to 0.39 V, so decisions were taken on an unsettled detector.
     - serious
     - A continuous PMOS preamplifier (24/2 pair, 60 kohm loads, gain near 9, 10 uA) isolates the hold capacitors, and the StrongARM hangs on its outputs. The comparator is armed only from EN until DONE, and is held in reset otherwise. The replica follower has four times the followers' area at the same W/L, and the bias divider is 0.7 um wide.
     - threshold bench, at the decision instant against the settled value: the threshold at the decision instant differs from the settled one by at most 1 mV of swing at the four corners (1.217, 1.208, 1.174 and 1.234 V at tt, ss_hot, ss_cold and ff_cold, threshold bench run at each corner during design), and by 0.44 mV on average over the 30 samples at tt. The comparator's input offset sigma is 1.8 mV, the detector's offset 10.1 mV of swing. The budget against the 12% window is in the paragraph below the table.
   * - R3.5
     - S11 at 2.48 GHz was -8.34 dB at ss_cold, with the match centred below the band, and the drawn mixer adds capacitance at XP and XN.
     - serious
     - The input network's capacitors were scaled down twice (C1 0.91 to 0.87 pF a side, C2 and the trim in step), and the mixer's RF strips were redrawn to 9.2 fF a side.
     - s11 row on the extracted core: -9.97 dB at tt, -8.24 at ss_hot, -8.15 at ss_cold and -9.43 at ff_cold, worst at 2.48 GHz in each (signoff run of 2026-12-20 on commit 74770ee). The 2.48 GHz side keeps only 0.15 to 0.25 dB of margin at the slow corners.
   * - R3.6
     - The bb_amp cascode had 0.099 V across it against a Vdsat of 0.158 V at ss_hot.
     - serious
     - The cascode is low-Vt, and its gate comes from a replica: node B carries a fixed share of the load's voltage drop from a resistor of the same kind, and a 1/40 cascode replica puts VBC one Vsg below it, so the pair drains follow the output. The pair's wells are tied to VDD, whose body effect adds about 0.1 V of headroom. The load is about 600 ohm, so I x RL stays within the headroom at res high and 85 C and at the fast hot crossings.
     - Project rows bb_cascode_margin and bb_pair_margin (at least 0.05 V) at every corner: cascode 0.18 to 0.30 V and pair 0.14 to 0.33 V over the four corners (signoff run of 2026-12-20 on commit 74770ee), and 0.119 and 0.083 V at ff_hot_low (doc/crossings.rst).
   * - R3.7
     - startup ran bank 3 at every corner, in band only at tt, and never bank 7, whose tank resistance is lowest.
     - minor
     - The startup bench finds the in-band code on the base current, then starts from a 10 uV kick on that code and on bank 7, and prints the worse as start_ns.
     - startup row at every corner, extracted core: 3.7 to 7.9 ns, bank 7 the slower start at every corner (signoff run of 2026-12-20 on commit 74770ee).

The calibrated swing lies up to one tail step below the detection threshold, and the threshold moves with the corner and with mismatch. Added up against the 12% window (1.056 to 1.344 V), with the threshold bench during design for the corners, the signoff run for the rest:

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Term
     - Share of 1.2 V
     - Source
   * - Lowest corner threshold, 1.174 V at ss_cold
     - -2.2%
     - threshold bench at the four corners
   * - Mismatch, 3 sigma of 30 samples (34.6 mV)
     - 2.9%
     - threshold_3sigma row, signoff run on commit 74770ee
   * - Largest gap from threshold to calibrated swing, 74 mV at ss_cold
     - 6.2%
     - rf and cal_rest benches, same run
   * - Lowest swing so reached, 1.065 V
     - -11.2%
     - sum of the three
   * - VREF error, each 1% of 1.2 V
     - 0.75% either way
     - threshold bench at VREF 1% low and high, ss_cold (doc/crossings.rst); the 0.8% to spare covers VREF within 1% only
   * - Highest corner threshold plus mismatch, 1.269 V
     - +5.7%
     - threshold bench and threshold_3sigma row

The low side reaches 11.2% of the 12% at the slowest corner with a 3-sigma part, so it holds with 0.8% to spare. The planned budget gave the detector's temperature residue 1.2% and mismatch 2%, but the corner spread of the threshold (1.174 to 1.234 V) comes mostly from the MIM corner acting on the 50 fF gate coupling of the followers, and the quantisation at ss_cold is larger than planned (6.2% against 3.9%). Through the model, the calibrated swing of the 30 mismatch samples lies between 1.162 and 1.232 V at tt (amp_mc row, cal_mc bench, signoff sim on 2026-12-21).

Review of the drawn core
------------------------

Three reviewers read the circuits, the waveforms, the drawn core, the noise estimate and the model of a fresh-clone run of commit ed51e65, in which every configuration ended in SIGNOFF PASS, and ran their own decks at corners that CI does not run. Their sixteen findings and the five of the review of revision 3 of the plan are kept here with the run that covers each. Findings that belong to later work say so and have no result yet.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by, result
   * - R4.1
     - At ss_cold, 2.48 GHz, the comparator fired 25 ns after code 2 went on, with DET - REF at +0.43 mV and still falling towards -6 mV, so the part held code 1 (1.100 V) instead of code 2. At tt the loop held code 3 where its settled threshold gave code 4. The threshold bench approached from below only.
     - serious
     - The detector now settles in a few nanoseconds in either direction. The hold capacitors are 0.1 pF (were 0.6 pF) and the VB divider is 40 kohm in all (was 200 kohm), so the tank's common-mode step at each code change leaves the follower gates within about 3 ns. The bleed and the decision instant are unchanged. The threshold bench steps the swing and the tank's common mode on a rising clock edge and decides 25 ns later, from above and from below, and cal_mc and the model take those two trip points.
     - det_settle row (at most 1 mV) at every corner and edge: 0.05 to 0.25 mV. The loop holds code 4 (1.197 V) at tt and code 2 (1.139 V) at ss_cold, where the settled threshold puts them (CI run of commit 10bb3b9, 2026-12-21). Trip points with the loop's timing, from above and from below: 1.2136 and 1.2142 V at tt, 1.2067 and 1.2086 V at ss_hot, 1.1707 and 1.1720 V at ss_cold, 1.2260 and 1.2262 V at ff_cold (threshold bench at each corner, 2026-12-21). threshold_direction row over 30 samples at tt: 0.41 to 1.06 mV (limit 5 mV), and amp_mc 1.162 to 1.232 V (same CI run). With VREF 1% low and 1% high at ss_cold the trip point moves to 1.162 and 1.180 V and the part holds code 2 at 1.139 V at both edges (doc/crossings.rst).
   * - R4.2
     - fs, 1.62 V, -20 C, res and cap high, 2.48 GHz edge: bank 2, LO 2.4107 GHz, S11 -7.50 dB while every other row passes. CI's slow corners kept only 0.15 and 0.24 dB of margin on -8 dB.
     - serious
     - C1, C2 and the trim capacitors were scaled together to 87%, so that the best match at tt falls near 2.45 GHz instead of about 2.32 GHz. The junction share was not the lever: the trim's drain junctions, reverse-biased at VDD and in series with its MIM, hold about 1% of the capacitance across XP and XN and differ by 1.8 fF between fs and sf, so removing them all would gain 0.1 to 0.2 dB. The trim's pull-down switches are at minimum width all the same (about 0.03 dB), and the off plates stay biased at VDD. The project row s11_margin holds S11 at most -9 dB at both edges at every CI corner.
     - S11 at the CI corners, worse edge: -14.41 dB at tt, -12.56 at ss_hot, -11.87 at ss_cold and -11.70 at ff_cold, with gain 22.34 to 24.26 dB and the noise estimate 7.77 to 9.37 dB, 0.2 to 0.3 dB better than before (CI run of commit 10bb3b9). At the eight crossings, sf and fs at 1.62 V with res and cap high at -20 and 85 C among them, S11 is -10.02 dB or better at both edges, where the same bench on commit ed51e65 read -6.89 dB at sf_cold_low and -7.50 dB at fs_cold_low (doc/crossings.rst). The coil_in and pad tolerance is in the datasheet.
   * - R4.3
     - With every bank bit off at ff_cold the bank's off plates peak at 2.60 to 2.79 V with their gates at 0 V, above the 1.95 V of nfet_01v8.
     - serious
     - The off plates of the bank and of the input trim now sit at VBK, about 0.9 V, from a low-Vt follower in the bias cell, so they swing about 0.8 V either way of mid-supply. Each off bit takes VBK through a low-Vt NMOS gated at full VDD, and the switch gates keep their full swing. The stress bench drives the whole front end through every bank code at tail codes 8 and 15 under a -25 dBm tone, and the project row device_voltage holds the largest voltage between any two terminals of every 1.8 V transistor on the tank and RF nets (those with a terminal on a tank or RF port of its cell, or on a plate that a MIM couples to one) at 1.98 V.
     - device_voltage: 1.855 V at tt, 1.672 V at ss_hot, 1.758 V at ss_cold, 2.057 V at ff_cold (CI run of commit c3695c9), where the bank's off switches now see at most 1.63 V (the bank's own stress deck on a driven tank). The row is missed at ff_cold and stands in signoff/pending: the VCO tank itself peaks 20 to 80 mV above VDD there, and the on switches' gates sit at VDD over plates that ripple below ground (doc/failures.rst).
   * - R4.4
     - The tail DAC's 1.4 mA base path runs through single via2 cuts and its base switch through single via1 cuts, above the kit's current per cut at 90 C. The tank current was not budgeted.
     - serious
     - Every DC path of tail_dac and mixer_quad and the tank wiring of vco_core and freq_bank are sized to the kit's figures at 90 C (technology LEF), with the current and the capacity written beside each strap and via array in layout/. The DAC's units reach a met3 VSS plate through a met2 sheet and a via1 column on every source strip. The tank carries 16.5 mA RMS at 1.40 V differential peak (a VCO transient at tt), and the bank's tank bus is rated for 25.3 mA.
     - Each cell DRC clean with an LVS match and its own row (signoff run of each cell configuration, 2026-12-21): DNL 0.002 LSB, start-up 5.1 ns, largest bank step 69.4 MHz, switch on-resistance 89.7 ohm at worst.
   * - R4.5
     - A resistance-and-capacitance extraction moves the DAC LSB by -17% and the worst switch on-resistance from 67 to 84 ohm.
     - serious
     - Wider straps, a via1 column on every strip, metal1 over 90% of the mixer's strips and a met3 VSS plate under the DAC. ``make rc-compare`` runs the rows at tt on the c and the rc extraction outside CI, and doc/resistance.rst records it. The comment in mixer_quad.tcl now gives the rc figure.
     - DAC LSB -1.4% (was -17%), full scale -1.1%. Switch on-resistance 67.4 to 77.1 ohm, +9.7 ohm against the 5 ohm asked (was +16.9 ohm), 7.8 ohm of it in the switches' diffusion contacts. The mixer's miss stands in signoff/pending (make rc-compare, 2026-12-21).
   * - R4.6
     - With EN low the part draws 248 to 270 uA.
     - serious
     - A PD pin. PD high opens the IBIAS pin from its diode and grounds the mirror gates, pulls every PMOS reference to VDD and NBIAS, VG and the VCM mirror off, opens the VBK divider, and takes the internal enable ENI (EN and not PD) low, which opens the detector's VREF divider, disarms the comparator and turns off the DAC, the bleed and the amplifier. amp_cal is reset and its clock gated. After PD falls the bias settles to 1% within the wake-up time, and amp_cal counts 14 clock periods (700 ns) before it starts.
     - sleep bench with PD and EN high and CLK running, mean over two clock periods: VDD current 0.0006 to 0.019 uA, IBIAS and VREF currents below 0.0001 uA at every corner (CI run of commit c3695c9), and 1.27 uA from VDD at the ff 1.98 V 85 C crossing, over the 1 uA asked, which is the leakage of the logic and the DAC and stands in signoff/pending (doc/crossings.rst). Wake row: the bias settles within 1% in 358 ns at ff_cold to 546 ns at ss_hot, against 700 ns (same CI run), and in at most 609 ns at the eight crossings (fs_hot_low).
   * - R4.7
     - The noise bench converts the loaded tank to IF at -3.92 dB where the transistors convert at -0.42 dB, so it reads 8.70 dB at tt where a periodic analysis gives 6.25 dB.
     - serious
     - Not done yet: the work item after next takes the estimate's signal from its own IF tone.
     - none yet
   * - R4.8
     - The estimate counts only the direct switch noise 4kT R/(2D), not the noise pumped into the tank at odd LO harmonics (1.55 times the direct term at tt) nor the overlap of the four switches.
     - serious
     - Not done yet: the work item after next.
     - none yet
   * - R4.9
     - The model's switch resistance (77 ohm at tt) is half the value of one device (137 to 145 ohm).
     - minor
     - Not done yet: the work item after next.
     - none yet
   * - R4.10
     - The model's gain agrees with the transistors only because the mixer's loading and its near-peak conversion cancel.
     - minor
     - Not done yet: the work item after next.
     - none yet
   * - R4.11
     - The model's threshold came from a static bench approached from below, so it kept code 4 at tt where the transistor loop held code 3.
     - minor
     - The model's detector takes the trip point approached from below after a rising swing and the one from above after a falling swing, both from the threshold bench with the loop's timing.
     - det_settle row (at most 1 mV) at every corner and edge: 0.05 to 0.25 mV. The loop holds code 4 (1.197 V) at tt and code 2 (1.139 V) at ss_cold, where the settled threshold puts them (CI run of commit 10bb3b9, 2026-12-21). Trip points with the loop's timing, from above and from below: 1.2136 and 1.2142 V at tt, 1.2067 and 1.2086 V at ss_hot, 1.1707 and 1.1720 V at ss_cold, 1.2260 and 1.2262 V at ff_cold (threshold bench at each corner, 2026-12-21). threshold_direction row over 30 samples at tt: 0.41 to 1.06 mV (limit 5 mV), and amp_mc 1.162 to 1.232 V (same CI run). With VREF 1% low and 1% high at ss_cold the trip point moves to 1.162 and 1.180 V and the part holds code 2 at 1.139 V at both edges (doc/crossings.rst).1
   * - R4.12
     - The IIP3 stretch row reads the model's amplifier polynomial only.
     - minor
     - Not done yet: the work item after next adds a two-tone run on transistors outside CI.
     - none yet
   * - R4.13
     - The mixer's coupling capacitors put their bottom plates on the gates.
     - minor
     - The capacitors are turned: top plates on the gates, bottom plates on LOP and LON, in the schematic and the layout.
     - The gates' capacitance to VSS falls from 17.6 to 8.0 fF each, and LOP and LON gain 10 fF each (mixer_quad extraction, 2026-12-21). LVS matches.
   * - R4.14
     - No deep n-well or double guard ring round the mixer and VCO, and the wiring between cells is not extracted.
     - minor
     - Not done yet: the top-level layout after revision 3.
     - none yet
   * - R4.15
     - amp_cal is reset only by EN low, and the datasheet does not say so.
     - minor
     - PD high resets amp_cal at once and gates its clock. The datasheet gives the PD and EN sequence, power-up with PD high among it.
     - logic_bench and logic_reset with PD reset from any state, no flop or output change while PD is high with CLK running, the wake-up count, PD falling with EN high and PD pulses during a search: 0 errors and 0 unknown outputs (CI run of commit c3695c9). The planted fault amp_cal_no_wake_count fails logic_bench.
   * - R4.16
     - The logic bench had no lower bound on the DONE time, nf_stretch's miss was not in signoff/pending, and the datasheet omits the bb_amp output common mode.
     - minor
     - The logic bench checks that DONE rises on exactly the seventh rising CLK edge with EN high, and the planted fault amp_cal_one_flop_sync makes the synchroniser one flop. nf_stretch stands in signoff/pending with its best figure. The output common mode is left to the next work item.
     - det_settle row (at most 1 mV) at every corner and edge: 0.05 to 0.25 mV. The loop holds code 4 (1.197 V) at tt and code 2 (1.139 V) at ss_cold, where the settled threshold puts them (CI run of commit 10bb3b9, 2026-12-21). Trip points with the loop's timing, from above and from below: 1.2136 and 1.2142 V at tt, 1.2067 and 1.2086 V at ss_hot, 1.1707 and 1.1720 V at ss_cold, 1.2260 and 1.2262 V at ff_cold (threshold bench at each corner, 2026-12-21). threshold_direction row over 30 samples at tt: 0.41 to 1.06 mV (limit 5 mV), and amp_mc 1.162 to 1.232 V (same CI run). With VREF 1% low and 1% high at ss_cold the trip point moves to 1.162 and 1.180 V and the part holds code 2 at 1.139 V at both edges (doc/crossings.rst).6
   * - P6
     - Four times the bleed would move the trip point by about 80 mV differential, differently at each corner, and draw 60 uA more after DONE.
     - serious
     - The bleed is unchanged. The detector is made faster by its capacitance and its gate bias instead.
     - No bleed current was added. The detector still draws 10 uA a side after DONE.
   * - P7
     - A later decision collides with the code change on the next rising edge, and a delay element spreads over the corners.
     - serious
     - The decision stays on the falling edge, 25 ns after the code change. The rf bench prints the time from each decision to the regenerated comparator output, and the project row cmp_margin holds at least 10 ns from it to the sampling edge.
     - cmp_margin row at every corner and edge: 23.5 ns at ss_cold to 24.2 ns, and the comparator regenerates within 1.5 ns of the falling edge (CI run of commit 10bb3b9).
   * - P8
     - PD released with EN high would calibrate inside the wake-up.
     - serious
     - amp_cal counts 14 rising clock edges after PD falls, two of them in the PD synchroniser, before its EN synchroniser may pass EN. DONE comes within 400 ns of the later of EN and the end of the count, and at most 1100 ns after PD when EN is already high.
     - wake bench at ss_cold, on its own in-band code: EN rising 751 ns after PD gives DONE in 302 ns and PD falling with EN high gives DONE 1003 ns after PD, both holding code 2 at 1.135 V on bank 2 at 2.458 GHz (wake bench, CI run of commit c3695c9). logic_bench checks both orders over 255 swing curves.
   * - P9
     - Sleep paths that PD would not cut (armed comparator, VREF divider, amp_cal's clock).
     - serious
     - ENI, EN and not PD, arms the comparator and enables the detector, whose VREF divider is now opened at its foot by ENI, so the VREF pin draws nothing whenever the detector is off. amp_cal's clock passes a latch gate that closes while PD is high.
     - sleep rows at every corner as under R4.6, and the comparator's clock gate holds its core in reset while ENI is low.
   * - P10
     - Recentring the trim trades fs at 2.48 GHz against sf at 2.40 GHz, a finer trim keeps the error, and a lower port Q costs noise.
     - serious
     - In this core the VCO's capacitance is mostly NMOS, so fs runs slow and sf runs fast: on bank 2 at -20 C the LO is 2.411 GHz at fs and 2.467 GHz at sf. sf therefore takes one code more for the same LO and its network sits one trim step lower, and sf at 2.48 GHz (-6.89 dB) was the worst case, not the mirror of fs. The best match sat 4 to 9% below the LO at every corner while the 2.40 GHz side had 3 to 6 dB to spare, so recentring upwards gains at both skews. The port Q is unchanged, so no noise is traded.
     - fs_cold_low at 2.48 GHz: -10.95 dB (was -7.50), sf_cold_low at 2.40 GHz: -14.85 dB and at 2.48 GHz -10.02 dB (was -6.89), with gain 23.9 dB and the noise estimate 7.85 dB at both (crossing runs on commit 10bb3b9, doc/crossings.rst).

CI time
~~~~~~~

The review measured 348 CPU minutes for a fresh clone of commit ed51e65 on its machine, 2.2 times the figure of the same commit on another machine, and asked for half of it. On this machine, with other simulations running beside both, the fresh-clone CI of commit ed51e65 took 163 CPU minutes and that of commit 10bb3b9 took 98 CPU minutes, 0.60 of it (.ci/run's own count of user and system time). That misses the half that was asked for, and stands in signoff/pending.

The RF testbenches now run the first calibration, which only sets the tail code for the bank search, on a 40 MHz clock, search the bank in four 20 ns segments and reuse the codes that the binary search has measured, and take S11 and the gain at the band edge from the same two probe windows. The threshold testbench steps at 20 ps, which moves its trip point by 0.5 mV at most. An rf run is 1030 ns where it was 1540 ns. Three further attempts did not pay (doc/failures.rst): a first calibration at 80 MHz moved the search, coarser time steps saved no CPU time and moved the LO, and the default transient tolerance moved S11 by 0.34 dB.

With the PD pin, the power-down testbenches and the wiring sized for its currents, a fresh clone of commit c3695c9 took 216.8 CPU minutes and one of commit 8802903 167.4, run side by side on this machine (3749 s and 2720 s wall, 16 jobs on 8 cores), 1.30 times where CI must stay at or under it. doc/failures.rst has the attempts, and the figure stands in signoff/pending.

