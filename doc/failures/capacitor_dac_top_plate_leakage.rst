Top-plate droop through the switch PMOS at ff, 125 C
====================================================

1 What failed
-------------

With the transmission gate at 1.0/2.0 um (NMOS/PMOS), switch_block at ff_hot
printed ``bit8_settle_error_lsb = -1.60``. At tt and ss_cold the same bench
printed 0.011 and 0.021 LSB.

2 Cause
-------

The top plate floats once its switch opens, and the drain junction of the
switch PMOS sits on it with its n-well at vdd. The kit's model gives that
junction about 0.11 nA per um of width at ff, 125 C and 1 V of reverse bias,
almost all of it from the gate-edge term. Two such gates on the bench's top
plate put about 0.46 nA into 3.4 pF, so the plate rose by 0.39 mV between the
500 ns check and the end of the run, and the bench read this drift as
unsettled charge.

3 Fix
-----

The switch was narrowed to 0.5/1.0 um, which halves the junction, and the
top plate of each array is held by one gate, as in the comparator. The bench
now takes the drift of its last microsecond out of the final value and
prints it apart as ``top_drift_lsb_per_us``.

4 Run
-----

``signoff sim signoff/autoswapthermometer.toml switch_block --corner ff_hot``
now prints ``bit8_settle_error_lsb = 0.0001`` and
``top_drift_lsb_per_us = 0.21``.
