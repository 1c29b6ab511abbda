Bench bias sink above the unit current
======================================

1 What failed
-------------

The testbench sank the ibias pin with a pair of 4 um by 4 um NMOS fed by the
bench's ideal 0.5 uA. The pair ran at a VGS near 0.22 V with unequal drain
voltages and delivered 0.52 uA to 0.73 uA as the pin moved from 0.3 V to
1.2 V at tt, about 0.64 uA in a reading. Supply, settling and noise were
therefore measured at a bias 28 % above the unit current.

2 Cause
-------

Long-channel NMOS in this kit keep a large output conductance. A plain
mirror of two equal devices moved by 6 % to 20 % over the pin's range,
depending on its size, even at 20 um and 40 um of length. A low-voltage
cascode over a 4 um by 40 um pair held tt and ss_cold within 0.2 %, but left
0.86 % at ff and 125 C. Wide bottom devices also conduct at zero gate
voltage at ff and 125 C (a 4 um by 10 um NMOS carries 31 nA at VGS = 0), so
the first regulated version, on a 4 um by 40 um pair, still sank 8.5 nA with
the bias set to zero and 17 nA with it set to 10 nA.

3 Fix
-----

bench/bias_sink.spice is a regulated sink. A 1 um by 40 um mirror pair sits
under 20 um by 10 um cascodes, and a PMOS-input amplifier drives the output
cascode so that the output drain follows the reference drain, which a diode
of 1 um by 10 um holds 0.18 V to 0.25 V above ground. Its three ideal
sources carry the bench's bias_current and take the bench's own supply, so
the IP's supply carries none of the sink's current. With the pin released
(enable low) the sink pulls the pin to ground and conducts nothing. The
reading, settling, supply, temperature and mirror_block benches all use it.

The worst deviation over 0.3 V to vdd is given in the next table for the
three currents that the rows use. The narrow pair brings the current left at
bias_current = 0 down to about 2 nA at ff_hot, but at 10 nA the sink still
delivers up to 11.6 nA there, because the amplifier no longer holds the
drains together at that current.

===========  =============  =============  =============
Corner       0.5 uA         0.4 uA         10 nA
===========  =============  =============  =============
tt           0.13 %         0.11 %         0.12 %
ss_cold      0.13 %         0.11 %         0.01 %
ff_hot       -0.36 %        -0.24 %        15.8 %
===========  =============  =============  =============

4 Run
-----

``signoff sim signoff/autoswapthermometer.toml bias_sink --corner CORNER``
for tt, ss_cold and ff_hot, with ``--at bias_current=0.4u`` and
``--at bias_current=10n`` for the other columns (own row bias_sink at
0.5 uA). The current left at zero comes from a DC operating point of the
sink alone at a pin voltage of 0.7 V, run outside the configuration. The
reading prints the current delivered at the first sample as bias_ua.
