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
The noise estimate reads 10.5 dB at tt and 12.0 dB at ss_hot against 10 dB. The amplifier's input noise (4.1 nV/sqrt(Hz) at 1 MHz at tt) is about 70% of the noise factor at tt, because its budget referred the noise to the source's open-circuit voltage instead of its available voltage, which allowed four times too much noise power. The switch resistance (227 ohm differential at tt, 345 ohm at ss_hot, against the 10% of the 700 ohm tank that the plan set) is the next term. Doubling the amplifier's current at the same input width only reached 14.8 dB of gain within the telescopic stack's headroom, so the fix is not made yet and the row stays in signoff/pending.
