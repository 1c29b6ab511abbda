Switch leakage into the sensing node at ff, 125 C
=================================================

1 What failed
-------------

With a transmission gate on every path, dac_block at ff_hot printed
``sense_leak_a_na = 3.65``, the current that the DAC puts into the sensing
node while array A samples. The mid, up and down switches were then made
NMOS alone. The sense_leakage bench, which loads sensor_front with
capacitor_dac and holds the controls in each sampling state of a reading,
still printed ``leak_na = 1.012`` at ff_hot, with A sampling at 1x. Of
that, 0.417 nA came from the off steering switches of the mirror and
0.596 nA from the DAC. The architecture (section 4) allows 0.5 nA on the
node in total.

2 Cause
-------

While an array samples, its bus and all its bottom plates are tied to the
sensing node, and the bus gates of the other array touch it too. Three
currents meet there:

- The drain junction of every PMOS on these nets leaks into the node, 0.07
  to 0.09 nA per um of width at ff, 125 C (mostly the gate-edge part, which
  scales with width alone). In the committed table these were 22 sample
  diffusions of 0.3 um, six bus diffusions of 1.0 um and one short diffusion
  of 0.3 um.
- Every off reference NMOS of the sampling array leaks out of the node
  through its channel. A down switch of 0.5 um leaks 53 pA at 1x and 61 pA
  at 16x, where VBE and so the drain voltage is higher.
- The NMOS junctions leak out of the node, about a tenth as much as the PMOS
  junctions.

The node sees the signed sum. It is most positive in the 1x states, where
the 15 off steering switches add their 0.417 nA, and most negative in the
16x states, where no steering switch is off. Added to the 0.5 uA unit
current, leakage at 1x raises VBE by about Vt x Ileak / 0.5 uA. Both 1x
samples of a reading move the same way, so the swap does not cancel it,
and the trim at 27 C does not remove it because it grows with temperature.

The off-state leakage of one NMOS with 0.54 V on its drain, 0.136 V on its
source and its gate at 0 (operating points with the kit's mos_ff models at
125 C) is lowest near 0.2 um of width and grows with channel length, so
longer reference switches do not help. The figures are given in the next
table.

==============  ============
W/L (um)        Leakage (pA)
==============  ============
0.15/0.13       42
0.2/0.13        34
0.3/0.13        40
0.5/0.13        61
1/0.13          125
1/0.35          587
==============  ============

3 Fix
-----

The sampling windows of a reading are 6 us (20 us for the first A sample),
so the sample, bus and short gates can be far smaller than dac_block's old
1 us phases required. At ss, 1.08 V and -40 C only the PMOS of a gate
conducts near VBE. The gates are weakest, however, at ss, 1.08 V and room
temperature, where VBE at 1x (0.62 V) lies between the NMOS and PMOS
thresholds. The bus gate, which charges the whole array, sets the limit
there.

Each attempt is listed in the next table. The leakage is leak_na of
sense_leakage at ff_hot, with the state in which it is largest. The
settling figures are sample_a_error_uv of dac_block (6 us phases) at
ss_cold, and at ss_cold with 27 C, vbe1 = 0.62 V and vbe2 = 0.69 V. All
widths are in um at L = 0.13 um.

=========  ===========================================  ===============  =========  =============
Attempt    Sizes                                        leak_na          ss_cold    ss, 27 C
                                                        (nA)             (uV)       (uV)
=========  ===========================================  ===============  =========  =============
start      sample P 0.3, bus 2 x (N 0.5, P 1.0),        +1.012 (A 1x)    -0.016     -0.032
           short P 0.3, reference N 0.5
1          sample P 0.15, bus 1 x (N 0.5, P 0.15),      -0.480 (B 16x)   -0.243     -250
           short P 0.15, reference N 0.5
2          as 1, reference N 0.3                        +0.335 (A 1x)    -0.231     -248
3          sample P 0.15, bus 1 x (N 1.0, P 0.5),       +0.347 (A 1x)    -0.019     -0.208
           short P 0.15, reference N 0.4
=========  ===========================================  ===============  =========  =============

Attempt 1 put every PMOS at the kit's minimum width and took one bus gate.
It met the leakage budget by 0.02 nA only, and the bus gate could no longer
charge array A at ss, 1.08 V and 27 C. Attempt 2 narrowed the reference
switches, which moved the sum from the 16x states towards the 1x states.
Attempt 3 is the design. Its bus PMOS of 0.5 um charges the array at every
temperature of the ss corner, and its bus NMOS of 1.0 um helps in the same
region at no cost in positive leakage. The sample and short PMOS stay at
0.15 um. The reference width of 0.4 um balances the 1x and 16x states.

Attempt 3 gives the following leak_na per state and corner.

=========  ==========  ===========  ===========  ==========  ===========
Corner     A 1x (nA)   B 16x (nA)   A 16x (nA)   B 1x (nA)   leak_na
=========  ==========  ===========  ===========  ==========  ===========
ff_hot     +0.347      -0.238       -0.237       +0.347      +0.347
tt         -0.002      -0.005       -0.005       -0.002      -0.005
ss_cold    -0.001      -0.001       -0.001       -0.001      -0.001
=========  ==========  ===========  ===========  ==========  ===========

At ff_hot the leakage in the 1x states raises VBE at 1x by about 24 uV, and
the 16x states change VBE at 16x by about 1 uV. dVBE is then about 25 uV
low, 0.1 LSB or 0.1 C at 125 C.

The same bench was also run outside the three corners. At ff, 1.08 V and
125 C it prints -0.379 nA, and at ss, 1.08 V and 125 C it prints
+0.492 nA. At tt, 1.2 V and 125 C it prints +0.548 nA (A at 1x), which
exceeds the 0.5 nA budget. There the NMOS leak far less than at ff, while
the steering switches (0.322 nA) and the PMOS junctions of the DAC leak
nearly as much. The sample and short PMOS are already at minimum width,
and a bus PMOS of 0.3 um would save about 0.05 nA but samples 9.6 uV low
at ss, 1.08 V and 27 C, at the edge of the 10 uV row. This case lowers dVBE
by about 37 uV, 0.15 LSB or 0.15 C at 125 C.

The sampling at ss_cold and at ss, 1.08 V and 27 C is held by the rows
dac_sample_a, dac_sample_b and dac_sample_warm. The bit-8 reference switch
at 0.4 um settles to a quarter LSB in 13 ns at ss_cold (switch_block).

4 Run
-----

``signoff sim signoff/autoswapthermometer.toml sense_leakage --corner ff_hot``
(also tt and ss_cold, and ``--corner tt --at temp=125``, ``--corner ss_cold
--at temp=125`` and ``--corner ff_hot --at vdd=1.08``).
``signoff sim signoff/autoswapthermometer.toml dac_block --corner ss_cold``,
and with ``--at temp=27 --at vbe1=0.62 --at vbe2=0.69``. Each attempt was
netlisted by spice/capacitor_dac_netlist.py with its sizes. All figures
come from the schematic.
