DRC and LVS errors of the first comparator layout
=================================================

1 What failed
-------------

The first comparator layout failed the kit's deck with one NBL.e error
(nBuLay within 1.0 um of an unrelated N+ Activ), and LVS found 30 nets in
the layout against 31 in the schematic, with one net joining the sources of
five PMOS. A second build then failed with two Act.b, two M2.b and two V1.b
errors where no two shapes had been drawn that close. A later layout passed
DRC and LVS, but its extracted netlist held an unnamed Metal3 net coupled to
plate_a.

2 Cause
-------

- NBL.e: Magic writes nBuLay under every n-well that holds an n-tap, and
  the n-well of a PMOS group reached 1.15 um past its diffusion, 0.85 um
  from the NMOS of the next group.
- LVS: the preamplifier's tail and the StrongARM's tail were both drawn as
  the net tail.
- Act.b, M2.b and V1.b: the script loaded comparator.mag from the previous
  run and drew the new layout over it.
- The unnamed net: the second track that a net crossing the axis gets in a
  channel with crossing pairs was also given to vcm, which has no Metal4
  column there to join the two, so one track floated.

3 Fix
-----

Groups on different rails are 2.5 um apart. The latch's tail is named
latch_source. The script deletes any comparator.mag before it loads the
cell, and the Makefile removes the block's own files before each build. The
second track is drawn only where a Metal4 column of the net joins both.

4 Run
-----

``signoff run signoff/comparator.toml``: zero DRC errors and LVS matched,
and ``signoff extract`` gives no unnamed net.
