Switch leakage into the sensing node at ff, 125 C
=================================================

1 What failed
-------------

dac_block at ff_hot prints ``sense_leak_a_na = 3.65`` and
``sense_leak_b_na = 2.80``. This is the current that the DAC puts into the
sensing node while array A or B samples, read from the drop across the
bench's 10 kOhm source. The leakage budget of the architecture (section 4) allows 0.5 nA into or
out of that node.

2 Cause
-------

While an array samples, its bus and all ten of its bottom plates are tied to
the sensing node. About 50 gates touch these nets: the bus and sample
switches, which are on, and the mid, up and down switches, which are off. The
drain junction of each switch PMOS has its n-well at vdd and leaks about
70 pA per um near 0.7 V at ff, 125 C. The NMOS junctions leak under 1 pA.
Added to the 0.5 uA unit current, 3.6 nA raises VBE at 1x by about
Vt x 3.6 nA / 0.5 uA, or 0.25 mV. The error is the same in both conversions
of a reading, so it does not cancel in D, and it is near 1 LSB at 125 C.

3 Fix
-----

Not fixed. A PMOS of 0.5 um cuts the leakage to 1.27 nA but stops sampling
at ss, -40 C, as the note on the narrow sample switch records. The mid, up
and down switches never need their PMOS, since they pass 0.136 V to 0.264 V
and pull the bottom plates down to vmid, where only the NMOS conducts. An
NMOS-only switch cell on those 31 paths of an array would remove their
junctions, about 2.2 nA of the total. The sample and bus switches must keep
their PMOS for ss, -40 C. The choice changes the leaf cell list, so the
block keeps transmission gates until it is made.

4 Run
-----

``signoff sim signoff/autoswapthermometer.toml dac_block --corner ff_hot``
