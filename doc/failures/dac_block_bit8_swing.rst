Bit-8 step of dac_block unusable with the drawn comparator
==========================================================

1 What failed
-------------

Once dac_block held the drawn comparator in place of the transmission-gate
stand-ins for the top-plate switches, its bit-8 step figure read -5.8 LSB to
-9.1 LSB at the three corners, against -0.024 LSB before, and -6.3 LSB with
the preamplifier off.

2 Cause
-------

The figure compared plate steps tens of millivolts wide. The preamplifier's
input pair (40 um by 1 um PMOS on each plate) holds a gate charge that moves
strongly with the plate differential, so a wide step on the plates is not
the capacitor ratio alone. A conversion decides only near balance, where
both plates see the same load.

3 Fix
-----

dac_block takes the bit-8 step near balance: one run samples an input of
8 LSB and another of 264 LSB, and their residues are read while the strobe is
high, so offsets cancel in the difference. The wide figure is still printed
as bit8_swing_error_lsb. With the second preamplifier clear the row reads
-0.073 LSB at worst (tt) and the planted plate_route fault -0.74 LSB to
-1.02 LSB, in the clean-clone CI run of commit c214cd6.
