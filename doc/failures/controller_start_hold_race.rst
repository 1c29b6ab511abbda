Start request lost between the free and the gated clock
=======================================================

1 What failed
-------------

The first supply run, with the controller synthesized into kit cells and
simulated on transistors, raised busy for exactly one clock cycle and then
stopped, with a code of 0 and valid low.

2 Cause
-------

The start synchroniser ran on the rising edge of the free clock, and
start_go, which starts a reading, fell at the same edge through the third
synchroniser stage. The other registers take the clock from the kit clock
gate, which drives all of them with no clock tree in the synthesized
netlist, so their edge arrives later and slower than the free clock. Some of
them loaded the new start_go, which had already fallen, and some the old
one, so busy rose while the stage register stayed at zero.

3 Fix
-----

The synchroniser takes the falling edge. start_go then changes half a cycle
away from the rising edge at which the gated registers load it, and the
clock gate's latch, transparent while the clock is low, still sees it in
time. The reading's timing is unchanged: conversion 1 still starts at the
first gated edge 3.5 us into the run.

4 Run
-----

The supply bench (tsense/supply_bench.py) runs the controller as kit cells.
The reading deck with the controller in d_cosim gave the same code, 588,
before and after the change at tt.
