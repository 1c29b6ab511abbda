=====================================
autoswapthermometer corners
=====================================

1 Crossings
===========

The three sign-off corners hold process, supply, passives and npn13G2 at
matching extremes. The crossings below pair them the other way, so that a
block which only works when its neighbours move with it shows up. The crossing
configuration corners/crossings.toml runs every block bench, the settling and
comparator noise benches and the temperature bench at each crossing, with the
limits of the sign-off configuration. `make crossings` runs it and writes the
table below. It is not part of CI.

==========================  =======  =====  ===========  =================
Crossing                    Process  vdd    Temperature  Passives, npn13G2
==========================  =======  =====  ===========  =================
ss_cold_fast_passives       ss       1.08   -40 C        fast (bcs)
ff_hot_low_supply           ff       1.08   125 C        fast (bcs)
ff_hot_slow_passives        ff       1.32   125 C        slow (wcs)
==========================  =======  =====  ===========  =================

The table is written by ``python3 -m tsense.corners crossings`` from the run
named in its first line. Every figure comes from the layout and netlists
named in section 3.

.. crossings begin

Not run yet.

.. crossings end

2 Mismatch
==========

`make mismatch` runs the temperature bench over 20 fixed mismatch seeds at
the typical corner. Each sample is trimmed at 27 C and 1.2 V on its own
reading and then read at -40, 27 and 125 C. The table is written by
``python3 -m tsense.corners mismatch`` from the run named in its first line.

.. mismatch begin

Not run yet.

.. mismatch end
