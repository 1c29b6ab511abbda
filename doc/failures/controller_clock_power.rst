Controller clocked through its whole register set and between readings
======================================================================

1 What failed
-------------

The supply bench at tt printed ``current_avg_ua = 1.3765``, of which
``controller_avg_ua = 0.6714`` against the 0.15 uA that the plan gave the
controller. The kit-cell controller drew 5.725 uA while a reading ran and
267.5 nA between readings, when it does nothing.

2 Cause
-------

All 115 flip-flops took every clock edge of a reading, although most of
them change a few times in it. The one-hot stage register alone held 41,
and the code, first code, result and the mid, up and down registers load
only in the bit cycles or once a conversion. Between readings the three
falling-edge flip-flops of the start synchroniser ran on the free clock, and
so did both clock gates, the register gate on the clock and the strobe gate
on the inverted clock.

3 Fix
-----

The switch sequence is unchanged. The controller is rebuilt as follows:

- A 6-bit stage counter and a busy flag replace the one-hot register. The
  switch outputs are still registered and decoded from the next stage.
- The start request opens the register gate itself, and the synchroniser
  sits behind the gate on the rising edge. Between readings only the gate's
  own latch sees the clock.
- up and down sit behind a bit gate that opens only in the bit cycles, and
  they hold the decisions, so down[8:0] is the code above its LSB and the
  code register is gone. The first code, result, valid and error sit behind
  a result gate that opens at the last decision of each conversion.
- mid is the NOR of sample_a, up and down, since only one of them moves at
  any edge.
- The strobe is the AND of the bit-cycle decode and the inverted gated
  clock. The decode changes only a clock-to-output delay after the rising
  edge, when the inverted clock is already low.

start is asynchronous, so the register gate's latch can go metastable and
pass a short or late edge. Between readings every register except the first
synchroniser stage has its own value at its D input, so such an edge can
only disturb that stage, which the next two resolve.

A kit clock gate on the inverted gated clock was rejected for the strobe.
Its latch is transparent only while the gated clock is high, so it would
hold an unknown level from power-up to the first reading.

Two timings at the ports move. Result, valid and error now change at the
start of the last cycle of the reading, one cycle before busy falls, and
bias_ok is sampled up to the last decision. A start that rises while the
clock is high starts the reading one cycle later than before. A start that
rises while it is low, as in every bench, starts it on the same edge.

The following table compares the two controllers. The currents come from the
supply bench, which prices gate-level activity with the kit's typical
Liberty, so they are Liberty estimates and not transistor figures.

===================================  ===========  ===========
Figure                               Before       After
===================================  ===========  ===========
flip-flops, clock gates              115, 2       61, 3
kit cells, area (um2)                398, 8386    334, 5586
controller while reading (uA)        5.725        1.658
controller between readings (nA)     267.5        66.2
controller average (uA)              0.6714       0.1840
sensor average (uA)                  0.7052       0.7052
total average (uA)                   1.3765       0.8892
===================================  ===========  ===========

Between readings about 80 % of the remaining controller power is leakage, and
the rest is the register gate's latch on the free clock.

4 Run
-----

``signoff sim signoff/autoswapthermometer.toml supply --corner tt`` gave
the figures above. The reading deck at tt printed ``result_code = 587``,
``valid = 1`` and ``dvbe_sensed_mv = 73.4039`` with either controller once
the harness reset acted (see the note on the cosimulated reset). In Icarus
the earlier RTL ran beside the new RTL, and then beside the new kit-cell
netlist, over 30 readings with random decisions, starts in the low clock
phase, second starts while busy and lost bias. Every switch output was compared
every 50 ns, and the result, valid and error 1.5 us after busy fell. Neither
run found a difference. The logic bench and the reset test pass on the new
controller.
