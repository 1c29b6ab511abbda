Unit drain probes on the extracted sensor_front
===============================================

1 What failed
-------------

mirror_block on the extracted sensor_front (``signoff sim
signoff/sensor_front.toml mirror_block --corner tt``) was voided with "no
such vector as v(xdut.xu0_drain)" and 33 further errors, and printed no
leak_na.

2 Cause
-------

The bench reads the drain voltage of every unit (v(xdut.xu{k}.drain)) to
estimate the units' drain conductance. The extracted netlist is flat, and
LVS names only those inner nets that it can tell apart: unit 0's drain came
out as xu0_drain, while the drains of units 1 to 15, which are
interchangeable, kept Magic's generated names. The bench also names the
drains inside ngspice foreach loops (save and meas), whose probes signoff
does not rewrite to the flat names, so even the explicit save list missed
xu0_drain.

3 Fix
-----

Each unit's drain is labelled in the layout with its schematic name
(xu1.drain and so on), which the extraction keeps as xu1_drain, and
mirror_block and sense_leakage name the sixteen drains literally rather than
in a loop. signoff/sensor_front.toml then printed leak_na = -0.023 nA,
0.0068 nA and 0.251 nA at ss_cold, tt and ff_hot on the extracted block.
