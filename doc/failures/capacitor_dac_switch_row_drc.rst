DRC errors of the first switch row
==================================

1 What failed
-------------

A single sg13_lv_nmos from the kit's Magic generator, with its gate contact
on one side only and a via on every terminal, failed M2.b between the
Metal2 pad of the gate and the pads of drain and source. The first full
layout, with the gate via turned off, failed the kit's deck with 102 M1.d,
51 M1.b, 33 M3.c1 and 33 M3.d errors, and after those were mended with one
M3.b error. With the sample and short PMOS at 0.15 um, the reference NMOS
at 0.4 um and one bus gate an array, the deck again reported 124 M1.d,
115 M1.b and one M3.b error.

2 Cause
-------

- M2.b: the generator's gate pad sits 0.055 um off the drain and source
  pads in x, which its own diagonal spacing only just allows. No Metal2 line
  can leave such a gate past them.
- M1.d: the 0.3 um devices (sample, short and inverter NMOS, sample and
  short PMOS) have drain and source contacts whose Metal1 is smaller than
  0.09 um2.
- M1.b: the Metal1 lead from the gate contact to its Metal2 column ran over
  the source contact at 0.16 um.
- M3.c1 and M3.d: the pins of the control inputs dropped to the south edge
  from points west of the local control tracks, which ended short of them.
- M3.b: the local connect_a track began 0.195 um from the mid9 track on the
  same level.
- With the new widths, the 0.4 um reference NMOS also had contacts with too
  little Metal1 (M1.d). The generator draws a 0.15 um device with a wider
  diffusion at its contacts and moves the contacts, so the gate lead placed
  from the width alone came within 0.105 um of the grown Metal1 (M1.b).
  With a single bus gate, connect_a again began 0.195 um from mid9 (M3.b).

3 Fix
-----

Every gate contact is Metal1 only and is led 0.75 um east to a Metal2
column of its own, 0.02 um further from the diffusion than the contact. The
script reads the terminal columns, the diffusion contact row and the gate
contact row back from each generated cell instead of computing them from
the width. The contacts of devices under 0.5 um grow their Metal1 away from
the gate. Each pin's drop is added to its track's extent before the track
is drawn, and each connect input drops from its own gate column.

4 Run
-----

The kit's deck (run_drc.py, flat, without density) and ``signoff run
signoff/capacitor_dac.toml`` report no violation, also with every switch
width doubled.
