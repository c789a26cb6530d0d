Corner crossings
================

The specification's ranges allow corners that the four sign-off corners do not cover. Each block's shortest bench was run once at four crossings, outside CI, by ``make crossings`` on commit 74770ee (2026-12-20), with the four core cells extracted. The crossings are defined in crossings/, which adds them to each configuration.

.. list-table::
   :header-rows: 1
   :widths: 20 14 10 10 10

   * - Crossing
     - Process
     - VDD (V)
     - Temperature (C)
     - Res and cap
   * - ff_hot_low
     - ff
     - 1.62
     - 85
     - typical
   * - ff_hot_high
     - ff
     - 1.98
     - 85
     - typical
   * - ss_cold_rc_low
     - ss
     - 1.62
     - -20
     - low
   * - ff_cold_rc_high
     - ff
     - 1.98
     - -20
     - high

Results
-------

Every row holds at every crossing. The amplifier's headroom failed at the first fast hot run and was mended (see below and doc/failures.rst).

.. list-table::
   :header-rows: 1
   :widths: 28 16 13 13 13 13

   * - Bench and figure
     - Limit
     - ff_hot_low
     - ff_hot_high
     - ss_cold_rc_low
     - ff_cold_rc_high
   * - bb: cascode margin over Vdsat (V)
     - at least 0.05
     - 0.119
     - 0.134
     - 0.330
     - 0.247
   * - bb: pair margin over Vdsat (V)
     - at least 0.05
     - 0.083
     - 0.080
     - 0.324
     - 0.248
   * - bb: bandwidth (MHz)
     - at least 20
     - 399
     - 402
     - 463
     - 388
   * - noise: DSB noise figure estimate (dB)
     - at most 10
     - 9.69
     - 9.57
     - 8.27
     - 7.91
   * - noise: LO on its picked code (GHz)
     - 2.40 to 2.48
     - 2.464
     - 2.415
     - 2.446
     - 2.434
   * - cal_rest: calibrated swing from rest (V)
     - 1.056 to 1.344
     - 1.181
     - 1.190
     - 1.188
     - 1.125
   * - cal_rest: enable to DONE (ns)
     - at most 400
     - 301.2
     - 301.2
     - 301.2
     - 301.2
   * - startup: worse of in-band code and bank 7 (ns)
     - at most 100
     - 6.6
     - 5.2
     - 5.2
     - 4.7
   * - threshold: swing at which CMP flips, no mismatch (V)
     - none
     - 1.224
     - 1.226
     - 1.240
     - 1.153
   * - tail_dac: DNL (LSB)
     - at most 0.5
     - 0.0009
     - 0.0009
     - 0.0011
     - 0.0020
   * - vco_core: start-up with coil_vco (ns)
     - at most 100
     - 4.3
     - 3.7
     - 3.3
     - 3.2
   * - freq_bank: largest step (MHz)
     - at most 80
     - 68.6
     - 69.0
     - 69.3
     - 68.0
   * - mixer_quad: switch on-resistance (ohm)
     - at most 125
     - 87.3
     - 87.3
     - 60.2
     - 41.1

At ss_cold_rc_low the bank search picked code 7 on the base current and code 6 after calibration, so the low capacitors put the band at the top end of the bank there. At ff_cold_rc_high the high capacitors lower the detector's coupling ratio, which puts the threshold at 1.153 V, and the calibration still lands 69 mV above the lower limit.

Mended at a crossing
--------------------
The first bb run at ff_hot_low and ff_hot_high (commit 0508ca8) had the cascode in triode, -0.098 V and -0.115 V below its Vdsat, and the amplifier's gain fell to 9.5 dB. Fast PMOS at 85 C has a low threshold, so the pair's source sat low and the output of about 0.5 V left no room for both devices. The pair's wells now tie to VDD, and the cascode gate comes from a replica that follows the output, not the cascode threshold. Both margins are kept as the project's rows bb_cascode_margin and bb_pair_margin at every corner.
