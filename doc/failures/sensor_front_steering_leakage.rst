Steering switch leakage onto the sensing node
=============================================

1 Failure
---------

With steering switches of 2/0.13 µm, the 15 off switches of units 1 to 15 put
3.04 nA onto the sensing node at ff, 1.32 V and 125 °C, with enable high and
high low. The budget is 0.5 nA.

2 Cause
-------

The channel of an off switch is not the path. Its gate sits more than 0.7 V
beyond its source and the channel carries about 1e-16 A. The current is the
gate-edge junction leakage of the drain diffusion on the sensing node to the
n-well at vdd (ijdgat in the kit's PSP model), about 0.1 nA per µm of switch
width at ff and 125 °C and nearly independent of the reverse bias. It scales
with width only, so a longer channel does not help.

3 Fix
-----

The steering switches were narrowed to 0.3/0.13 µm, which brings the sum to
0.42 nA. The on-resistance rises in proportion, and the switch drop at 0.5 µA
then exceeds the 10 mV budget, as the following table shows. No width meets
both budgets, because the drop needs about 0.6 µm and the leakage at most
0.35 µm. The leakage was given priority, since it enters the current ratio
directly, while the drop only takes headroom, and 0.28 V is still left across
a unit at ss, 1.08 V and -40 °C, against a saturation voltage of about 0.13 V.

The figures of both widths are listed below.

=================  ==========  ===================  ===================  ==================
Switch W/L (µm)    leak_na     switch_drop_mv       switch_drop_mv       switch_drop_mv
                   ff_hot      ss_cold              tt                   ff_hot
=================  ==========  ===================  ===================  ==================
2/0.13             3.04        2.7                  not run              9.4
0.3/0.13           0.42        19.4                 27.6                 49.6
=================  ==========  ===================  ===================  ==================

4 Run
-----

``signoff sim signoff/autoswapthermometer.toml mirror_block --corner ff_hot``
and ``--corner ss_cold``, with the leaf netlisted at each width. The switch
drop of 10 mV stays an open budget item.
