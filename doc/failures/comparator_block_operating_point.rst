Comparator block operating point fails at ss_cold
=================================================

1 Failure
---------

With an initial condition on decision alone, comparator_block at ss_cold
stopped with "timestep too small" at the initial time point, at node plate_a.

2 Cause
-------

At t = 0 the top-plate switches are open, so plate_a and plate_b have no DC
path other than the leakage of an off switch at -40 C. Forcing the hold latch
made the operating point search fail on these floating nodes.

3 Fix
-----

The bench gives plate_a and plate_b an initial condition of 0.8 V, the level
at which the closed switches will set them, together with decision at 0 V.
The first case expects a high decision, so every first strobe of a case must
flip the latch and its delay is measured.

4 Run
-----

comparator_block at ss_cold, then at tt and ff_hot.
