Periodic timer ran a 40-cycle period in simulation
==================================================

1 What failed
-------------

The first logic_bench run with periodic high never finished its interval
case. A bench of the timer alone showed requests every 40 cycles, with the
second and third counters of five unknown.

2 Cause
-------

The counters cleared to 4 and each was clocked by the fall of bit 2 of the
stage before. In Icarus the registers missed the clear's fall at time zero,
so the clear held from then on reached the ripple stages only as the first
flip-flop's unknown output settled to 0 at the first clock edge, which each
cleared stage passes on as a falling edge to the next. A counter cleared to 4 raises bit 2 instead, so the chain stopped
at the first counter of five and the two after it stayed unknown. A
simulator that starts every bit at 0, as Verilator in d_cosim does, would
also have started the counters at 0 rather than 4 and delayed the first
request. Silicon clears every stage by level and was not affected.

3 Fix
-----

Every counter clears to 0 and the request decodes the all-zero state, so
each cleared stage clocks the clear of the next, and both simulators start
the timer in its cleared state. The decode can glitch for a few nanoseconds
after a rising clock edge, when the clock gate's latch is closed and after
start_sync has sampled it. logic_bench's periodic_interval case reads four
timed readings exactly 1000 cycles apart (`python3 -m tsense.logic_bench`,
2026-12-22).
