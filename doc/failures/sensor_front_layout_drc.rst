DRC errors of the first sensor_front layout
===========================================

1 What failed
-------------

The first layout of sensor_front failed the kit's deck with 24 M1.b, 10
M1.d and 2 M2.c1 errors.

2 Cause
-------

- M1.b and M1.d at both ends of the five 0.15/50 um stack rows of the bias
  check: the generator draws a gate contact along the whole 50 um gate, and
  its end comes within 0.15 um (diagonally) of the narrow drain and source
  contacts, whose Metal1 is also smaller than 0.09 um2.
- M1.b at the corners of the guard ring: the vertical sides began 0.05 um
  short of the horizontal sides' Metal1.
- M2.c1: the Metal2 that carries each npn13G2 emitter out to the ring
  ended at the centre of its Via1.

3 Fix
-----

The stack rows are drawn with the gate contact over 4% of the gate
(polycov 4), at the middle, where the enable column lands, and their drain
and source contacts grow their Metal1 away from the gate as in the
capacitor DAC's switch row. The ring's sides overlap at every corner, and
the emitter Metal2 runs 0.2 um past its via.

4 Run
-----

``signoff run signoff/sensor_front.toml --only drc,lvs`` reports no DRC
violation and an LVS match.
