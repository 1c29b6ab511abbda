DRC errors of the first switch row
==================================

1 What failed
-------------

A single sg13_lv_nmos from the kit's Magic generator, with its gate contact
on one side only and a via on every terminal, failed M2.b between the
Metal2 pad of the gate and the pads of drain and source. The first full
layout, with the gate via turned off, failed the kit's deck with 102 M1.d,
51 M1.b, 33 M3.c1 and 33 M3.d errors, and after those were mended with one
M3.b error.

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

3 Fix
-----

Every gate contact is Metal1 only and is led 0.75 um east to a Metal2
column of its own, 0.02 um further from the diffusion than the contact. The
contacts of devices under 0.4 um grow their Metal1 away from the gate. Each
pin's drop is added to its track's extent before the track is drawn, and
connect_a drops from the second bus switch instead of the first.

4 Run
-----

The kit's deck (run_drc.py, flat, without density) and ``signoff run
signoff/capacitor_dac.toml`` report no violation, also with every switch
width doubled.
