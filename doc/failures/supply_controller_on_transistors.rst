Kit-cell controller too slow and stiff on transistors
=====================================================

1 What failed
-------------

The supply bench first ran one reading with the synthesized controller
(401 kit cells, about 5,300 transistors) on transistors beside the sensor.
With the supplies ramped from zero, eleven of twelve runs stopped with
'timestep too small' at QS or on the clock net. With the controller alone
on full supplies, the run took 7.5 CPU minutes for the first 17.5 us and then
stopped with 'timestep too small' on the clock net, against 4 CPU minutes
planned for the whole bench.

2 Cause
-------

Every clock edge of 115 flip-flops costs many short time steps in the PSP
models, and the shared clock net then drives the time step below what
ngspice accepts. The sensing node, which floats at zero current before a
reading, made the ramped runs stiffer still.

3 Fix
-----

The bench splits the supply. The sensor, the comparator and the kit control
buffers run on transistors in the reading deck, with the controller in
d_cosim, and their charge is integrated from the IP's own supply source. The
controller's share comes from the same kit-cell netlist simulated at gate
level in Icarus with the kit's Verilog models, driven by the decisions that
the sensor gave at the same clock edges, and priced by OpenSTA with the
kit's typical Liberty. The controller's figure is therefore a Liberty
estimate from simulated activity and not a transistor figure.

4 Run
-----

``python3 -m tsense.supply_bench`` at tt (1.2 V, 27 C) printed
current_avg_ua = 1.5189, of which sensor_avg_ua = 0.8536 and
controller_avg_ua = 0.6653, in 1.2 CPU minutes.
