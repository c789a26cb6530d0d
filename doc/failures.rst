Design failures
===============

Each entry records a failure met while designing flex-tank, its cause and its fix.

Bank code took 26 ns to switch on
---------------------------------
The rf testbench steps the frequency bank through its eight codes in 25 ns segments. Code 4 read 2.56 GHz instead of about 2.43 GHz. The plates of an off bit are held at VDD through 61 kohm, and the bit's own switch has no path to ground when it turns on, so bit 2 (420 fF a side) discharged with a 26 ns time constant. Small pull-down switches (1 um) now take each plate to ground with the bit, in both the frequency bank and the input trim.

Frequency bank step above 60 MHz at code 0
------------------------------------------
A binary bank of equal capacitor steps cannot meet both 2.62 GHz at code 0 and 2.26 GHz at code 7 with every step at most 60 MHz. The ratio of the end frequencies needs a step of 4.9% of the code 0 capacitance, and that moves code 0 to code 1 by about 62 MHz. The first step is left at about 63 MHz. The 80 MHz band is still wider than every step, so some code always lands in band.

Swing above 1.2 V on the base current alone
-------------------------------------------
The startup testbench at tt settled at 1.30 V on tail code 0 with the 1.4 mA base, so the DAC was first scaled down to a 1.0 mA base and 70 uA steps. The reading was wrong, not the DAC: NBIAS sat 20 mV high for hundreds of nanoseconds after EN (see the NBIAS entry below), which ran the units about 30% above their nominal current. Once NBIAS was made stiff, code 0 of the 1.0 mA DAC gave 0.86 V and tt needed code 13 of 15 for 1.2 V, so the DAC went back to the 1.4 mA base and 0.1 mA steps, which puts 1.2 V near code 5 at tt and leaves the upper codes for the slow corners.

Bank search read the LO about 11 MHz low
----------------------------------------
In the rf testbench at tt, bank code 4 read 2.446 GHz in the search but ran at 2.457 GHz after calibration at the high edge, and at the low edge the tone landed 1.3 MHz from the LO. The plates of a bit that turns off charge back to VDD through their bias resistors, so their junction capacitance kept falling for tens of nanoseconds after each code change (61 kohm with 420 fF on bit 2). The bias resistors now scale with the plate capacitance (16, 31 and 61 kohm, about 6 ns each), and each search segment lasts 30 ns with the LO counted over its last 10 ns.

VG drifted for 500 ns after enable
----------------------------------
In the rf testbench at tt, the LO crept up by 6 MHz and the swing fell by 5% in the 500 ns after DONE. At EN the tank DC drops by about 0.5 V, and that step passes through the 0.8 pF gate coupling capacitors and the gate bias resistors into VG. VG was held by a replica carrying 1.3 uA on 1.8 pF, so it recovered over hundreds of nanoseconds, and the switch gate capacitance on the tank moved with it. The replica now carries 20 uA in 15 fingers at the same current density, and VG has 4 pF, so the step recovers in about 15 ns.

NBIAS recovered from each code change in 300 ns
-----------------------------------------------
With tail code 8 switched on at 150 ns, the swing fell from 1.39 V to 1.25 V over the next 300 ns. The tail DAC switches its unit drains, and each switch event couples charge through the units' gate-drain capacitance into NBIAS. NBIAS came from the 10 uA reference diode through a 50 kohm filter, so a 20 mV kick decayed with a 300 ns time constant and carried the tail current with it. NBIAS is now the node of its own diode of ten units at 100 uA, mirrored from IBIAS, with no series resistor, so it recovers in a few nanoseconds.

Bank search at mid code put the LO out of band
----------------------------------------------
The rf testbench first searched the bank at the forced mid code (1000) and placed the tone 10 MHz from that LO. After calibration the tail code differed by up to five steps, and the LO moved by about 5.7 MHz per step (tail-current pushing through the cross-coupled pairs' large-signal capacitance). At tt the low edge ended 1.3 MHz from the tone and 0.2 MHz below the band. The testbench now runs the sequence that a user must follow anyway: a first calibration on bank 3, the search on the held code, EN low, the picked bank, and a second calibration from a real enable. The tone is retuned 10 MHz from the LO measured after DONE.

Input match drifted from the LO at the capacitor corners
--------------------------------------------------------
The first full run missed S11 at ss_cold on the high edge (-7.0 dB at 2.48 GHz). The input network is all MIM and junction capacitance, while about a third of the VCO tank is transistor capacitance that does not follow the MIM corner. At high capacitance the input resonance therefore falls about 2% further than the LO. The best match also lies a little below the tank's resonance. The input tank now resonates about 2% above the LO at tt, which moved the ss_cold high edge to -8.3 dB and every other S11 figure below -10.6 dB.

LO left the band after a change of bank code
--------------------------------------------
With the search on the held code, the full run still put the ss_hot low edge at 2.396 GHz. The search picked bank 2 at 2.405 GHz on a tail code calibrated on bank 1, and calibrating on bank 2 raised the code by two steps and pulled the LO down by 9 MHz. A bank code other than the calibrated one is now accepted only when its LO lies 15 MHz inside the band. The LO ended between 2.446 and 2.465 GHz at every corner.

Noise figure above 10 dB
------------------------
The noise estimate read 10.5 dB at tt and 12.0 dB at ss_hot against 10 dB. The amplifier's input noise (4.1 nV/sqrt(Hz) at 1 MHz at tt) was about 70% of the noise factor, because its budget referred the noise to the source's open-circuit voltage instead of its available voltage, which allowed four times too much noise power. Doubling the amplifier's current at the same input width only reached 14.8 dB of gain within the telescopic stack's headroom. The fix has three parts: bb_amp runs 1.6 mA in a 200 um pair with a replica-biased low-Vt cascode (see the next entries), the switches are 36 um instead of 24 um, and the noise bench now estimates at the calibrated in-band point. The estimate now reads 8.70 dB at tt and 9.65 dB at ss_hot with the core extracted (signoff run on commit 74770ee, 2026-12-20).

Amplifier cascode in triode at ss_hot
-------------------------------------
With its gates at VSS the bb_amp cascode sat one Vsg above the output, and at ss_hot it had 0.099 V across it against a Vdsat of 0.158 V. A larger current could not be spent on noise, because the output then rose further into the cascode. The cascode is now a low-Vt device whose gate comes from a replica, and the load is about 600 ohm, so that I x RL stays within the headroom at res high and 85 C. The bb bench prints the margin as the row bb_cascode_margin, 0.18 V at ss_hot (signoff run on commit 74770ee). The amplifier's gain fell from 16 to about 12.5 dB.

A fixed bank code misled the noise bench
----------------------------------------
The noise bench ran bank 4 and tail code 0100 at every corner, which put the LO at 2.29 GHz at ss_hot with the tone 145 MHz away. Widening the switches from 24 to 36 um then seemed to make the estimate worse (10.55 to 10.61 dB), because the wider switches detuned the input match at the wrong frequency. The bench now finds its in-band code and calibrates, like every RF bench, and the wider switches lowered the estimate.

d_cosim voided the noise run
----------------------------
After the calibration transient, each .ac and .noise run printed a warning from the co-simulation bridge (mismatched input counts, 3 against 0), and signoff voids a run on any ngspice error or warning of that kind. The noise bench is now a command bench of two decks: the transient with amp_cal finds the bank code, the LO and the switch waveforms, and a second deck without logic runs the .ac and .noise analyses at that code and LO.

Noise transient slowed by its network copies
--------------------------------------------
The seven copies of the input network that the estimate interpolates between were part of the circuit in the transient too, so the calibrated transient ran three times slower than the rf bench's. The second deck now holds one copy whose mixer load is stepped with alter.

Extracted core four times slower than the schematic
---------------------------------------------------
The first drawings had 2 um fingers and a ring of dummies, so the extracted core had 443 devices (179 in the tail DAC alone, 72 of them dummies) against about 140 on the schematic, and a full rf run took about four times longer. The cells were redrawn with few, wide fingers (the DAC units as 40 um fingers of ten units, the VCO pairs as 8 and 12 um fingers, the switches as 6 and 12 um fingers) and the fewest dummies that the matching needs, which left 172 devices in the four cells.

Tail DAC current 11 to 20% above its reference
----------------------------------------------
Once the DAC units were drawn as 20 um fingers, the current at code 0 rose from 1.33 to 1.47 mA at tt and to 1.56 mA at ss_cold, while the reference diode in the bias block was still ten 4 um units. The kit's models have a strong width dependence at L = 0.5 um. The reference diode is now one DAC finger (40 um), which restored 1.32 mA.

Extraction lowered the VCO by 6%
--------------------------------
With the core extracted, bank code 2 ran at 2.397 GHz at tt on the base current, against about 2.54 GHz on the schematic, so about 12% more tank capacitance. Most of it is in the frequency bank (about 100 MHz at code 0 on its own bench), with the VCO core's wiring and the mixer's gate coupling adding the rest. The fixed MIM of the bank was cut from two 16.8 x 8.4 um halves to two 13.3 x 8.4 um halves, which put code 2 back at 2.537 GHz at tt (startup bench, 2026-12-20). The bank steps grew to 66 to 71 MHz, still under the 80 MHz band.

Mixer RF nodes loaded by their IF neighbours
--------------------------------------------
The first mixer drawing extracted 20 fF on each RF node, 15.5 fF of it coupling to IFP and IFN, where metal1 strips of neighbouring RF and IF diffusions ran side by side. The input match has about 9 fF of margin a side. Metal1 now covers half of each diffusion strip, the RF strips from the top and the IF strips from the bottom, which left 9.2 fF.

Switch threshold replica on other fingers than the switches
-----------------------------------------------------------
Once the switches were drawn as 6 um fingers, the replica that sets VG was still made of 2 um fingers, which fall in another size bin of the kit's models and have another threshold. The replica is now five 6 um fingers at the same current density as before.

LO out of band after calibrating on a new code
----------------------------------------------
With the search on the first calibration's tail code, the ss_hot runs picked bank 1 at 2.468 GHz, and calibrating on bank 1 lowered the tail code and pushed the LO to 2.487 GHz, out of band. At ff_cold a code 2.4145 GHz from the search fell to 2.401 GHz. Pushing was 4 to 10 MHz per bank step away from the code held during the search. The search now compares each code's LO as predicted with 7 MHz per bank step, and keeps 5 MHz inside the band, which put every RF bench between 2.419 and 2.473 GHz.

Input match centred below the band on the extracted core
--------------------------------------------------------
With the drawn mixer in place, S11 at 2.48 GHz read -7.37 dB at ss_cold and -7.73 dB at ss_hot, while the 2.40 GHz side read -10 to -14 dB. The capacitors of the input network were scaled down twice, about 2% and 2.5% in capacitance, which gave -8.15 and -8.24 dB at the slow corners and -9.4 to -14.5 dB elsewhere.

Comparator kickback on the hold capacitors
------------------------------------------
The comparator's 0.5 pF input pair sat straight on the 0.6 pF hold capacitors, so each evaluation and reset moved DET and REF by up to 0.39 V and the decision read an unsettled detector. A continuous preamplifier (a 24/2 PMOS pair with 60 kohm loads) now isolates the hold capacitors and drives a small StrongARM, and the comparator is armed only from EN until DONE. The residue is under 1 mV of swing. The threshold still spreads from 1.174 to 1.234 V over the corners, which had been taken for kickback: most of it comes from the MIM corner acting on the followers' 50 fF gate coupling, and about 17 mV from temperature.

Amplifier cascode in triode at the fast hot crossings
-----------------------------------------------------
The first bb runs at ff with 85 C, at 1.62 V and at 1.98 V, put the cascode 0.10 to 0.12 V below its Vdsat, and the amplifier's gain fell to 9.5 dB. The cascode gate was a fixed 20 uA into a resistor, so the pair drains sat one cascode Vsg above it, and fast PMOS at 85 C has a low threshold. The gate now comes from a replica that holds the pair drains a fixed share above the output, and the pair's wells tie to VDD for about 0.1 V more headroom. The margins are 0.12 and 0.08 V there now, and both are rows of the project at every corner.

Measurement windows past the record
-----------------------------------
At ff_cold the 2.48 GHz rf run placed its gain window to 1162 ns while the tone moved at 1160 ns, because the IF was 9.48 MHz, and the compression bench's large-signal window ended exactly at the end of the record. The post scripts refused both runs. The edge tone now moves at 1180 ns, and the compression record runs 20 ns past its window.

Design rule faults in the first drawings
----------------------------------------
The kit's generators draw 0.23 um source and drain strips, under a via1's enclosure, so the first drawings broke via.5a and met2.5 (Magic) and m2.5 (KLayout). The scripts now paint metal pads round every contact. Resistor guard rings and switch halves of the bank sat 0.2 to 0.25 um apart (diff/tap.3), the bank's fixed MIM came within 1.2 um of bit 1's gate vias (capm.11, met3.2), and a single-finger device is not centred on its origin, which misplaced via pads (met1.2). Each was moved. In the mixer, a resistor placed from a fixed offset landed VG on the IF strap once the rows grew taller, and a via pad rounded to 0.255 um lost its cut, which opened the bottom-row gates; both showed in LVS and were fixed in the script.

Mixer block deck moved VCM
--------------------------
In the first mixer deck of the model bench, the switch under test, the diode-connected switches and the grounded IF nodes all returned their current into VCM, which the bias block holds through 2.9 kohm. VCM rose from 0.30 to 0.57 V, and the switch threshold read 30 mV high. The test circuits now sit on a copy of VCM made by a voltage-controlled source in the testbench, so the bias block sees only its own load.

Model swing law on schematics ran 6% fast
-----------------------------------------
A first run of the swing-law deck on the schematics put the LO of bank 3 at 2.60 GHz, where the whole circuit runs at 2.46 GHz, and the swing 5% high. The schematics' estimated wire loads miss the capacitance that the extraction of the VCO core, frequency bank and mixer quad adds to the tank. The model bench builds its decks on signoff's netlist for the run, with the drawn cells extracted, and there its swing at codes 4 and 12 lies within 1 mV and 2 mV of the tail sweep, and its LO within 2 MHz.

Load resistor at half length moved the amplifier gain by 2.5 dB
---------------------------------------------------------------
The model-moving fault was first the bb_amp load resistors drawn at half their length, expected to cost 6 dB. The res_high_po end resistance does not scale with length, so the gain at 10 MHz fell only from 12.4 to 9.9 dB at tt, and at ff_cold it would stay above the 9 dB floor that the gain budget sets. The planted fault is now the tail device entered at a tenth of its width, which takes the gain to 0.6 to 1.3 dB.

Calibration decided on a detector still settling
------------------------------------------------
At ss_cold, 2.48 GHz, the loop set code 2 at 800.5 ns and the comparator fired at 825.5 ns with DET - REF at +0.43 mV, heading for about -6 mV, so the bit was cleared and the part held code 1 (1.100 V) where the settled threshold gave code 2. At tt it held code 3 where the settled threshold gave code 4. The detector settled with a time constant of about 8 ns in either direction, not only when falling. The followers conduct near the peaks with about 0.2 V of overdrive, so DET settles as C Vov / (2.5 I), and DET carried 0.6 pF of hold capacitance besides the preamplifier's 0.2 pF. A step in the tail code also moves the tank's common mode by about 0.4 times the swing step. The gate couplings carried that step onto both follower gates, which recovered only through the VB divider's 84 kohm Thevenin resistance, in about 14 ns. The hold capacitors are now 0.1 pF and the divider 40 kohm in all, and DET moves by at most 0.24 mV between a decision and the end of its clock period at tt.

Hold capacitors alone left 2 mV at tt
-------------------------------------
The first fix cut the hold capacitors to 0.25 pF, and a threshold testbench with a pure amplitude step read DET within 0.2 mV at the decision at tt and ss_cold. In the whole circuit at tt DET still moved by 2.0 mV after the decision that followed the MSB step. The difference was the tank's common-mode step, which the testbench did not have. The threshold testbench now moves the common mode against the swing as the tank does, and the divider resistance was cut to 40 kohm, which brought the residue to 0.24 mV.

First calibration at 80 MHz moved the bank search
-------------------------------------------------
To save CI time, the first calibration of each RF testbench, which only sets the tail code for the bank search, was run on an 80 MHz clock. At ss_cold it ended two to three codes below the code that a 20 or 40 MHz clock gives, because the decision came 6 ns after each code change, before the tank and the detector had settled. The search then read bank 2 at 2.474 GHz instead of 2.460 GHz, predicted it out of band, and the 2.48 GHz run picked bank 3 at 2.406 GHz, where S11 at 2.48 GHz read -6.4 dB. The first calibration runs at 40 MHz, which gives the same search readings as 20 MHz within 1 MHz.

Coarser time steps to save CI time
----------------------------------
A maximum time step of 20 ps instead of 10 ps in the RF testbenches moved the LO by -2.8 MHz and S11 by 0.2 dB at tt, and steps of 12.5 and 15 ps moved the LO by -1.3 to -2.3 MHz and S11 by 0.1 to 0.3 dB at tt and ss_hot while the CPU time stayed within 5% of the 10 ps runs, because each step then needs more Newton iterations. Restoring the transient tolerance that ngspice lowers for XSPICE devices (set xtrtol=7) saved about 11% but moved S11 at ss_hot by 0.34 dB. Neither was kept. The KLU solver gave the same figures to four digits and about 8% less time, and is kept in the RF testbenches.

Input match below the band at the skew crossings
------------------------------------------------
The rf testbench at fs, 1.62 V, -20 C with res and cap high read S11 of -7.50 dB at 2.48 GHz, and the same testbench at sf read -6.89 dB, at ss with res and cap low -7.70 dB and at ff with res and cap high -8.03 dB, while the CI corners kept 0.15 to 0.25 dB of margin on -8 dB. The trim follows the bank code, not the LO. The VCO's capacitance is mostly NMOS, so sf runs one bank step faster than fs, takes one code more for the same LO and puts the network one trim step (2%) lower, and the mixer adds 75 to 90 fF across XP and XN that no code tracks. The network's best match sat 4 to 9% below the LO at every corner, so the high edge had the least room. Cutting the trim's junction capacitance was tried first: it holds about 1% of the capacitance across XP and XN, and removing it all gained only 0.1 to 0.2 dB. C1, C2 and the trim were then scaled together to 87% until the best match at tt fell near the band centre, and the trim's pull-downs were left at minimum width. S11 is now -10.0 dB or better at every crossing and -11.7 dB or better at the CI corners, and the gain rose by about 0.5 dB.

Bank plates biased from a plain divider
---------------------------------------
The off plates of the frequency bank and the input trim were first biased at VBK from a divider of 25 kohm Thevenin resistance with 2 pF. When all three bank bits turn off, their plates draw about 2 pC from VBK within a few nanoseconds, and VBK sagged to 0.41 to 0.52 V. The plates were then still about 0.45 V short of VBK 20 ns later and forward-biased their junctions for 25 to 50 ns, which moves the LO by about 5 MHz across a bank search segment. VBK now comes from a low-Vt NMOS follower biased at 20 uA, which sources far more than its bias current when the plates pull it down.

PMOS from VBK too weak to charge the plates
-------------------------------------------
The off level of each bank bit first came from an inverter whose PMOS had its source on VBK. Its gate drive is then only VBK, about 0.8 V at 1.62 V, near the PMOS threshold, and an 8 um device passed 1.8 uA at ss_cold, so the plates did not recharge within the run. A low-Vt PMOS needed 16 um and a well of its own to come close. A 2 um low-Vt NMOS from VBK, gated by the inverted bit at full VDD, charges the plates as fast with no well, and the input trim uses the same driver.

Bank driver fed from the switch gate
------------------------------------
A kNb driver that took its input from kNg let kNg fall before kNb rose, and the gate edge pulled kNb 60 mV below ground, which put 2.03 V from the switch gate to kNb. Each driver now takes its input from the earlier stage kNn.

First wake-up count too short
-----------------------------
amp_cal was first set to wait 8 clock periods (400 ns) after PD falls. The sleep testbench found the bias settling to 1% in 449 ns at tt and 566 ns at ss_hot, set by VG, which charges its 4 pF from 20 uA, and by VCM, which carries the VG replica's current. The count is now 14 periods (700 ns), and the wake row holds the settling time to it.

Stress testbench edges of 100 ps
--------------------------------
The first stress testbench stepped the bank pins with 100 ps edges from ideal sources. The bank and trim drivers then overshot VDD by up to 62 mV through their own gate-drain capacitance, which added to the largest terminal voltage figure. The pins now have 1 ns edges, as the clock does.

VCO tank above VDD at ff_cold
-----------------------------
With the bank plates at VBK, the stress testbench still reads 2.06 V at ff_cold (1.98 V, -20 C), on tail codes 8 and 15. The tank itself peaks 20 to 80 mV above VDD there. Its DC level is VDD less the low-Vt PMOS's Vsg, which is smallest at ff_cold, and the swing is limited by the PMOS pair conducting in reverse, so each side swings a little above the supply. The NMOS pair then sees up to 2.06 V from gate and drain to the substrate. The gates of the bank and trim switches that are on sit at VDD while their plates ripple 10 to 80 mV below ground, and the gate nodes pick up a few tens of millivolts when a bank bit switches. No fix was kept. A resistor from VDD to the PMOS sources would lower the tank by I R at ff_cold, but it takes the same drop from the DAC's headroom at ss_cold, where the stack was sized to leave 0.2 V. Regular-Vt PMOS would lower the tank DC by about 0.15 V and break the same headroom.

amp_cal testbench hang
----------------------
The first logic testbench run with PD never ended. The wake-up check read the time of PD's fall before the PD monitor had updated it in the same time step, so the wait came out negative and Icarus took it as a huge delay. The task that drops PD now records the time itself.

amp_cal unknown with PD held low
--------------------------------
A wake-up state that only PD resets stays unknown in a simulation that starts with PD low, and the search never starts. The decks hold PD low from time 0, as a part does that has been awake for a long time. The PD synchroniser and the wake-up counter now have initial values in the RTL, which synthesis drops. Silicon powered up with PD low reaches the same state within the wake-up count, because the counter saturates from any value, but you must power up with PD high, as the datasheet says.

Mixer metal1 cover at the strip ends
------------------------------------
To lower the mixer's wire resistance the metal1 cover of the switch strips was set to 100% of the strip, and the generator's signed coverage then overshot the strip end by one contact size, which gave li.3 and m1.2 errors at the gate straps. The cover is 90%.

Mixer gate island too close to its capacitor
--------------------------------------------
Turning the mixer's coupling capacitors put the gate bus on a met3 island 0.8 um from the bottom plate, which failed capm.2b_a (1.2 um) and capm.11 (1.34 um). The capacitors moved out to leave 1.4 um, and Magic refused to place the second capacitor through a copy of the first at the same point, so it is placed directly at its final position.

Mixer wire resistance
---------------------
A resistance extraction at tt moved the worst switch from 67 to 84 ohm. Wider straps alone gave 80.2 and then 77.4 ohm, because the strips' own diffusion contacts dominate, not the straps that the layout comment had assumed. With metal1 over 90% of each strip, 2.75 um straps and 8 via1 cuts a strip, the move is 9.7 ohm, of which 7.8 ohm lies in the contacts. It misses the 5 ohm budget and stands in signoff/pending.

CI time grew with the power-down and stress testbenches
-------------------------------------------------------
The first power-down testbench put the wake-up into cal_rest at every corner: PD high for 60 ns after the bank search, then EN 750 ns after PD fell. At tt it took about 11 CPU minutes against about 5, because the 10 ps step limit of the RF testbenches holds through the quiet wake-up as well. The two power-down sequences now share one testbench at ss_cold, where the bias wakes slowest, and cal_rest calibrates from rest as before. The stress testbench spends 40 ns on each bank code rather than 60 ns, 340 ns in all. Side by side from fresh clones on one machine, CI still took 216.8 CPU minutes against 167.4 for the commit before the PD pin. The sleep, stress and wake testbenches take about 25 of the 49 extra minutes, and the RF testbenches run about 10% longer on the drawn core's wider wiring and the larger bias cell. It stands in signoff/pending.
