Comparator block input short of half an LSB
===========================================

1 Failure
---------

The first comparator_block run moved the bottom plates by 65 uV each, 130 uV
in all, and measured only 115 uV between plate_a and plate_b at tt and
ff_hot. The bench was then testing below the required 0.125 mV.

2 Cause
-------

The preamplifier input pair (40/1 um) loads each top plate with its gate
capacitance and with its gate-drain capacitance multiplied by the gain. This
takes about 12 % of the step. The same load scales every DAC step alike, so
it is no error in a conversion, but the bench must account for it.

3 Fix
-----

The bottom plates now move by 75 uV each. The bench prints the smallest
plate difference before a first strobe (input_least_uv), which is 130 uV to
133 uV at the three corners.

4 Run
-----

comparator_block at tt, ss_cold and ff_hot.
