Settling measured against a value from another phase
====================================================

1 What failed
-------------

The first settling bench took the settled 1x value of the sensing node at
the end of the reading and printed error_mv = 0.361 at ss_cold, while the
node 4 us after the 16x-to-1x step and at the first sample agreed to 5 uV.

2 Cause
-------

At the end of the reading no array hangs on the sensing node and the
comparator has been strobing for ten cycles, so the node sits at another
value than in the sampling phase. The figure compared two phases, not a
settling node with its own final value.

3 Fix
-----

The bench holds the clock low for 20 us in three cycles of the controller's
own sequence: hold A, sample B after the 1x-to-16x step, and sample B after
the 16x-to-1x step. Each settled value is taken at the end of that stretched
cycle, with the same switches closed as at the instant it is compared with.

4 Run
-----

``signoff sim signoff/autoswapthermometer.toml settling --corner ss_cold``
then printed step_up_error_mv = 0, step_down_error_mv = 0.0002 and
warmup_error_mv = -0.0072.
