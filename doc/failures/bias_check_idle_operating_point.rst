Bias check bench with a floating reference when idle
====================================================

1 What failed
-------------

In the first run of every row with the kit's buffers taken from their
extracted layout, bias_check_block gave no value at ss_cold: the operating
point with enable low and no pin current failed ('timestep too small',
every node NaN, trouble at the enable buffer's inner node), so the
bias_threshold row failed there although the threshold sweep itself had run
(82.1 nA).

2 Cause
-------

The bench held only the diode-connected bias reference on bias_p. With
enable low and the pin current at zero nothing set bias_p but the
reference's own leakage, a few femtoamperes at ss and -40 C, so the node was
near singular, and the small change in the buffer's netlist was enough to
tip the solver. The bench's comment said the reference is pulled to vdd
between readings, as the front does with its pull-up XMPU, but the bench
did not hold that device.

3 Fix
-----

The bench holds the front's pull-up (0.3 um by 4 um PMOS, gate on enable),
as spice/sensor_front.spice does. bias_check_block then runs at every
corner (`signoff sim signoff/autoswapthermometer.toml bias_check_block
--corner CORNER`, schematic): the thresholds are 82.3 nA, 82.1 nA and
44.5 nA at tt, ss_cold and ff_hot. At ff_hot the pull-up's leakage with
enable high adds 0.1 nA to the pin current at the threshold (44.4 nA
before).
