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
 peak_detector (DET, REF) ──> comparator (StrongARM, SR latch) ──> CMP
 bias: IBIAS mirrors, VCM = 0.3 V, VG
```

## Results

Figures come from the schematic (no layout is drawn yet) in the `signoff run` of 2026-12-20 over the four corners: tt (1.80 V, 27 C), ss_hot (1.62 V, 85 C, res and cap high), ss_cold (1.62 V, -20 C, res and cap high) and ff_cold (1.98 V, -20 C, res and cap low). Each RF figure is the worse of the two band edges. The noise figure is an estimate from .noise, folded over the LO harmonics.

| Figure | Limit | tt | ss_hot | ss_cold | ff_cold | Status |
|---|---|---|---|---|---|---|
| Conversion gain at 10 MHz IF (dB) | at least 18 | 26.2 | 25.5 | 27.8 | 25.2 | met |
| S11 at 2.40 and 2.48 GHz (dB) | at most -8 | -10.7 | -10.7 | -8.3 | -11.0 | met |
| LO after calibration (GHz) | 2.40 to 2.48 | 2.448 | 2.465 | 2.449 | 2.446 | met |
| DSB noise figure at 1 MHz IF, estimate (dB) | at most 10 | 10.5 | 12.0 | 9.9 | 9.3 | not met, pending |
| Calibrated swing (V differential peak) | 1.056 to 1.344 | 1.199 | 1.189 | 1.139 | 1.210 | met |
| Swing error at mid code before calibration (%) | reported | 11.0 | 9.7 | 11.4 | 11.8 | stretch, no limit |
| Enable to DONE (ns) | at most 400 | 349.2 | 349.2 | 349.2 | 349.2 | met |
| Supply current after calibration (mA) | at most 4, tt | 2.58 | | | | met |
| Start-up to 90% swing on the base current (ns) | at most 100 | 7.2 | 9.4 | 8.2 | 5.8 | met |
| Baseband bandwidth (MHz) | at least 20 | 131 | 111 | 114 | 167 | met |
| Gain change at -25 dBm (dB) | within 1, tt | -0.32 | | | | met |
| Swing calibrated from rest, EN 1 ns before CLK (V) | 1.056 to 1.344 | 1.203 | 1.199 | 1.141 | 1.195 | met |
| Enable to DONE from rest (ns) | at most 400 | 301.2 | 301.2 | 301.2 | 301.2 | met |

The mismatch run of the calibrated swing, the real-number model and its agreement with the transistors, the logic bench and the logic flow are not built yet. They are listed, with every unmet row, in signoff/pending.

## Pins

| Pin | Kind | Use |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| RFP, RFN | RF in | differential, 50 ohm source, DC-isolated by C1 and C2 |
| BBP, BBN | analog out | baseband, 0.5 pF per side next stage |
| IBIAS | bias in | 10 uA into a diode NMOS |
| VREF | bias in | 1.2 V reference, behind 1 kohm |
| CLK | digital in | 20 MHz clock |
| EN | digital in | starts the VCO, detector, amplifier and calibration |
| BANK[2:0] | digital in | frequency bank and input trim code, code 0 is the highest frequency |
| DONE | digital out | calibration finished, code held |
| TAIL[3:0], CMP | test | tail code into the DAC drivers, comparator output to the logic |

DONE is valid only for the BANK code present during calibration. After any change of BANK you must take EN low and high again, because the tank resistance, and with it the swing at the held code, changes with frequency. To find the bank code for a channel, enable the VCO, read its frequency on each code, take EN low, set the code and enable again.

## Operation

The bias mirrors run from IBIAS whenever VDD is up. EN switches on the VCO tail units, the detector bleed and the amplifier. amp_cal synchronises EN in two flops, applies tail code 1000 and waits one clock period. In each of the next four periods the comparator fires on the falling clock edge and the logic keeps or clears the bit under test on the following rising edge: CMP high means the swing is above the threshold, so the bit is cleared. DONE rises 350 ns after an EN edge that comes just after a clock edge. EN low clears the code and DONE at once.

## Use

You need the tools of the chip machine on PATH (ngspice 45, Icarus Verilog, make, python3 with numpy and pytest) and the sign-off command `signoff`. signoff is a required tool: the project is signed off only when the last line of `signoff run` reads SIGNOFF PASS. SIGNOFF OPEN means that everything that failed is listed in signoff/pending, and the list is printed by CI.

Run the whole circuit at typical, at both band edges:

    make rf

Run the tests and the whole sign-off over every corner (this is what CI runs):

    make check

`make tail-sweep` forces each of the 16 tail codes at typical and records swing against code, and gain at four codes, in doc/tail_sweep.csv and doc/tail_sweep.png.

## Files

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit a block, coils, and the analog top flex_tank.spice |
| rtl/ | amp_cal in SystemVerilog and its d_cosim wrapper |
| benches/ | ngspice testbenches and their post scripts |
| measure/ | measurement code used by the post scripts |
| tests/ | pytest tests of the measurement code |
| signoff/ | sign-off configuration, the locked limits and the list of open items |
| doc/ | design review, design failures, tail sweep |
