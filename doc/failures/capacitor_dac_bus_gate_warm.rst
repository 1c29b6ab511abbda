Slow bus gate of the extracted DAC at ss, 1.08 V, 27 C
======================================================

1 What failed
-------------

On the extracted capacitor_dac, dac_block at ss_cold with 27 C,
vbe1 = 0.62 V and vbe2 = 0.69 V printed ``sample_a_error_uv = -9.957``, the
figure of the row dac_sample_warm, against its bound of 10 uV. The schematic
had printed -0.21 uV. The margin of 0.4 % left nothing for the drawn
sensor_front, whose drains and lines join the same path.

2 Cause
-------

The deck of that run was rerun with the bus, the bottom plates of A, the
sensing node and the operating points of the bus gate saved through the
sample window (1 us to 7 us). The bottom plates close on the sensing node
exponentially, by a factor of 2.45 every 0.5 us, so the window of 6 us is
only about 10.7 time constants of 0.56 us. Nothing static is left over, so
the figure is unfinished settling and not a leakage drop. It splits as given
in the next table, 10 ns before top_a opens.

================================================  ==========
Drop                                              (uV)
================================================  ==========
bus_a against the sensing node (bus gate)         -5.65
bottom_a8 against bus_a (two bit-8 sample gates)  -4.33
figure (bottom_a8 against the sensing node)       -9.98
================================================  ==========

The bus gate is the larger part. At 0.62 V its PMOS has a VSG of 0.62 V
against a threshold of 0.578 V, which the n-well at vdd (0.46 V above the
source) raises, and its 1 um NMOS has a VGS of 0.46 V against 0.569 V. In
the tail the PMOS carries 92 pA and the NMOS 5.9 pA, 6 % of the current,
and the gate's small-signal resistance is 57.7 kOhm. The extraction adds
about 1 pF of wiring and plate capacitance to each of bottom_a8 and
bottom_a7 and 45 fF to the bus, so the same gate settles a larger load.
Because the figure falls exponentially with the window over the time
constant, a few percent off the time constant changes it by a factor of two.

A wider bus PMOS would settle faster, but each added um of it puts about
0.3 nA more into the sensing node at ff_hot (two diffusions of the on gate
and one of the off gate, mostly the gate-edge junction term), and
sense_leakage had only 0.14 nA left. A bus PMOS of 1.0 um printed -0.25 uV
and a leak_na of +0.514 nA. An on NMOS adds only its gate current to the
node, 0.027 nA per um at ff, 125 C and 1x, and 2 pF more on the sensing node
moves the figure by less than 3 %.

3 Fix
-----

The bus NMOS went from 1.0 um to 2.0 um, the most that the switch row holds
without a new slot. In the tail it now carries 15 % of the current, the
gate's resistance falls to 51.9 kOhm and the time constant to 0.53 us. The
variants tried on the extracted netlist, with the widths of both bus gates
and of every reference switch edited in place, are listed in the next table.
The leakage is leak_na of sense_leakage at ff_hot on the bench as it stood
before it took the bench's bias sink and the drawn sensor_front.

==============================  ==========  ===============
Variant (um)                    warm (uV)   leak_na (nA)
==============================  ==========  ===============
as drawn                        -9.957      +0.361 (A 1x)
bus NMOS 2.0                    -4.482      +0.398 (A 1x)
bus NMOS 3.0                    -2.033      +0.435 (A 1x)
bus NMOS 4.0                    -0.922      +0.472 (A 1x)
bus PMOS 1.0                    -0.252      +0.514 (A 1x)
bus PMOS 0.7                    -1.468      not run
bus NMOS 2.0, reference 0.45    -4.492      +0.338 (A 1x)
bus NMOS 2.0, reference 0.5     -4.503      -0.368 (B 16x)
==============================  ==========  ===============

On that bench the 1x states led, and a reference width of 0.45 um brought
them back below the old figure. On the present bench the off steering
switches of the drawn front put 0.267 nA into the node instead of 0.417 nA,
so the 16x states lead and the reference switches stay at 0.4 um. The
figures before and after the fix, on the extracted DAC and the present
benches, are given in the next table (leak_na with its leading state).

===============================================  =================  =================
Row and corner                                   Before             After
===============================================  =================  =================
dac_sample_warm, ss_cold at 27 C (uV)            -9.957             -4.485
dac_sample_a, tt (uV)                            -0.055             -0.044
dac_sample_a, ss_cold (uV)                       -0.020             -0.019
dac_sample_a, ff_hot (uV)                        -2.260             -1.494
dac_sample_b, tt (uV)                            -0.055             -0.051
dac_sample_b, ss_cold (uV)                       -0.013             -0.013
dac_sample_b, ff_hot (uV)                        -3.412             -2.439
sense_leakage, tt (nA)                           +0.041 (A 1x)      +0.040 (A 1x)
sense_leakage, ss_cold (nA)                      -0.022 (B 1x)      -0.022 (B 1x)
sense_leakage, ff_hot (nA)                       -0.237 (B 16x)     +0.249 (A 1x)
settling, ss_cold at -40 C (mV)                  0.0007             0.0007
bit8_weight, tt (LSB)                            -0.024             -0.024
bit8_weight, ss_cold (LSB)                       -0.023             -0.023
bit8_weight, ff_hot (LSB)                        -0.007             -0.008
===============================================  =================  =================

dac_sample_warm now keeps 55 % of its bound and sense_leakage 50 % of its
own. At ff_hot the A 1x state of sense_leakage reads +0.249 nA and the B 16x
state -0.222 nA, close to the balance between them.
Outside the corners, at tt, 1.2 V and 125 C, sense_leakage now reads
+0.438 nA (A 1x), where every state is positive because the reference
switches leak far less than at ff. The same run on the DAC as drawn
before stopped with 'timestep too small' at QS 2 us into the run and gave
no figure.

4 Run
-----

``signoff sim signoff/autoswapthermometer.toml dac_block --corner ss_cold
--at temp=27 --at vbe1=0.62 --at vbe2=0.69`` after ``make layout``, and its
deck rerun by hand from the run folder with the nodes above saved. The
variants ran that deck and the deck of ``signoff sim
signoff/autoswapthermometer.toml sense_leakage --corner ff_hot`` with the
extracted netlist edited. The rows of the table ran with ``signoff sim``
(dac_block, sense_leakage and settling at tt, ss_cold and ff_hot) on the
drawn layout as it was and with the new switch table, sense_leakage also
with ``--corner tt --at temp=125``, and bit8_weight with ``signoff run
signoff/capacitor_dac.toml -j 2`` (before, from the clean-clone CI run of
commit 310c25e).
