=====================================
autoswapthermometer corners
=====================================

1 Crossings
===========

The three sign-off corners hold process, supply, passives and npn13G2 at
matching extremes. The crossings below pair them the other way, so that a
block which only works when its neighbours move with it shows up. The crossing
configuration corners/crossings.toml runs every block bench, the settling and
comparator noise benches and the temperature bench at each crossing, with the
limits of the sign-off configuration. `make crossings` runs it and writes the
table below. It is not part of CI.

==========================  =======  =====  ===========  =================
Crossing                    Process  vdd    Temperature  Passives, npn13G2
==========================  =======  =====  ===========  =================
ss_cold_fast_passives       ss       1.08   -40 C        fast (bcs)
ff_hot_low_supply           ff       1.08   125 C        fast (bcs)
ff_hot_slow_passives        ff       1.32   125 C        slow (wcs)
==========================  =======  =====  ===========  =================

The table is written by ``python3 -m tsense.corners crossings`` from the run
named in its first line. Every bench that contains capacitor_dac runs on its
extracted layout, and every other block comes from its schematic. Each cell
holds the worst figure of the row at that crossing, and a miss is marked.

.. crossings begin

Run: make crossings on commit c0c2477 on 2026-12-22.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - ss_cold_fast_passives
     - ff_hot_low_supply
     - ff_hot_slow_passives
   * - trim_error_m40
     - at least -3, at most 3 degC
     - -0.9583
     - 0.0372
     - 0.0372
   * - trim_error_27
     - at least -3, at most 3 degC
     - -0
     - -0
     - -0
   * - trim_error_125
     - at least -3, at most 3 degC
     - -0.1207
     - -0.1207
     - -0.1207
   * - settling
     - at most 0.05 mV
     - 0.0003
     - 0.0001
     - 0
   * - warmup
     - at least -0.05, at most 0.05 mV
     - -0.0046
     - -0.0078
     - -0.0136
   * - comparator_noise
     - at most 100 uV
     - 44.97
     - 62.32
     - 62.26
   * - switch_settling
     - at least -0.25, at most 0.25 LSB
     - -0.0006592
     - 3.593e-05
     - -8.054e-06
   * - comparator_decisions
     - at most 0
     - 0
     - 0
     - 0
   * - steering_leakage
     - at most 0.5 nA
     - 7.152e-05
     - 0.306
     - 0.4079
   * - sense_leakage
     - at least -0.5, at most 0.5 nA
     - -0.0008203
     - -0.3794
     - 0.3175
   * - dac_sample_a
     - at least -10, at most 10 uV
     - -0.01444
     - -6.126
     - -2.26
   * - dac_sample_b
     - at least -10, at most 10 uV
     - -0.01187
     - -5.951
     - -3.405
   * - bit8_weight
     - at least -0.25, at most 0.25 LSB
     - -0.02718
     - -0.009154
     - -0.00422
   * - bias_threshold
     - at least 20, at most 200 nA
     - 82.12
     - 38.81
     - 44.44
   * - bias_sink
     - at least -2, at most 2 %
     - 0.1333
     - -0.3489
     - -0.362

.. crossings end

2 Mismatch
==========

`make mismatch` runs the temperature bench over 20 fixed mismatch seeds at
the typical corner. Each sample is trimmed at 27 C and 1.2 V on its own
reading and then read at -40, 27 and 125 C. Because the typical corner is at
the trim supply of 1.2 V, the 27 C reading is the trim reading itself and its
error is zero. The table is written by ``python3 -m tsense.corners mismatch``
from the run named in its first line, on the extracted capacitor_dac with every
other block from its schematic. No sample comes near the specification's
3 C.

.. mismatch begin

Run: make mismatch on commit 6475ed6 with the extracted capacitor_dac and every other block from its schematic, 2026-12-22, 20 mismatch samples at tt. Trimmed error in C of each sample.

.. list-table::
   :header-rows: 1

   * - Sample
     - -40 C
     - 27 C
     - 125 C
   * - 1
     - +0.152
     - +0.000
     - -0.285
   * - 2
     - -0.194
     - +0.000
     - -0.265
   * - 3
     - +0.037
     - +0.000
     - -0.121
   * - 4
     - +0.190
     - +0.000
     - +0.374
   * - 5
     - -0.078
     - +0.000
     - +0.044
   * - 6
     - +0.037
     - +0.000
     - +0.824
   * - 7
     - -0.461
     - +0.000
     - -0.593
   * - 8
     - +0.037
     - +0.000
     - +0.352
   * - 9
     - +0.037
     - +0.000
     - -0.593
   * - 10
     - -0.461
     - +0.000
     - -0.593
   * - 11
     - +0.037
     - +0.000
     - -0.593
   * - 12
     - +0.152
     - +0.000
     - -0.285
   * - 13
     - +0.267
     - +0.000
     - +0.023
   * - 14
     - +0.037
     - +0.000
     - -0.121
   * - 15
     - -0.114
     - +0.000
     - -0.611
   * - 16
     - -0.310
     - +0.000
     - +0.374
   * - 17
     - -0.078
     - +0.000
     - +0.517
   * - 18
     - +0.420
     - +0.000
     - +0.044
   * - 19
     - +0.535
     - +0.000
     - +0.352
   * - 20
     - +0.152
     - +0.000
     - -0.285
   * - mean
     - +0.020
     - +0.000
     - -0.072
   * - standard deviation
     - 0.254
     - 0.000
     - 0.429
   * - worst
     - +0.535
     - +0.000
     - +0.824

.. mismatch end
