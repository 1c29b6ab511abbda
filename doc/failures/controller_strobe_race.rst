Strobe gate racing the gated clock
==================================

1 What failed
-------------

After the power rework the strobe was the bit-cycle decode ANDed with the
inverted gated clock, one kit nor2b cell. In the controller routed by the
stock OpenROAD flow, the earliest rise of the decode reached that cell
0.0015 ns before the latest edge of the gated clock at the fast corner, and
only 0.0042 ns after it at the slow corner. A runt strobe, and with it a
decision of the comparator, could therefore open the first bit cycle of each
conversion. No row failed: OpenSTA makes no clock-gating check on such a
cell, even with inferred checks on, and the figure was read from the routed
design's path reports.

2 Cause
-------

The decode is launched by the rising edge at which the inverted clock falls,
so the two inputs of the gate move in opposite directions at the same edge
and only the clock tree's delay orders them. The earlier controller's kit
latch-based gate on the inverted free-running clock had no such race, but
loaded the clock between readings.

3 Fix
-----

A register on the falling edge of the gated clock (bit_window) takes the
decode, and the strobe is now the AND of the decode, bit_window and the
inverted gated clock. When the decode rises, bit_window is still low, and
when bit_window rises or falls, the decode is already at its final value
for that half cycle, so at every edge of the gated clock no input of the
gate rises against a falling one. The margins are half a clock cycle, not
the clock tree's delay. The strobe stays low whenever the gated clock
stands still, and bit_window is reset with the other registers.

4 Run
-----

``signoff sim signoff/autoswapthermometer.toml flow --corner tt`` on the
fixed RTL routed it with no violation and met every slack; the strobe gate
became one sg13g2_and3_1. logic_bench and reset_test were run the same way
and met their rows, and the supply bench at tt gave 0.8948 uA in all, with
the controller at 0.1896 uA against 0.1840 uA before the added register.
