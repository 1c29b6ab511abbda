Reading stops at QS during a comparator decision at ss_cold
============================================================

1 What failed
-------------

The reading with bias_current = 0 at ss_cold stopped with ``Timestep too
small; time = 3.90058e-05, timestep = 1.25e-19: trouble with ...
q.xcore.xfront.xqs.qnpn13g2`` and gave no figure. The stall was reproduced
on the tree of the first circuit (old bench sink, before the bias-present
check), 5.8 ns after the comparator strobe of bit cycle 35 in conversion 1.

2 Cause
-------

With no bias current the mirror's gate line floats at 1.076 V, 4 mV below
vdd, so the units, the preamp tail and the check are all off. QS then only
discharges the isolated sensing node, at about 0.5 nA (0.582 V at the
stall). The unbiased preamp holds both of its outputs near ground, so every
strobe makes the StrongARM latch resolve from an almost balanced input, and
the stall falls in one of these regenerations (oa and ob at 0.447 V and
0.543 V at the last accepted point).

The message names QS's instance and no node, so QS's own current test is
the one that did not pass. For a junction the current tolerance (0.01 %
plus abstol) corresponds to about 2 uV of junction voltage at -40 C and
0.5 uA, and to about 40 uV at 0.5 nA, while a node passes within 0.01 % of
its voltage (59 uV at 0.58 V). The likely course, not observed directly, is
that while the latch regenerates the sensing node moves by less than its own
tolerance from one Newton iteration to the next but by more than QS's, so
the step is cut down to 1e-19 s without passing.
More Newton iterations per step (itl4 = 100) did not help.

The case is a knife edge, and the missing bias is not needed for it. Five
reruns with reltol changed by 0.5 % to 3 %, and one with the tran step at
99 ns, ran through the same reading, as did gmin = 2e-12, rshunt = 1e13 or
1e15 and abstol = 1e-11. The last commit before the regulated sink ran the
same case to its end (67 s). With abstol = 1e-11 in the reading deck of the
current tree, the nominal ss_cold reading (0.5 uA) stopped in the same way,
at 65.0058 us, again at QS and 5.8 ns after a strobe.

3 Fix
-----

Not fixed. No option or initial condition was found that can be shown to
remove the stall rather than move it, and abstol = 1e-11, the only one put
into the deck, was taken out again after the nominal ss_cold stall. No
circuit was changed. The reading deck keeps the project's settings (gear,
reltol = 1e-4), with which every reading of the current tree listed in the
note on the missing bias ran to its end, including 0 and 10 nA at ss_cold.
The stall was listed in signoff/pending until now. No reading of the
present design stops, so it now stands as an open item of the design
review, and a reading that stops would fail its rows in CI for want of a
figure.

4 Run
-----

The stall was reproduced by the ss_cold reading deck of the first circuit's
tree at bias_current = 0 (``signoff sim signoff/autoswapthermometer.toml
reading --corner ss_cold --samples 0 --at bias_current=0`` on that tree),
and the reruns above were made from the same deck with one option or
parameter changed. The abstol trial on the current tree was
``signoff sim signoff/autoswapthermometer.toml reading --corner ss_cold
--samples 0 --at bias_current=0.5u`` with the option in bench/reading.sp.

5 Second instance, at start-up
------------------------------

With the second preamplifier clear in the comparator, the nominal reading at
ss_cold (0.5 uA) stopped the same way at 0.351 us, 0.35 us into the supply
ramp, with enable low, the mirror off and the sensing node at 0.18 V, so QS
carried almost no current at -40 C. The back-to-back deck stopped at the same
instant. Neither the new device nor the reading's own sequence is involved:
top_b was still low then. A reltol of 0.95e-4, gmin = 1e-13, trtol = 1 or a
step limit of 50 ns or 100 ns did not help on the full deck, while a step
limit of 20 ns or a supply ramp of 0.4 us or 0.6 us ran through. The reading
deck now ramps over 0.6 us (reset and start are unchanged at 1 us and
1.3 us). Eight ss_cold decks, the four bias points, the temperature bench's
27 C and 125 C at 1.08 V and its trim at 1.2 V, and the back-to-back length,
each run for 75 s from the failing run's deck with only the ramp or
the step limit edited, ran without a stop; with the 0.5 us ramp the nominal
reading and the back-to-back deck stopped. As with the first instance, this
moves the stall rather than proving it gone, and a reading that stops still
fails its rows in CI.
