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
     - Gates AC-coupled through 0.8 pF MIM (ten times the gate load) and biased at VG = VCM + Vgs of a replica switch finger from the bias block.
     - rf bench prints switch_duty and all_on_share at every corner. RESULT_DR1
   * - DR2
     - A fixed input match detunes by 5.5% at the capacitor corners, S11 near -4.8 dB at the far edge.
     - serious
     - Three-bit trim of switched MIM at the RF tank, driven by BANK, a scaled copy of the VCO bank; 9 nH coil_in so the port unloaded Q stays near 4.
     - .ac sweep of input_match at each code (S11 minimum tracks the LO within 1.5%); s11 row at every corner. RESULT_DR2
   * - DR3
     - At 1.62 V the stacked Vgs_n + Vsg_p leaves the tail DAC in triode.
     - serious
     - Low-Vt cross pairs (nfet_01v8_lvt 64 um, pfet_01v8_lvt 96 um), tank DC at VDD - Vsg_p, DAC units of the reference size.
     - startup bench prints the tail node at every corner. RESULT_DR3
   * - DR4
     - The mixer's own input resistance 1/(4 f C_IF) loads the RF tank and was left out of the gain budget.
     - serious
     - Cascoded bb_amp with 65 fF differential input capacitance, R_T budgeted as coil in parallel with the mixer load, noise netlist given the mixer load found from a short transient.
     - rf bench prints tank_gain_db with the LO running. RESULT_DR4
   * - DR5
     - The tail DAC loads NBIAS with about 1.3 pF, and a first decision 75 ns after EN can come before the swing is up.
     - serious
     - Bias mirrors stay up while EN is low (the DAC switches its unit drains), one idle period after the two-flop synchroniser, kick applied after the bias has settled.
     - startup bench prints NBIAS before EN; rf bench prints done_ns. RESULT_DR5
   * - DR6
     - Calibration rows read rf figures but the plan printed them from a separate bench.
     - serious
     - The rf bench prints amp_v, amp_pre_error_pct, done_ns and idd_ma at each band edge.
     - signoff run shows every rf row with a figure. RESULT_DR6
   * - DR7
     - A DFT at an assumed 10 MHz reads low when the LO moves, and an S11 probe can fall next to the tone.
     - serious
     - LO measured after DONE, tone fitted by least squares at the measured IF over two IF periods, S11 taken in its own window with the tone off.
     - pytest: an 11 MHz tone with a product 0.5 MHz away at -20 dB returns within 0.1 dB (passes).
   * - DR8
     - A 1.0 mA base current leaves codes 0 to 5 unusable, since the coil alone needs 1.54 mA.
     - minor
     - Base 1.4 mA, LSB 0.1 mA.
     - make tail-sweep records swing against all 16 codes at tt. RESULT_DR8
   * - DR9
     - The single-follower formula for the detector error is off by 3.6 to 5.1% of the swing.
     - minor
     - VB ratio set from a detector testbench at tt.
     - Detector testbench at tt during design. RESULT_DR9
   * - DR10
     - At the fourth comparator read the trial bit is still set.
     - minor
     - Swing measured after DONE, pre-calibration error before the first decision.
     - rf bench windows. RESULT_DR10
   * - DR11
     - An .ac run with static switches gives the IF node the coil's few ohms.
     - minor
     - bb bench drives bb_amp through two conducting switches at the mean overdrive and 500 ohm of tank resistance.
     - bb_bw row at every corner. RESULT_DR11
   * - DR12
     - With 40 to 60 MHz steps the edge run's tone can sit one step inside the band.
     - minor
     - The rf bench prints the tone frequency and the bank code beside each figure; S11 is probed at exactly the edge.
     - rf bench log. RESULT_DR12
   * - DR13
     - Res low costs 1.4 dB and a 20 MHz pole costs 1 dB of gain at 10 MHz.
     - minor
     - bb_amp gain quoted at 10 MHz, bandwidth kept at 40 MHz or more.
     - bb bench at ff_cold. RESULT_DR13
   * - DR14
     - One side clips first at 1.62 V, so a single-ended crest detector can over-read.
     - minor
     - Detector reading checked against the true differential peak.
     - rf bench at ss_cold. RESULT_DR14
   * - DR15
     - The plan did not say how the drawn core is simulated.
     - minor
     - A drawn cell gets its layout key with parasitics "c" and an analog configuration of its own.
     - Not built yet: no cell is drawn. Listed in signoff/pending.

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
     - RESULT_R22
     - RESULT_R22_TEST
   * - R2.3
     - A BANK change after calibration leaves the old tail code in force while DONE stays high.
     - serious
     - DONE is valid only for the BANK code present during calibration; EN must be cycled after a BANK change. The rf bench runs exactly this sequence: it enables the VCO to search the bank, drops EN, sets the bank and enables again.
     - rf bench sequence at every corner. The logic bench that checks it is not built yet and is listed in signoff/pending.
