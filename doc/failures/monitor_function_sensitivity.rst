Monitor flags read a stale reading in simulation
================================================

1 What failed
-------------

In the first run of the thermal monitor's cases in logic_bench, 13 of the
new cases missed. After a reset with warn_level at 2047 and shutdown_level at
739, one reading of 761 raised warn as well as shutdown, and a flag that had
risen never fell, whatever the readings that followed.

2 Cause
-------

rtl/thermal_monitor.sv computed its hot and cool tests through functions,
for example at_or_above(warn_level), whose bodies read reading, passed and
over_range from the module. A continuous assignment through a function call
is re-evaluated only when one of its arguments changes, so in Icarus each
test kept the value of the reading and levels seen when it was last
evaluated. Synthesis builds the logic from the function's body and would
have been right, so the RTL and the netlist disagreed.

3 Fix
-----

The hot and cool tests of each flag are plain continuous assignments of the
signals they read.
All 42 cases of logic_bench pass with the fix (`python3 -m tsense.logic_bench`,
2026-12-22), and the planted fault monitor_hysteresis_ignored makes the two
hysteresis cases miss.
