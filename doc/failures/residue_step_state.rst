Bit-0 step read across a change of the plates' capacitance
==========================================================

1 What failed
-------------

The first version of the error before quantisation took the bit-0 step as
the plate differential's move from just before the ninth strobe fell to just
before the tenth rose. On the ss_cold reading before the second preamplifier
clear it gave -0.679 LSB, while the review of the drawn comparator had found
-0.639 LSB from the same residues.

2 Cause
-------

The plate differential of one strobe read 3 % to 8 % larger just before the
strobe fell than just before it rose (48908 uV and 50411 uV at the first
strobe). The decided latch shorts the preamplifier's outputs until the strobe
falls, which takes the input pair's Miller capacitance off the plates, so
the same charge gives a larger differential. A step read from one state to
the other mixes the two scales, most where the ninth residue is large.

3 Fix
-----

Residue and step are both read 5 ns before a strobe rises, in the same state
of the preamplifier (tsense/residue.py). The same reading then gives
-0.640 LSB (`signoff sim signoff/autoswapthermometer.toml reading --corner
ss_cold --samples 0 --at bias_current=0.5u`, 2026-12-23, residues recomputed
from that run's strobe figures).
