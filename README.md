# flex-tank

flex-tank is a 2.4 GHz receive front end for a body-area radio, built at transistor level on SKY130. It has no LNA. A tapped-capacitor LC transformer gives passive voltage gain ahead of a double-balanced NMOS passive mixer, and the mixer gates are driven straight from the tank of a complementary LC VCO through coupling capacitors, with no LO buffer. Switch resistance, and with it the noise figure, rises as the LO swing falls, so at power-up a four-step successive-approximation search sets the VCO tail current until a peak detector reads 1.2 V differential peak. A PMOS-input cascoded amplifier follows the mixer.

The input network and the mixer follow the analysis in "Low Energy RF Transceiver Design", chapter 4 (sections 4.4.1 and 4.4.2), and the receiver plan of the slides "A Low-Cost, Low-Power Wireless Receiver".

## Block diagram

```
 RFP/RFN ──[input_match: C1, C2, BANK trim]──┬── coil_in (9 nH, Q 10, centre tap at VCM)
  50 ohm differential source                  └──> mixer_quad RF side ──> bb_amp ──> BBP/BBN
 coil_vco (4 nH, Q 10) ══ vco_core ══ freq_bank <── BANK[2:0]
        │ LOP/LON ──MIM──> mixer_quad gates (biased at VG = VCM + Vgs of a replica switch)
        │ LOP/LON ──MIM──> peak_detector followers (biased at VB from VREF)
     tail_dac <── TAIL[3:0] <── amp_cal (SAR logic) <── CMP;  CLK, EN in;  DONE out
 peak_detector (DET, REF) ──> comparator (preamplifier, StrongARM, SR latch, armed EN to DONE) ──> CMP
 bias: IBIAS mirrors, VCM = 0.3 V, VG, VBK for the off bank and trim plates; PD off, ENI = EN and not PD
```

The VCO core, tail DAC, frequency bank and mixer quad are drawn in Magic (layout/). The coils stay lumped models outside the drawn core.

## Results

The figures come from CI's `signoff run signoff/flex_tank.toml` on commit c3695c9 (2026-12-21, .ci/run from a fresh clone), with vco_core, tail_dac, freq_bank and mixer_quad simulated from their capacitance-only extraction and the other blocks from their schematics. The corners are tt (1.80 V, 27 C), ss_hot (1.62 V, 85 C, res and cap high), ss_cold (1.62 V, -20 C, res and cap high) and ff_cold (1.98 V, -20 C, res and cap low). Each RF figure is the worse of the two band edges, and each RF bench finds its own in-band bank code and calibrates before it measures. The noise figure is an estimate from .noise with the switches at their on-resistance, folded over the LO harmonics, and is taken with the core extracted although the specification asks for it on the schematic. Gain, of the transistors and of the model alike, is the differential baseband amplitude over the source's available voltage, half its open-circuit EMF.

| Figure | Limit | tt | ss_hot | ss_cold | ff_cold | Source | Status |
|---|---|---|---|---|---|---|---|
| Conversion gain at 10 MHz IF (dB) | at least 18 | 22.90 | 22.83 | 24.18 | 22.27 | extracted core | met |
| S11 at 2.40 and 2.48 GHz (dB) | at most -8, project row -9 | -13.26 | -11.37 | -11.11 | -11.64 | extracted core | met |
| LO after calibration (GHz) | 2.40 to 2.48 | 2.453 | 2.411 | 2.458 | 2.441 | extracted core | met |
| DSB noise figure at 1 MHz IF, estimate (dB) | at most 10 | 8.56 | 9.44 | 7.86 | 7.85 | extracted core | met |
| Calibrated swing (V differential peak) | 1.056 to 1.344 | 1.194 | 1.179 | 1.135 | 1.202 | extracted core | met |
| Swing error at mid code before calibration (%) | reported | 10.2 | 5.8 | 10.4 | 10.7 | extracted core | stretch, no limit |
| Enable to DONE (ns) | at most 400 | 349.2 | 349.2 | 349.2 | 349.2 | extracted core | met |
| Supply current after calibration (mA) | at most 4, tt | 3.58 | | | | extracted core | met |
| DET - REF change between a decision and the end of its period (mV) | at most 1 | 0.26 | 0.09 | 0.08 | 0.27 | extracted core | met |
| Comparator output to sampling edge, worst decision (ns) | at least 10 | 23.9 | 23.8 | 23.5 | 24.1 | extracted core | met |
| Start-up to 90% swing on the base current, worse of in-band code and bank 7 (ns) | at most 100 | 5.5 | 8.3 | 7.2 | 3.9 | extracted core | met |
| Baseband bandwidth (MHz) | at least 20 | 405 | 345 | 368 | 485 | schematic | met |
| Gain change at -25 dBm (dB) | within 1, tt | -0.12 | | | | extracted core | met |
| Swing calibrated from rest, EN 1 ns before CLK (V) | 1.056 to 1.344 | 1.194 | 1.179 | 1.135 | 1.202 | extracted core | met |
| Enable to DONE from rest (ns) | at most 400 | 301.2 | 301.2 | 301.2 | 301.2 | extracted core | met |
| Detection threshold, mean and 3 sigma of 30 mismatch samples (V) | 1.133 to 1.267, tt | 1.177 to 1.250 | | | | schematic | met |
| Trip points from above and below, largest difference over 30 samples (mV of swing) | at most 5, tt | 0.84 | | | | schematic | met |
| bb_amp cascode and pair margin over Vdsat (V) | at least 0.05 | 0.19, 0.25 | 0.18, 0.14 | 0.30, 0.32 | 0.19, 0.33 | schematic | met |
| Largest voltage across a 1.8 V transistor on the tank and RF nets, every bank code at tail codes 8 and 15 (V) | at most 1.98 | 1.855 | 1.672 | 1.758 | 2.057 | extracted core | missed at ff_cold, in signoff/pending |
| Supply current with PD high, EN high and CLK running (uA) | at most 1 | 0.009 | 0.019 | 0.0006 | 0.009 | extracted core | met |
| IBIAS and VREF pin currents with PD high (uA) | at most 1 each | below 0.0001 | below 0.0001 | below 0.0001 | below 0.0001 | extracted core | met |
| Bias settled within 1% after PD falls (ns) | at most 700, the wake-up count | 443 | 546 | 545 | 358 | extracted core | met |
| PD falling with EN high to DONE, and EN 750 ns after PD to DONE (ns) | at most 1100 and 400, ss_cold | | | 1003, 302 | | extracted core | met |
| Held code with PD falling and EN high, against EN after the wake-up | equal, ss_cold | | | 2 and 2 (1.135 V) | | extracted core | met |

The rows of the model, the logic and its flow come from the same CI run:

| Figure | Limit | Result | Source |
|---|---|---|---|
| Model conversion gain at 10 MHz IF, 2.40 and 2.48 GHz edges, tt (dB) | within 1 dB of the extracted core | 22.21 and 22.35, against 22.91 and 22.90 | model |
| Model IIP3, tt (dBm) | at least -12 (stretch) | -5.9 | model |
| Calibrated swing through the model, 30 mismatch samples at tt (V) | 1.056 to 1.344 | 1.159 to 1.229, mean 1.197 | model, trip points from schematic |
| Logic testbench errors, unknown outputs after reset | 0, 0 | 0, 0 | Icarus |
| amp_cal through OpenROAD on sky130hd, 20 MHz, slow and fast corners, 5% derate | slack at least 0, no violations | setup 9.21 ns, hold 0.154 ns, 0 violations | routed |

The datasheet, doc/datasheet.rst, gives the electrical characteristics with minimum, typical and maximum over the corners, the calibration and BANK procedures, and the model's curves. The list of open items, signoff/pending, is printed by CI.

The corner crossings outside CI (ff at 1.62 V and at 1.98 V and 85 C, ss at -20 C with res and cap low, ff at -20 C with res and cap high, sf and fs at 1.62 V with res and cap high at -20 C and 85 C, and VREF 1% low and high at ss_cold) are recorded in doc/crossings.rst, the design review in doc/design_review.rst and the design failures in doc/failures.rst.

## Drawn core

Each drawn cell has its own configuration of kind analog at the four corners, with zero DRC errors in the kit's KLayout deck and Magic's full rules, an LVS match, and one row of its own on the extracted cell. Every strap and via array carries its DC or RMS current within the kit's electromigration figures at 90 C, with the current and the capacity written beside it in layout/. The figures come from `signoff run signoff/CELL.toml` of each cell on the tree of commit c3695c9 (2026-12-21).

| Cell | Matching | Extracted devices | Row | Worst over the corners |
|---|---|---|---|---|
| vco_core | cross pairs in common centroid with end dummies, 8 and 12 um fingers | 36 | start-up with coil_vco, at most 100 ns | 5.1 ns |
| tail_dac | 29 unit fingers of 40 um in one common-centroid row with dummies | 60 | DNL, at most 0.5 LSB | 0.002 LSB |
| freq_bank | mirror-symmetric halves of each bit about the tank axis, off plates at VBK | 51 | largest step between codes, at most 80 MHz | 69.4 MHz |
| mixer_quad | four switches as a cross-quad, equal gate and IF wiring, coupling capacitors' bottom plates on the tank | 28 | switch on-resistance at the calibrated gate drive, at most 125 ohm | 89.7 ohm |

## Planted faults

Each fault is a patch in tests/faults that signoff applies to a copy of the project. Its first lines say that it is a deliberate test bug.

| Fault | Slip | Caught by |
|---|---|---|
| pair_on_wrong_bit (tail_dac.toml) | one unit pair of the tail DAC wired to the wrong bit in the layout script | LVS, and the dnl row as pair_on_wrong_bit_dnl |
| bb_bias_resistor_width (flex_tank.toml) | the bb_amp replica resistor drawn at the load resistors' width | bb_cascode_margin |
| bb_tail_width (flex_tank.toml) | the bb_amp tail device entered at a tenth of its width, which moves the model's gain | bb_gain, the amplifier's gain floor on the bb bench that the model also reads |
| amp_cal_keeps_bit (flex_tank.toml) | amp_cal keeps the bit under test when CMP is high | logic_bench |
| amp_cal_one_flop_sync (flex_tank.toml) | amp_cal's EN synchroniser is one flop, so DONE rises one clock period early | logic_bench, which checks that DONE rises on the seventh rising CLK edge with EN high |
| amp_cal_no_wake_count (flex_tank.toml) | amp_cal starts its search without waiting for the wake-up count after PD falls | logic_bench, which checks the clock edge of DONE after PD falls with EN high |

## Pins

| Pin | Kind | Use |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| RFP, RFN | RF in | differential, 50 ohm source, DC-isolated by C1 and C2 |
| BBP, BBN | analog out | baseband, 0.5 pF per side next stage |
| IBIAS | bias in | 10 uA into a diode NMOS |
| VREF | bias in | 1.2 V reference within 1%, behind 1 kohm, which the detector divider loads with 30 uA |
| CLK | digital in | 20 MHz clock |
| EN | digital in | starts the VCO, detector, amplifier and calibration while PD is low |
| PD | digital in | power-down: high turns every bias off, resets amp_cal and stops its clock |
| BANK[2:0] | digital in | frequency bank and input trim code, code 0 is the highest frequency |
| DONE | digital out | calibration finished, code held |
| TAIL[3:0], CMP | test | tail code into the DAC drivers, comparator output to the logic |

The analog top, cells/flex_tank.spice, also takes DONE from the logic, so that the comparator is armed only from EN until DONE.

DONE is valid only for the BANK code, the supply and the temperature present during calibration. After any change of BANK, or after the supply or temperature has moved, you must take EN low and high again, because the swing at the held code moves with the tank resistance, which changes with frequency, and with the supply and temperature. To find the bank code for a channel, enable the VCO, read its frequency on each code, take EN low, set the code and enable again.

## Operation

The bias mirrors run from IBIAS whenever VDD is up and PD is low. EN switches on the VCO tail units, the detector bleed and the amplifier. amp_cal synchronises EN in two flops, applies tail code 1000 and waits one clock period. The comparator is armed while EN is high and DONE is low. Its continuous preamplifier keeps the clock edges off the detector's hold capacitors, and while it is disarmed its core is held in reset. In each of the next four periods the comparator fires on the falling clock edge and the logic keeps or clears the bit under test on the following rising edge: CMP high means the swing is above the threshold, so the bit is cleared. Each decision comes 25 ns after the code change, and the detector settles within 0.3 mV of its final reading by then whichever way the swing moved, so the trip point does not depend on the direction of the last step. DONE rises 350 ns after an EN edge that comes just after a clock edge. EN low clears the code and DONE at once.

PD high powers the part down. It opens the IBIAS pin from its diode, turns off every mirror, VCM, VG and VBK, and takes the internal enable ENI (EN and not PD) low, which turns off the VCO tail, the amplifier, the detector with its VREF divider and the comparator. amp_cal is reset at once and its clock is stopped. The part then draws leakage only: at most 0.02 uA from VDD at the four corners, but 1.27 uA at 1.98 V and 85 C, and under 0.001 uA into IBIAS and VREF (sleep bench, 2026-12-21). After PD falls the bias takes at most about 610 ns to settle within 1%, and amp_cal counts 14 CLK periods (700 ns at 20 MHz) before it may start. You must power up with PD high and release PD with the 20 MHz clock running. EN may rise at any time after PD falls: DONE comes at most 400 ns after the later of EN and the end of the count, so at most 1100 ns after PD when EN is already high. Taking PD high clears the code and DONE like EN low, and you can leave EN high through a power-down.

## Use

You need the tools of the chip machine on PATH (ngspice 45, Icarus Verilog, Magic, Netgen, KLayout, Yosys, OpenROAD with the OpenROAD flow scripts in $FLOW_HOME, make, python3 with numpy and pytest) and the sign-off command `signoff`. signoff is a required tool: the project is signed off only when the last line of `signoff run` reads SIGNOFF PASS. SIGNOFF OPEN means that everything that failed is listed in signoff/pending, and the list is printed by CI.

Run the whole circuit at typical, at both band edges:

    make rf

Draw the core cells into build/layout/ (signoff extracts them):

    make layout

Run the tests and the whole sign-off of every configuration in signoff/ over every corner (this is what CI runs, with .ci/run):

    make check

`make crossings` runs each block's shortest bench, and the rf bench, at the eight process crossings outside CI, and the threshold and rf benches at VREF 1% low and high at ss_cold. It leaves its logs in build/crossings/ and takes a few CPU hours. `make layout-png` redraws the pictures of the drawn cells in doc/.

`make datasheet-curves` runs the model bench at the four corners after `make signoff` and writes the datasheet's curves and plots in doc/. It needs matplotlib.

`make rc-compare` runs the tail DAC's and the mixer's rows at typical on the capacitance-only and on a resistance-and-capacitance extraction and prints them side by side (doc/resistance.rst).

`make tail-sweep` forces each of the 16 tail codes at typical on the bank code that it finds, and records swing against code, and gain at four codes, in doc/tail_sweep.csv and doc/tail_sweep.png. Its plot needs matplotlib.

## Files

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit a block, coils, and the analog top flex_tank.spice |
| layout/ | one Magic script for each drawn cell |
| rtl/ | amp_cal in SystemVerilog, its d_cosim wrapper and its self-checking testbench |
| model/ | the real-number model of the front end and its testbench |
| flow/ | the OpenROAD flow script for amp_cal on sky130hd, with its constraints |
| benches/ | ngspice testbenches, their post scripts, the shared bank search (bank_search.inc), and the command benches (noise, model, cal_mc, logic) with their block decks |
| measure/ | measurement code used by the post scripts |
| tests/ | pytest tests of the measurement code, and the planted faults in tests/faults |
| signoff/ | sign-off configurations (the front end and each drawn cell), the locked limits and the list of open items |
| crossings/ | configurations that add the corner crossings, for make crossings |
| rc/ | resistance-and-capacitance copies of the tail_dac and mixer_quad configurations, for make rc-compare |
| doc/ | datasheet, design review, design failures, corner crossings, tail sweep, model curves, pictures of the drawn cells |
