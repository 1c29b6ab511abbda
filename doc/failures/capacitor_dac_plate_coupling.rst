Coupling between the two top plates in the first layout
========================================================

1 What failed
-------------

The first layout brought both plate buses out on the north side of the
array. plate_a ended on a TopMetal1 bus, and the TopMetal2 lines of plate_b
crossed it to a TopMetal2 bus 2 um further north. Extracted, plate_a and
plate_b shared 5.56 fF, and dac_block at tt printed
``bit8_step_error_lsb = -1.03`` and ``bit7_step_error_lsb = -0.40``. The
schematic prints 0.003 and -0.003 LSB.

2 Cause
-------

A capacitance between the plates attenuates a differential step but not a
common-mode one, and the bench scales its steps by the common-mode move of
the plates. The two errors stand in the ratio of the bit weights, which
points to such a gain term. With the TopMetal2 lines of plate_b left out, the
two buses alone still coupled 3.29 fF, because they ran side by side over
the whole width of the array.

3 Fix
-----

Both buses are TopMetal2 over the vss frame of the dummy ring, plate_a's on
the south side and plate_b's on the north side, so that no route of one
plate crosses or runs beside the other. The TopMetal1 shields on vss between
the straps of A and B stay as they were. The buses were later moved 6 um
beyond the dummy rows, away from the end units of the other array, as
described in Bit weights and plate balance of the extracted arrays
(section 3).

4 Run
-----

``signoff extract signoff/capacitor_dac.toml`` gave 0.62 fF between the
plates (0.11 fF with the buses further out), and ``signoff sim
signoff/capacitor_dac.toml dac_block --corner tt`` printed
``bit8_step_error_lsb = -0.41`` and ``bit7_step_error_lsb = -0.10``.
