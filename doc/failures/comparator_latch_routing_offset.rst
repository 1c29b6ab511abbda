Drawn StrongARM deciding one way
================================

1 What failed
-------------

The first extracted comparator passed DRC and LVS but failed the
decisions_block row at tt with 5 wrong decisions and one missing crossing.
Once its preamplifier outputs were routed symmetrically it decided high on
every strobe at tt, and once the latch rows were mirrored it decided low on
every strobe at tt and, after a first repair, still on every strobe at
ff_hot. The preamplifier delivered 2.0 mV to 2.8 mV of the right sign at
each strobe throughout.

2 Cause
-------

The StrongARM's devices are small (1 um and 0.3 um wide), so the wiring
forms most of the load on its regenerative nodes, and a few tenths of a
femtofarad between oa and ob are worth more than the preamplifier's output.
The routing took each net's Metal3 track from a left-edge packing, which
knows nothing of pairs.

- In the first layout oa carried 10.6 fF and ob 8.3 fF. The clear line ran
  next to pre_n only (0.84 fF against 0.20 fF to pre_p), and it falls just
  as the preamplifier outputs are released.
- With mirrored rows, oa and ob still cross the axis in one channel of each
  row and sit on two adjacent tracks. The upper net has the longer Metal2
  drops and lies nearer the other tracks of the channel, which left 0.22 fF
  between oa and ob and 0.39 fF against 0.44 fF to strobe_b. strobe_b falls
  as each evaluation starts, and at ff_hot, with the latch's inputs near
  0.22 V, the latch's offset grows with its input pair's overdrive.

3 Fix
-----

The latch, load and pair rows are drawn as mirror images about the axis.
Mirrored nets take Metal4 columns at mirrored places, and a pair whose
tracks do not overlap shares one level. A pair whose tracks overlap sits
between two vss shields, every drop of either net runs to the farther of
its two tracks, and which net is on top alternates from one channel to the
next. A net that crosses the axis in such a channel gets a second track on
the far side of the pairs. The strobe inverter, the latch's tail device,
the clear gate and the hold latch moved to a row of their own, and the clear
gate sits on the axis between the preamplifier loads. oa and ob now carry
12.77 fF and 12.73 fF.

4 Run
-----

``signoff run signoff/comparator.toml`` with no wrong decision at tt,
ss_cold and ff_hot.
