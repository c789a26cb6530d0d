Wire resistance
===============

Sign-off extracts the drawn cells with capacitance only, so the wiring of tail_dac and mixer_quad is drawn to keep its resistance out of their figures. The DAC's units reach a VSS plate on met3 through a met2 sheet, with a via1 column on every source strip and a via2 fill under the plate. Each switch strip of the DAC and the mixer has a via1 column over its half of the strip, and the mixer's strips carry metal1 over 90% of their length. Every strap and via array also carries its current within the kit's electromigration limits at 90 C, and the current and the capacity are written beside each in layout/.

The wiring's resistance must move the DAC's LSB by less than 3% and the worst mixer switch's on-resistance by less than 5 ohm from their capacitance-only values. You can check this with ``make rc-compare``. It runs the DAC and switch rows at tt on the c extraction (signoff/) and on the rc extraction (rc/, kept out of signoff/ because CI runs every configuration there) and prints the figures side by side.

Results
-------

The table gives the run of ``make rc-compare`` on 2026-12-21, on the working tree over commit 8802903. The last column is the same comparison on the wiring before this change.

.. list-table::
   :header-rows: 1
   :widths: 34 16 16 14 20

   * - Figure at tt
     - c extraction
     - rc extraction
     - Change
     - Change before
   * - DAC LSB (uA)
     - 94.34
     - 93.00
     - -1.4%
     - -17.0% (78.35)
   * - DAC full scale (mA)
     - 2.736
     - 2.705
     - -1.1%
     - -12.1% (2.406)
   * - Worst switch on-resistance (ohm)
     - 67.44
     - 77.11
     - +9.7 ohm
     - +16.9 ohm (84.38)

The DAC meets its 3% budget. At full scale the units' sources sit 0.08 to 0.46 mV above the VSS port, where they sat 5.3 to 7.8 mV above it before.

The mixer misses its 5 ohm budget. About 7.8 ohm of the 9.7 ohm lies in the switches' own diffusion contacts, which Magic extracts at 185 ohm a licon with the diffusion between the gate edge and the contacts, and which no wiring can reach while the devices stay as they are. The wiring adds 1.7 ohm, against 5.0 ohm before. The split comes from solving the extracted network with the contact resistors shorted, and then with the wiring shorted. Note that metal1 over 90% of the strips, rather than 50%, raises the RF to IF capacitance from 3.6 to 6.9 fF a switch pair, and cuts the rc move from 14 to 10 ohm. The added capacitance is equal from each RF line to both IF lines, so it cancels in the differential IF.
