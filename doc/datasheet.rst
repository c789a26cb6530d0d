flex-tank datasheet
===================

flex-tank is a 2.4 GHz receive front end for a body-area radio on SKY130. It has no LNA. A tapped-capacitor LC transformer lifts the 50 ohm port to a tank of about 450 ohm and gives about 14 dB of passive voltage gain. A double-balanced NMOS passive mixer follows, and its gates are driven straight from the tank of a complementary LC VCO through coupling capacitors, with no LO buffer. The switch resistance, and with it the noise figure, rises as the LO swing falls, so at power-up a four-step successive-approximation search sets the VCO tail current until the peak detector reads 1.2 V differential peak. A PMOS-input, cascoded, resistor-loaded amplifier drives the baseband outputs.

The input network and the mixer follow the analysis in "Low Energy RF Transceiver Design", sections 4.4.1 and 4.4.2, and the receiver plan of the slides "A Low-Cost, Low-Power Wireless Receiver".

Block diagram
-------------

::

  RFP/RFN --[input_match: C1, C2, BANK trim]--+-- coil_in (9 nH, Q 10, centre tap at VCM)
   50 ohm differential                        +--> mixer_quad --> bb_amp --> BBP/BBN
  coil_vco (4 nH, Q 10) == vco_core == freq_bank <-- BANK[2:0]
         | LOP/LON --MIM--> mixer_quad gates (biased at VG)
         | LOP/LON --MIM--> peak_detector --> comparator --> CMP
      tail_dac <-- TAIL[3:0] <-- amp_cal <-- CMP;  CLK, EN in;  DONE out
  bias: IBIAS mirrors, VCM = 0.3 V, VG

The VCO core, tail DAC, frequency bank and mixer quad are drawn in Magic and simulated from their capacitance-only extraction. The two coils are lumped models with a Q of 10 and lie outside the drawn core, so you must supply them with at least that Q.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 18 14 68

   * - Pin
     - Kind
     - Use
   * - VDD, VSS
     - supply
     - 1.62 to 1.98 V
   * - RFP, RFN
     - RF input
     - differential, from a 50 ohm source, DC-isolated by C1 and C2
   * - BBP, BBN
     - analog output
     - baseband, for a next stage of up to 0.5 pF per side
   * - IBIAS
     - bias input
     - 10 uA into a diode-connected NMOS
   * - VREF
     - bias input
     - 1.2 V reference behind 1 kohm, sets the detection threshold and draws 30 uA while the detector is enabled
   * - CLK
     - digital input
     - 20 MHz calibration clock
   * - EN
     - digital input
     - high enables the VCO, detector, amplifier and calibration while PD is low
   * - PD
     - digital input
     - high powers the part down, resets amp_cal and stops its clock
   * - BANK[2:0]
     - digital input
     - VCO frequency bank and input trim, code 0 is the highest frequency
   * - DONE
     - digital output
     - high once the tail code is found and held
   * - TAIL[3:0], CMP
     - test
     - tail code into the DAC drivers and comparator output into the logic

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Condition
     - Range
     - Corners simulated
   * - Supply VDD
     - 1.62 to 1.98 V
     - 1.62 V (ss), 1.80 V (tt), 1.98 V (ff)
   * - Temperature
     - -20 to 85 C
     - -20, 27 and 85 C
   * - RF source
     - 50 ohm differential
     -
   * - Baseband load
     - up to 0.5 pF per side
     - 0.5 pF
   * - CLK
     - 20 MHz, 1 ns edges, running whenever PD falls
     -
   * - VREF
     - 1.2 V within 1%, behind 1 kohm
     - 1.188, 1.200 and 1.212 V at ss_cold
   * - coil_in, differential
     - 8.55 to 9.4 nH, Q 8 to 12 at 2.44 GHz
     - 8.55, 9.0 and 9.45 nH at Q 10, Q 8 and 12 at 9.0 nH
   * - Pad and wire capacitance at RFP and RFN
     - 30 to 90 fF a side
     - 30, 60 and 90 fF

The corners are tt (1.80 V, 27 C), ss_hot (1.62 V, 85 C, res and cap high), ss_cold (1.62 V, -20 C, res and cap high) and ff_cold (1.98 V, -20 C, res and cap low). Eight crossings (ff at 1.62 V and 85 C, ff at 1.98 V and 85 C, ss at -20 C with res and cap low, ff at -20 C with res and cap high, and sf and fs at 1.62 V with res and cap high at -20 C and at 85 C) and VREF 1% off at ss_cold were run outside CI and are recorded in doc/crossings.rst.

S11 holds at most -8 dB over the coil_in and pad ranges above. They come from the rf bench at the worst case for each edge, the sf_cold_low crossing at 2.48 GHz (-10.02 dB with the nominal coil and pads) and the ff_cold corner at 2.40 GHz (-11.70 dB), with one of the three changed at a time (2026-12-21, on commit aaea596). A coil 5% low gives -13.34 and -9.63 dB, one 5% high -7.92 dB at 2.48 GHz, so the coil must not exceed 9.4 nH. Q 8 and 12 give -9.89 and -9.91 dB, and pads of 30 and 90 fF give -10.04 and -9.98 dB at 2.48 GHz and -11.85 dB at 2.40 GHz for 30 fF. The coil's inductance is the one tolerance that matters, because the trim follows the bank code and cannot correct it.

Calibration
-----------

The bias mirrors run from IBIAS whenever VDD is up and PD is low, so no bias line slews at enable. When EN rises, the VCO tail units, the detector bleed and the amplifier switch on, and amp_cal synchronises EN in two flip-flops. It then applies tail code 1000 and waits one clock period, so the tank and the detector settle. In each of the next four periods the comparator fires on the falling clock edge and amp_cal keeps or clears the bit under test on the following rising edge. CMP high means the swing is above the threshold, so the bit is cleared. After the fourth decision the code is held and DONE rises. The comparator is armed only from EN until DONE, so the held code cannot move while DONE is high. The held code is valid for the supply and temperature at which DONE rose. Take EN low and then high again after either has moved.

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Event
     - Time after EN rises
   * - EN synchronised, code 1000 applied
     - second rising CLK edge after EN
   * - First decision (falling CLK edge)
     - about 125 ns
   * - DONE, EN 1 ns after a rising CLK edge
     - 349.2 ns
   * - DONE, EN 1 ns before a rising CLK edge
     - 301.2 ns

EN low clears the code and DONE at once, with no clock edge needed. DONE comes at most 400 ns after EN at every corner.

Each decision comes 25 ns after the code change. By then the detector has settled within 0.3 mV of its final reading whichever way the swing moved, so the code does not depend on the direction of the last step. The hold capacitors are small (0.1 pF), and the divider that biases the follower gates is 40 kohm, so the common-mode step that each code change puts on the tank leaves the gates within about 3 ns. With the loop's own timing the trip point lies at 1.214 V at tt, 1.208 V at ss_hot, 1.171 V at ss_cold and 1.226 V at ff_cold, and the trip points reached from above and from below differ by 0.2 to 2.0 mV of swing (threshold bench, 2026-12-21). The held swing lies up to one tail step below the trip point.

The trip point follows VREF. A 1% change of VREF moves it by 0.75% (1.162 and 1.180 V at ss_cold for VREF 1% low and high, threshold bench), and at both the nominal part still holds code 2 at 1.139 V (rf bench, doc/crossings.rst). With VREF exact, the lowest calibrated swing over the corners and a 3-sigma part is 1.065 V at ss_cold, 0.8% inside the window (swing budget in doc/design_review.rst). Such a part stays inside the window only with VREF within 1% of 1.2 V, and with VREF 3% low it falls below the window.

Power-down
----------

PD high powers the part down for sleep. It opens the IBIAS pin from its diode and grounds the mirror gates, pulls every PMOS reference to VDD, turns off NBIAS, VCM, VG and the VBK follower, and takes the internal enable ENI (EN and not PD) low. ENI is the one enable of the VCO tail, the amplifier, the detector and the comparator, so PD high also opens the detector's VREF divider and disarms the comparator, whatever EN does. amp_cal is reset at once and its clock stops behind a latch gate, so no flip-flop toggles while CLK runs.

After PD falls, the bias settles within 1% of its final values within the wake-up time, and amp_cal counts 14 rising CLK edges (700 ns at 20 MHz) after PD falls before it lets EN through. The count starts with PD's own two-flop synchroniser, so the clock must run when PD falls, and a clock faster than 20 MHz shortens the count below the wake-up time.

The sequence is:

1. Power up with PD high and EN low. The part draws leakage only.
2. Take PD low with CLK running.
3. Take EN high at any time. If EN rises after the count, DONE rises on the seventh rising CLK edge with EN high, as without PD. If EN is already high, or rises during the count, the calibration starts at the end of the count and DONE rises at most 1100 ns after PD falls. Both orders hold the same code.
4. To sleep, take PD high. EN may stay high. The code and DONE clear at once, and the next PD release calibrates again.

Changing BANK
-------------

DONE is valid only for the BANK code that was present during calibration, because the tank resistance, and with it the swing at the held code, changes with frequency. After any change of BANK you must take EN low and then high again, and wait for DONE. To find the bank code for a channel, enable the VCO on a code, read its frequency, and repeat on the next code. Codes step the LO by 40 to 71 MHz, and code 0 gives the highest frequency. Each EN cycle runs a new calibration on the new code.

Electrical characteristics
--------------------------

Minimum and maximum are taken over the four corners and both band edges, and typical is tt. The source column says whether a figure comes from the whole circuit with the drawn core extracted (extracted), from schematics (schematic) or from the real-number model (model), and the run column names one of the runs listed below the table.

.. list-table::
   :header-rows: 1
   :widths: 34 9 9 9 12 14 13

   * - Parameter
     - Min
     - Typ
     - Max
     - Limit
     - Source
     - Run
   * - Conversion gain, 50 ohm source to BBP - BBN, 10 MHz IF (dB)
     - 22.27
     - 22.90
     - 24.23
     - at least 18
     - extracted
     - A
   * - S11 at 2.40 and 2.48 GHz (dB)
     - -17.81
     - -13.26
     - -11.11
     - at most -8 (project row -9)
     - extracted
     - A
   * - LO after calibration (GHz)
     - 2.411
     - 2.453
     - 2.458
     - 2.40 to 2.48
     - extracted
     - A
   * - DSB noise figure at 1 MHz IF, estimate (dB)
     - 7.85
     - 8.56
     - 9.44
     - at most 10
     - extracted
     - A
   * - Calibrated LO swing, differential peak (V)
     - 1.135
     - 1.194
     - 1.202
     - 1.056 to 1.344
     - extracted
     - A
   * - Swing error at mid code before calibration (%)
     - 5.8
     - 10.2
     - 10.7
     - reported
     - extracted
     - A
   * - Enable to DONE (ns)
     - 301.2
     - 349.2
     - 349.2
     - at most 400
     - extracted
     - A
   * - PD falling to DONE with EN already high (ns)
     - 
     - 
     - 1003
     - at most 1100 at ss_cold
     - extracted
     - A
   * - Supply current after calibration (mA)
     - 3.10
     - 3.58
     - 3.69
     - at most 4 at tt
     - extracted
     - A
   * - Supply current with EN low and PD low (uA)
     - 273
     - 291
     - 297
     - 
     - extracted
     - A
   * - Supply current with PD high, EN high, CLK running (uA)
     - 0.0006
     - 0.009
     - 0.019
     - at most 1
     - extracted
     - A
   * - IBIAS and VREF currents with PD high (uA)
     - 
     - 
     - 0.0001
     - at most 1 each
     - extracted
     - A
   * - Bias settling to 1% after PD falls (ns)
     - 358
     - 443
     - 546
     - at most 700
     - extracted
     - A
   * - Largest voltage across a 1.8 V transistor on the tank and RF nets (V)
     - 1.672
     - 1.855
     - 2.057
     - at most 1.98, missed at ff_cold
     - extracted
     - A
   * - Gain change at -25 dBm input (dB)
     - 
     - -0.12
     - 
     - within 1 at tt
     - extracted
     - A
   * - LO at the RF port, differential peak (uV)
     - 22.5
     - 23.7
     - 25.0
     - 
     - extracted
     - A
   * - LO power at the RF port into 50 ohm (dBm)
     - -82.9
     - -82.5
     - -82.0
     - 
     - extracted
     - A
   * - DC offset at BBP - BBN, without mismatch (mV)
     - -0.066
     - -0.029
     - 0.015
     - 
     - extracted
     - A
   * - bb_amp output common mode (V)
     - 0.389
     - 0.449
     - 0.508
     - 
     - schematic
     - A
   * - Start-up to 90% swing on the base current (ns)
     - 3.9
     - 5.5
     - 8.3
     - at most 100
     - extracted
     - A
   * - Baseband -3 dB bandwidth (MHz)
     - 345
     - 405
     - 485
     - at least 20
     - schematic
     - A
   * - Detection threshold, mean and 3 sigma of 30 mismatch samples (V)
     - 1.177
     - 1.213
     - 1.250
     - 1.133 to 1.267 at tt
     - schematic
     - A
   * - Calibrated swing over 30 mismatch samples at tt, mean as typical (V)
     - 1.159
     - 1.197
     - 1.229
     - 1.056 to 1.344
     - model
     - A
   * - Conversion gain at 10 MHz IF (dB)
     - 21.64
     - 22.18
     - 23.68
     - within 1 dB of the extracted core at tt
     - model
     - A (tt), B
   * - Input third-order intercept (dBm)
     - -6.4
     - -5.8
     - -5.3
     - at least -12 (stretch)
     - model
     - A (tt), B
   * - DSB noise figure at 1 MHz IF (dB)
     - 5.4
     - 6.1
     - 6.8
     - at most 7 (stretch)
     - model
     - A (tt), B

Gain is the differential baseband amplitude over the source's available voltage, half its open-circuit EMF. The DC offset is that of the nominal circuit. The bb_amp pair's mismatch was not simulated, so a part's own offset is not known from these runs. The LO at the RF port is a least-squares fit at the measured LO over two IF periods after DONE, with the tone as a second frequency. On the tt run at the 2.40 GHz edge the same fit in the two S11 probe windows gives 23.2 uV against 25.5 uV.

.. list-table::
   :header-rows: 1
   :widths: 8 92

   * - Run
     - What was run
   * - A
     - The whole of `signoff run signoff/flex_tank.toml` in CI on commit c3695c9 (2026-12-21, .ci/run from a fresh clone), with the four core cells extracted. The LO at the RF port, the DC offset and the current with EN low are printed by the rf bench of that run, the output common mode by its bb bench, and the currents with PD high and the bias settling by its sleep bench. PD to DONE comes from its wake bench at ss_cold. The model rows at tt come from the model bench of the same run.
   * - B
     - `signoff sim signoff/flex_tank.toml model` at each corner on commit ed51e65 (2026-12-21), as `make datasheet-curves` runs it, before the detector and input match of commit 10bb3b9. Its minimum and maximum over the corners were not rerun on commit 10bb3b9.

The model
---------

The real-number model in model/flex_tank_model.sv reads like its equations. The input network is a parallel tank at the mixer input, of centre frequency, quality and gain fitted to an .ac run of input_match with coil_in and the mixer's switches held off, on each trim code. The mixer converts the network's open-circuit voltage with the gain sin(pi D)/(pi D) of a conduction duty D ("Low Energy RF Transceiver Design", equation 4.12), and its output pole is 2D over the source and switch resistance times the IF capacitance (equation 4.13). D follows from the gate's DC level against the switch threshold and the gate swing, which is the coupling ratio times half the LO swing. The amplifier is its gain and pole from the bb bench, an odd polynomial fitted to its large-signal transfer, and its input noise from .noise. The VCO swing law is the current-limited swing (4/pi) I R of the tank, compressed towards a limit that triode operation sets near the rails. The detector and comparator are two trip points from the threshold bench, one for a swing that rose and one for a swing that fell since the last rising clock edge, and the comparator fires on the falling clock edge while armed. The calibration runs the real rtl/amp_cal.sv against these models in Icarus.

Every parameter comes from a block simulation that the model bench makes at the same corner: the LO on each bank code, the swing and tail current at codes 4 and 12, the threshold bench, the input network, the switch conductance, the gate coupling and the IF capacitance, and the amplifier's gain, pole, noise and transfer. None comes from the whole chain's transistor figures. At tt the model's conversion gain is 22.21 dB at the 2.40 GHz edge and 22.35 dB at the 2.48 GHz edge, against 22.91 and 22.90 dB from the extracted core, so it agrees within 0.70 dB (run A). The recentred input match of commit 10bb3b9 raised the transistors' gain by 0.5 dB and the model's network gain by less, so the agreement is looser than the 0.18 dB of the match before it. The other corners were compared on commit ed51e65 only, within 0.32 dB.

The model's noise figure is 2.5 dB lower than the schematic estimate at tt (6.0 against 8.6 dB, run A). The schematic estimate refers the signal to the tank voltage at the RF frequency with the mixer as a resistive load, while the model refers it to the network's open-circuit voltage, which is what the measured conversion gain follows. The specification's row is held by the schematic estimate, which is the larger of the two.

The model calibrates to tail code 4 at tt (1.195 V), as the transistor loop does (1.194 V on code 4). Over the 30 mismatch samples of run A the trip point spreads about 1.213 V, the model lands on code 3 in 2 samples, code 4 in 24 and code 5 in 4, and the calibrated swing stays between 1.159 and 1.229 V (mean 1.197 V). Before calibration the swing at mid code is 10.3% above 1.2 V in the model.

Curves
------

.. image:: swing_code.png

Swing against tail code from the model at each corner (run B), with the code that the calibration picks.

.. image:: gain_frequency.png

Conversion gain against RF frequency from the model with the LO fixed on the bank code that it picks at each corner (run B), and the gain and S11 of the extracted core at both band edges (run A).

.. image:: nf_contributors.png

Shares of the output noise at 1 MHz IF in the model at each corner (run B), with the model's noise figure and the schematic estimate (run A).

doc/model_curves.csv holds the model's curves, also of gain against input level. `make datasheet-curves` remakes the curves and plots after `make signoff`.

Drawn core
----------

.. list-table::
   :header-rows: 1
   :widths: 20 50 30

   * - Cell
     - Matching
     - Picture
   * - vco_core
     - cross-coupled pairs in common centroid with end dummies
     - layout_vco_core.png
   * - tail_dac
     - 29 unit fingers of 40 um in one common-centroid row with dummies
     - layout_tail_dac.png
   * - freq_bank
     - mirror-symmetric halves of each bit about the tank axis
     - layout_freq_bank.png
   * - mixer_quad
     - four switches as a cross-quad with equal gate and IF wiring, coupling capacitors with their bottom plates on the tank
     - layout_mixer_quad.png

Each cell is clean in the kit's KLayout DRC and in Magic's full rules, matches its schematic in LVS, and holds its own row on the extracted cell at every corner (signoff run of each cell configuration on the tree of commit c3695c9, 2026-12-21). Every strap and via array is sized for its DC or RMS current to the electromigration figures of the PDK's technology LEF at 90 C, with the current and the capacity written beside it in layout/. The VCO tank carries about 16.5 mA RMS at 1.40 V differential peak. With the wiring's resistance extracted as well, the DAC's LSB moves by -1.4% and the worst mixer switch by +9.7 ohm at tt, 7.8 ohm of it in the switches' own diffusion contacts (doc/resistance.rst).

Logic
-----

amp_cal (rtl/amp_cal.sv) is checked by a self-checking testbench around the model (rtl/amp_cal_tb.sv) that reports no errors and no unknown outputs after reset in 5,671 checks (logic bench, 2026-12-21). Among them, DONE must rise on exactly the seventh rising CLK edge with EN high, so a synchroniser of one flop or of three fails, and on exactly the 21st rising edge after PD falls with EN high. PD high must reset every flip-flop from any state, and no flip-flop or output may change while PD is high with CLK running. The held code must be the same whether EN rose before or after the wake-up count, over 255 swing curves. amp_cal goes through the PDK's stock OpenROAD flow on sky130hd (flow/run.py) with 9.21 ns of setup slack, 0.154 ns of hold slack and no routing violations at the slow and fast corners with a 5% derate (run A). The clock gate is one latch and one AND cell, which the timing tool checks as a clock gate.
