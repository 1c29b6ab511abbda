Preamplifier outputs carried the last state into the samples
==============================================================

1 What failed
-------------

At ss_cold the reading on the drawn blocks read 449 against a sensed dVBE of
225.44 LSB, -0.942 LSB, and the model's code at -40 C read one LSB above the
transistors'. Both rows were met, but with 6 % and no margin. Before
quantisation the reading was -0.640 LSB from the sensed dVBE
(`signoff sim signoff/autoswapthermometer.toml reading --corner ss_cold --at
bias_current=0.5u --samples 0`, 2026-12-23, on the drawn comparator before
the fix).

2 Cause
-------

While the arrays sample, both top plates sit at vcm (0.8 V). At ss, 1.08 V
and -40 C the preamplifier's PMOS input pair is then nearly off, so pre_p and
pre_n hold whatever level the last decision or the idle cycle left. Each
plate couples to its own input device's drain, so the imbalance of the
outputs at each array's freeze enters the sampled charge. Conversion 1
starts from power-up with the outputs balanced, and conversion 2 starts after
the idle cycle with them apart, so the swap does not cancel the term.

Two readings in a row at ss_cold before the fix read -0.643 LSB and
-0.663 LSB before quantisation, a difference of -0.020 LSB
(`signoff sim signoff/autoswapthermometer.toml back_to_back --corner ss_cold
--samples 0`, 2026-12-23). The second reading starts from the state that the
idle cycle of the first leaves, close to the state in which its own
conversion 2 starts, so the back-to-back difference is small even where the
memory itself is large.

3 Fix
-----

A second clear device, an NMOS of the first clear's size (1 um by 0.13 um),
joins pre_p and pre_n while top_b is high. It holds the outputs together
through both samples and releases them as B's top plate opens, before the
short and the first decision. It is drawn on the comparator's axis.

4 Runs
------

After the fix the reading at ss_cold reads 451 and +0.026 LSB before
quantisation, and the reading at tt reads 587 and +0.015 LSB (+0.110 LSB
before the fix). Two readings in a row at ss_cold read +0.026 LSB and
+0.039 LSB, a difference of +0.013 LSB. All were run with `signoff sim
signoff/autoswapthermometer.toml one_reading` and `back_to_back`, `--samples
0`, on 2026-12-23, with the drawn comparator holding the new device. The
comparator's own configuration still ends SIGNOFF PASS with no wrong decision
at any corner and its planted plate_route fault caught.
