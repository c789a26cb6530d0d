Corner crossings
================

The specification's ranges allow corners that the four sign-off corners do not cover. Each block's shortest bench was run once at four crossings, outside CI, by ``make crossings`` on commit 74770ee (2026-12-20), with the four core cells extracted. The crossings are defined in crossings/, which adds them to each configuration. The section on the settled detector and the input match below records the runs made after the detector and the input match changed.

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

Settled detector and input match
--------------------------------

After the detector's hold capacitors and divider and the input match changed (commit 10bb3b9), the rf and threshold benches were run at the four crossings above and at four more, sf and fs at 1.62 V with res and cap high, at -20 C (sf_cold_low, fs_cold_low) and at 85 C (sf_hot_low, fs_hot_low). There fast NMOS junctions meet a slow-PMOS VCO, or the reverse, which is where the BANK-driven trim sits furthest from the LO. At the four skew crossings the bb, startup, cal_rest and noise benches and each drawn cell's bench ran too. All runs are ``signoff sim`` of the crossing configurations on commit 10bb3b9 (2026-12-21), with the jobs of ``make crossings`` run in parallel.

.. list-table::
   :header-rows: 1
   :widths: 18 10 10 10 10 10 10 10 12

   * - Crossing
     - Bank
     - LO (GHz)
     - S11 2.40 (dB)
     - S11 2.48 (dB)
     - S11 before (dB)
     - Gain (dB)
     - Swing (V)
     - Trip points (V)
   * - ff_hot_low
     - 3, 2
     - 2.408, 2.460
     - -16.50
     - -19.55
     - -13.82
     - 20.82
     - 1.208
     - 1.2263, 1.2270
   * - ff_hot_high
     - 3
     - 2.415
     - -15.92
     - -16.40
     - -10.28
     - 21.41
     - 1.190
     - 1.2272, 1.2278
   * - ss_cold_rc_low
     - 6
     - 2.447
     - -11.48
     - -10.43
     - -7.70
     - 22.27
     - 1.188
     - 1.2425, 1.2429
   * - ff_cold_rc_high
     - 2
     - 2.427
     - -18.67
     - -11.81
     - -8.03
     - 24.23
     - 1.125
     - 1.1563, 1.1575
   * - sf_cold_low
     - 3
     - 2.410
     - -14.85
     - -10.02
     - -6.89
     - 23.96
     - 1.119
     - 1.1567, 1.1576
   * - fs_cold_low
     - 2
     - 2.416
     - -15.91
     - -10.95
     - -7.50
     - 23.92
     - 1.152
     - 1.1697, 1.1712
   * - sf_hot_low
     - 2
     - 2.428
     - -23.36
     - -14.36
     - -9.12
     - 22.70
     - 1.133
     - 1.1911, 1.1928
   * - fs_hot_low
     - 1
     - 2.435
     - -20.82
     - -15.68
     - -10.31
     - 21.73
     - 1.198
     - 1.2069, 1.2091

Gain is the worse edge, swing the calibrated swing, and the trip points are those approached from above and from below with the loop's timing (threshold bench, no mismatch). S11 before is the worse edge of the rf bench on commit ed51e65, before the input match was recentred. Every crossing holds S11 at most -10 dB, against -8 dB asked, gain at least 20.8 dB, and DET - REF within 0.53 mV between each decision and the end of its period. The comparator's output is ready at least 23.2 ns before the edge that samples it.

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 14 14 14

   * - Bench and figure
     - Limit
     - sf_cold_low
     - fs_cold_low
     - sf_hot_low
     - fs_hot_low
   * - bb: cascode margin over Vdsat (V)
     - at least 0.05
     - 0.339
     - 0.197
     - 0.215
     - 0.114
   * - bb: pair margin over Vdsat (V)
     - at least 0.05
     - 0.321
     - 0.260
     - 0.140
     - 0.044 (missed)
   * - bb: gain at 10 MHz (dB)
     - at least 9
     - 13.69
     - 13.66
     - 12.17
     - 11.35
   * - noise: DSB noise figure estimate (dB)
     - at most 10
     - 7.85
     - 7.86
     - 9.39
     - 9.37
   * - cal_rest: calibrated swing from rest (V)
     - 1.056 to 1.344
     - 1.119
     - 1.152
     - 1.133
     - 1.198
   * - startup: worse of in-band code and bank 7 (ns)
     - at most 100
     - 6.2
     - 6.3
     - 7.3
     - 7.9
   * - tail_dac: DNL (LSB)
     - at most 0.5
     - 0.0010
     - 0.0016
     - 0.0009
     - 0.0014
   * - vco_core: start-up with coil_vco (ns)
     - at most 100
     - 4.0
     - 4.0
     - 4.9
     - 5.4
   * - freq_bank: largest step (MHz)
     - at most 80
     - 68.1
     - 65.9
     - 67.9
     - 65.7
   * - mixer_quad: switch on-resistance (ohm)
     - at most 125
     - 52.9
     - 54.6
     - 81.6
     - 85.9

At fs_hot_low the bb_amp input pair keeps only 0.044 V over its Vdsat, under the project row's 0.05 V, while its gain (11.35 dB) and bandwidth (355 MHz) still hold. Fast PMOS at 85 C has the lowest threshold, so the replica-biased cascode sits closest to the pair there. It is not mended in this revision and stands in signoff/pending. The supply current after calibration, whose row is set at tt only, reads 4.01 to 4.04 mA at ff_hot_low and ff_hot_high.

VREF 1% low (1.188 V) and 1% high (1.212 V) at ss_cold move the trip point from 1.1713 V to 1.162 and 1.180 V (threshold bench on commit 530c4e1, with the detector of this revision). The rf bench at both edges holds code 2 at 1.139 V at both settings, with DONE at 349.2 ns and S11 unchanged (-11.48 and -8.06 dB on commit 04ad192, before the input match was recentred).


Power-down and device voltages
------------------------------

The sleep and stress testbenches, which came with the PD pin, were run once at each of the eight crossings with ``signoff sim crossings/flex_tank.toml BENCH --corner CROSSING --samples 0`` on the tree of commit c3695c9 (2026-12-21), with the four core cells extracted. The sleep current is the mean VDD current over two clock periods with PD and EN high and CLK running, the wake-up time is the time from PD falling until every bias node stays within 1% of its final value, and the device voltage is the largest voltage between any two terminals of a 1.8 V transistor on the tank and RF nets over every bank code at tail codes 8 and 15.

.. list-table::
   :header-rows: 1
   :widths: 22 18 18 20

   * - Crossing
     - Sleep current (uA)
     - Wake-up (ns)
     - Device voltage (V)
   * - ff_hot_low
     - 0.63
     - 527
     - 1.678
   * - ff_hot_high
     - 1.27
     - 513
     - 2.047
   * - ss_cold_rc_low
     - 0.0006
     - 394
     - 1.691
   * - ff_cold_rc_high
     - 0.009
     - 504
     - 2.040
   * - sf_cold_low
     - 0.0006
     - 532
     - 1.688
   * - fs_cold_low
     - 0.002
     - 592
     - 1.682
   * - sf_hot_low
     - 0.032
     - 508
     - 1.679
   * - fs_hot_low
     - 0.34
     - 609
     - 1.692

The IBIAS and VREF currents asleep stay under 0.0004 uA everywhere. The wake-up time stays inside the 700 ns that amp_cal counts, with 91 ns to spare at fs_hot_low.

At ff_hot_high the part draws 1.27 uA asleep, over the 1 uA asked, and stands in signoff/pending. It is the subthreshold leakage of fast devices at 85 C and 1.98 V, measured block by block on the same deck: the tail DAC 0.36 uA, the comparator 0.23 uA, the bank and trim drivers 0.20 uA each, and the bias and detector 0.15 uA each.

The device voltage is missed at both crossings at 1.98 V, as at ff_cold, for the reasons under R4.3 in doc/design_review.rst. At 1.62 V every transistor stays under 1.70 V.

The rf testbench at sf_cold_low and fs_cold_low, the two worst cases for S11 before, reads S11 of -12.56 and -13.62 dB at 2.48 GHz (-10.02 and -10.95 dB on commit 10bb3b9), with gain 23.99 and 24.02 dB and the swing held at 1.114 and 1.149 V (same tree).
