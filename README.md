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

RESULTS_TABLE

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
