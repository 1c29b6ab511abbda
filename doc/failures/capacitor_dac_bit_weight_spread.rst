Bit weights and plate balance of the extracted arrays
=====================================================

1 What failed
-------------

A reading on the extracted arrays at ff_hot gave ``result_code = 789`` and
``conversion_error_lsb = -1.411``, where the schematic gives 792 and -0.15.
At tt the extracted arrays gave 586 and -0.694, and the schematic 587 and
-0.183. On the extracted arrays dac_block printed
``bit8_step_error_lsb`` from -0.287 to -0.322 and ``pcds_error_lsb`` from
9.8 to 12.2 LSB over the three corners.

2 Cause
-------

The capacitance from each bottom-plate net to its own top plate was not the
same per unit for every bit. Each column's bits reach the channel on Metal4
lines under the column, and the TopMetal1 strap above saw them through the
slits beside the Metal5 vss strips in every row gap. A line is exposed in
every gap that it passes, so a bit with few units collects more per unit.
With Vcm-based switching every bit moves in both conversions, and errors of
0.1 to 0.5 LSB per bit did not cancel. The figures per unit are given in
section 4.

Once the lines were shielded, the extraction showed five smaller causes,
each of which moved dac_block or the reading by 0.05 LSB or more:

- The end rows hold only bits 7 and 8. The units next to the plate pads had
  0.043 fF more than the other units, and those at the far end of their
  straps had 0.076 fF less, which set bit 7 apart from bit 8.
- The plate buses ran 1.2 um beyond the dummy rows and coupled into the end
  units of the other array, so plate_a and plate_b shared 0.62 fF.
  dac_block reads such a capacitance as a bit 8 error. Two layouts that
  differed by 0.46 fF between the plates differed by 0.053 LSB in
  ``bit8_step_error_lsb`` at tt.
- The bottom-plate channel lay open to the plate_a bus and coupled 0.68 fF
  from the lines of B into plate_a.
- Both edge columns belong to A and see the dummy ring on their outer side.
  Each of their straps has 21.2 fF to vss, against 13.4 fF for every other
  strap, and plate_a had 235 fF to vss against 218 fF for plate_b. Array A
  then scaled its bottom plates by 0.5% less than B (``scale_a = 0.9228``
  and ``scale_b = 0.9276`` at ff_hot), which offset each conversion of a
  reading at ff_hot by 7.2 LSB. The offset cancels between the two
  conversions, but it moves each of them to other codes.
- The bottom nets of A and B shared 58 fF, mostly through the Metal5 plates
  of units of the same bit, which face each other across every A|B
  boundary. While B samples, the bottom plates of A float, and B's move by
  up to 250 mV, so A's followed by up to 6 mV. This changes how far both
  top plates move during the short. At ff, 125 C plate_b lost about 3 fC in
  that microsecond, which no capacitance explains, and the loss grew with
  the excursion. The reading at ff_hot converted 0.96 LSB under the sensed
  value with these 58 fF, 0.22 LSB under it with only them taken out of the
  extracted netlist, and 0.03 LSB over it with all capacitance taken out.

3 Fix
-----

The lines inside the array are Metal3. A continuous Metal4 shield on vss
covers the whole array under the Metal5 plates, with a hole only where a
unit's via stack (Via3, a Metal4 island, Via4) rises to its own plate, and
it is tied to the dummy plates of both edge columns. The lines hop to
Metal4 under the south dummy row and reach the channel as before. The
Metal5 strips between the rows were removed.

Every column pair of an array has a TopMetal1 pad at both end rows, and only
the pad on the bus side carries a TopVia2. The plate buses lie 6 um beyond
the dummy rows. The Metal5 of the frame also covers the channel.

The bottom nets of A and B are kept apart by shields on vss: a Metal5 strip
of 2.8 um and a Metal3 strip tied to the Metal4 shield in every A|B
boundary, and a Metal3 track between the channel tracks of A and of B.

The plate_b bus is 9.1 um wider than the plate_a bus, outward over the
frame, which gives both plates the same capacitance to vss. The layout grew
from 192.6 x 173.2 um to 192.6 x 187.1 um.

4 Run
-----

The extracted capacitance per unit from each bottom-plate net to its own top
plate is given in the next table, from ``signoff extract
signoff/capacitor_dac.toml`` before and after the fix. The per-unit level
rose by about 0.025 fF, the same for every unit.

=====  =====  ============  ============  ============  ============
Bit    Units  A before      B before      A after       B after
                (fF)          (fF)          (fF)          (fF)
=====  =====  ============  ============  ============  ============
8      256    0.2558        0.2578        0.2812        0.2839
7      128    0.2596        0.2609        0.2819        0.2847
6      64     0.2630        0.2616        0.2827        0.2826
5      32     0.2667        0.2709        0.2797        0.2850
4      16     0.2683        0.2672        0.2802        0.2801
3      8      0.2741        0.2818        0.2711        0.2801
2      4      0.2577        0.2782        0.2620        0.2802
1      2      0.3024        0.2906        0.2802        0.2800
0      1      0.2790        0.2924        0.2799        0.2800
9      1      0.2980        0.2897        0.2799        0.2800
=====  =====  ============  ============  ============  ============

Bits 2 and 3 of A lie low because their units sit in the edge columns,
whose straps have no strap of their own array beside them. plate_a and
plate_b now have 277.3 and 277.6 fF to vss and share 0.11 fF, and the bottom
nets of A and B share 16 fF, 8 fF of it in the channel and 7 fF in the
switch row.

dac_block on the extracted arrays prints the figures in the next table
(``signoff sim signoff/capacitor_dac.toml dac_block --corner CORNER``).

=========  =================  =================  =================
Corner     bit8_step_error    bit7_step_error    pcds_error
           before/after       before/after       before/after
           (LSB)              (LSB)              (LSB)
=========  =================  =================  =================
tt         -0.312 / -0.024    -0.096 / +0.002    11.0 / 0.24
ss_cold    -0.287 / -0.023    -0.091 / -0.001    9.8 / -0.13
ff_hot     -0.322 / -0.007    -0.109 / -0.001    12.2 / 0.46
=========  =================  =================  =================

The schematic prints a ``pcds_error_lsb`` of 0.32 at tt and 0.61 at ff_hot.
``signoff run signoff/capacitor_dac.toml`` passes, and the planted
plate-route fault still fails bit8_weight at every corner (-0.54 to
-0.76 LSB), so its bound was tightened to 0.25 LSB.

A reading on the extracted arrays (``signoff sim
signoff/autoswapthermometer.toml reading --corner CORNER --samples 0 --at
bias_current=0.5u``) now gives the figures in the next table. Each took
74 s (ff_hot) and 77 s (tt) of ngspice analysis time.

=========  ===========  ===============  ===========  ===============
Corner     Code before  Error before     Code after   Error after
                        (LSB)                         (LSB)
=========  ===========  ===============  ===========  ===============
tt         586          -0.694           587          -0.194
ff_hot     789          -1.411           790          -0.903
=========  ===========  ===============  ===========  ===============

At ff_hot the code still falls one step short. The same deck was run with
the plate voltages saved, and each conversion's value was read from the
plate difference ahead of its last strobe. The two conversions then lie
0.43 LSB under the sensed value on average (395.994 and 394.951 against
395.904), where they lay 1.52 LSB under it before the fix and 0.01 LSB over
it on the schematic. The first conversion stops 0.006 LSB short of the next
code. Of the 0.43 LSB, about 0.2 LSB remains with only the capacitance of
the plates kept in the extracted netlist, and the rest is of the size that
the 16 fF left between the bottom nets of A and B would give. The dependence on how far the
floating plates move during the short is a property of the sampling
sequence at ff, 125 C and is not removed by the layout.

The sensed dVBE at ff_hot is 98.976 mV on the extracted arrays and
99.037 mV on the schematic, and it returns to 99.040 mV with the extracted
capacitance taken out. This 61 uV shift is not part of
``conversion_error_lsb``. All figures in this note come from the extracted
layout unless the schematic is named.
