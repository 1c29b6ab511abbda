LVS of sensor_front without its leaf subcircuits
================================================

1 What failed
-------------

The first LVS run of the drawn sensor_front stopped before matching with
"the schematic of sensor_front has no .subckt bias_check, which
sensor_front uses".

2 Cause
-------

spice/sensor_front.spice instantiates the xschem leaves mirror_unit and
bias_check. The [spice] include list serves the simulations only, and LVS
reads the subcircuits from the cell's own schematic files.

3 Fix
-----

The cell's schematic in signoff/sensor_front.toml lists the two leaf
netlists from build/xschem beside spice/sensor_front.spice. LVS then
matched at once.
