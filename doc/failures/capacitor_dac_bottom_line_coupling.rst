Bottom-plate lines seen by the top-plate straps
===============================================

1 What failed
-------------

After the plate buses were separated, dac_block on the extracted layout still
printed ``bit8_step_error_lsb = -0.41`` at tt. The extracted capacitance from
each bottom-plate net to its own top plate was 0.288 fF a unit for bit 8 and
0.30 to 0.35 fF a unit for the bits below it.

2 Cause
-------

Each bit reaches the channel on a Metal4 line under its column, and the
TopMetal1 strap of the column crosses the 0.8 um gap between the Metal5
plates of every two rows. A line is exposed to the strap in every gap that
it passes, not only at its own units, so a bit with few units collects more
of this capacitance per unit than bit 8 does. Bit 8 then weighs less than
half of the array.

3 Fix
-----

A 0.32 um Metal5 strip on vss ran along every gap between rows, 0.24 um from
the plates on either side, so that the straps saw vss there instead of the
lines. The slits beside the strips still left the lines partly exposed, and
the strips were later removed when the lines moved to Metal3 under a Metal4
shield on vss, as described in Bit weights and plate balance of the
extracted arrays (section 3).

4 Run
-----

The capacitance to the own top plate is now 0.256 fF a unit for bit 8 and
0.26 to 0.30 fF a unit for the others, and ``bit8_step_error_lsb`` is -0.31 LSB
at tt. ``signoff run signoff/capacitor_dac.toml`` gives -0.287 to -0.323 LSB
over the three corners.
