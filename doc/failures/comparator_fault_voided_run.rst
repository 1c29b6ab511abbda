Comparator layout fault caught by a voided run
==============================================

1 What failed
-------------

The planted layout fault of the drawn comparator (plate_a also routed beside
decision_b, which LVS passes) was reported caught, but only because the
block bench's measure of the decision's crossing found nothing under the
fault. ngspice then printed an error, the runs at all three corners were
voided, and the row decisions_block had no figure. A fault caught this way
says nothing of the figure, and a crash of any other kind would have been
counted the same.

2 Cause
-------

bench/comparator_block.sp already counts a strobe whose crossing is missing
as a wrong decision, and leaves the delay and kickback unprinted. signoff
voids a run on any failed measure that other lines use, unless the bench
lists it as one that may fail, and comparator_block listed none.

3 Fix
-----

Both configurations that run comparator_block list the crossing measure in
the bench's may_fail. Under the fault the row now reads 9 wrong decisions at
tt, ss_cold and ff_hot (`signoff run signoff/comparator.toml --only
faults`, 2026-12-22), and the clean comparator still reads 0 at every
corner in the clean-clone CI run named in the README. No row reads the
delay or the kickback, which the deck leaves unprinted on a missing
crossing.
