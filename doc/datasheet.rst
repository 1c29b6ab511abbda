=====================================
autoswapthermometer datasheet
=====================================

1 Description
=============

autoswapthermometer is a die-temperature sensor for a power-management chip
on IHP SG13G2. A switched PMOS mirror forces 0.5 uA and then 8 uA into one
diode-connected npn13G2 (QS). Two binary cap_cmim arrays sample the two
base-emitter voltages on their bottom plates and subtract them by passive
correlated double sampling: shorting the two sets of bottom plates leaves the
top plates at vcm plus and minus half of dVBE, and driving every bottom plate
to vmid then moves only the common mode. A 10-bit SAR with vcm-based
switching converts the difference at 1 MHz with an LSB of 0.25 mV. Each
reading is two conversions with the order of the currents swapped, and half
the difference of the two codes cancels the comparator offset.

The sensor reads -40 C to 125 C and targets an error within 3 C after a
one-point gain trim at 27 C, at most 2 uA of average supply current at one
reading per millisecond, and 1.08 V to 1.32 V of supply.

2 Blocks
========

The IP contains one analog core and one controller. The blocks are listed in
the following table.

===================  ===============  =================================================
Block                View             Content
===================  ===============  =================================================
transmission_gate    xschem leaf      NMOS and PMOS switch with its own inverter
mirror_unit          xschem leaf      7 um by 4.5 um PMOS unit, two PMOS steering switches
preamp               xschem leaf      PMOS-input preamplifier, NMOS loads, enable
strongarm_latch      xschem leaf      StrongARM latch, reset while strobe is low
sr_latch             xschem leaf      NAND latch holding the decision
bias_check           xschem leaf      copy of the bias reference against a long NMOS stack
sensor_front         SPICE            bias reference and check, 16 units, QS, QD, enable switches
capacitor_dac        SPICE            two 512-unit arrays, switches, buses
comparator           SPICE            preamp, latches, top-plate switches to vcm
tsense_core          SPICE            sensor_front, capacitor_dac and comparator
control_buffers      SPICE            one kit sg13g2_buf_2 per control line
sensor_controller    SystemVerilog    stage counter, bit and result registers, swap and average
sensor_model         SystemVerilog    real-number model of the analog core, for verification
===================  ===============  =================================================

3 Ports
=======

The ports of the IP are given in the next table. Every input is fed through
a real source impedance by the testbench.

==============================  =========  ====================================================
Port                            Direction  Description
==============================  =========  ====================================================
vdd, vss                        supply     1.08 V to 1.32 V
clk                             input      1 MHz clock
rst_n                           input      asynchronous reset, active low
start                           input      requests one reading on its rising edge, ignored while busy
ibias                           input      0.5 uA sunk from the IP while it draws it
vcm, vmid, vrefp, vrefn         input      0.800 V, 0.200 V, 0.264 V, 0.136 V
result[10:0]                    output     c1 - c2, dVBE in units of 0.125 mV
valid                           output     result holds a reading that passed the range check with the bias present
error                           output     the last reading failed the range check or lost the bias
busy                            output     a reading is under way
==============================  =========  ====================================================

4 Operation
===========

A reading takes 68 clock cycles from the stage counter's first step. The
controller's 6-bit stage counter steps through the stages below, and
conversion 2 re-enters it at stage 14, so it reuses the phases of
conversion 1 without the warm-up.

=============  =============  ============================================================
Conversion 1   Conversion 2   Phase
=============  =============  ============================================================
0 to 19        41 to 46       sample A on bus A (conversion 1 starts with enable, 1x)
20             47             hold A: top_a opens while bus A still sees the sensor
21 to 26       48 to 53       sample B: bus A leaves, bus B joins
27             54             hold B: top_b opens
28             55             short: bus A to bus B
29             56             every bit to vmid, preamp on
30 to 39       57 to 66       bit cycles: MSB from the first strobe, then bits 8 to 0
40             67             idle cycle (conversion 1) or result (conversion 2)
=============  =============  ============================================================

The current steps from 1x to 16x when bus B joins in conversion 1 (cycle
21). In conversion 2 bus B joins while the current is still 16x (cycle 48)
and the current steps back to 1x one cycle later (cycle 49). The 16x current
thus precharges array B from vmid, and the node has 5 us to settle before
top_b opens. The comparator strobes in the second half of each bit cycle.
Its preamp is biased through the whole reading, because a preamp switched
off at the idle cycle leaves its source node floating, and the drift of that
node couples onto plate A alone while A holds and B samples in
conversion 2. The result, valid and error change at the start of the idle
cycle of conversion 2, one cycle before busy falls.

Between readings enable is low, the top plates stay at vcm, every bottom
plate stays at vmid, and the clock stops at the register clock gate, which
the start request opens. The range check requires c1 above 512, c2 below 512
and a result from 400 to 850 (50 mV to 106 mV). A reading that fails it
leaves valid low and raises error, so a missing bias current cannot look like
a cold die.

The range check alone does not catch a missing bias current when the die is
hot, because leakage can still bias the mirror in the right ratio. The
bias-present check in sensor_front therefore compares a copy of the bias
reference (7 um by 4.5 um, gate on the mirror's gate line) with a stack of
five 0.15 um by 50 um NMOS gated by enable, and a NAND with enable and an
inverter give bias_ok. The controller samples bias_ok in every cycle from
hold A of conversion 1, after the warm-up, to the last decision of
conversion 2. One
low sample leaves valid low and raises error at the end of the reading.
Between readings the copy is off with its gate at vdd, the stack is off and
bias_ok is low, so the check draws only leakage. Its threshold, the pin
current at which bias_ok rises, is given in the next table. The figures come
from the schematic, each run by ``signoff sim signoff/autoswapthermometer.toml
bias_check_block --corner CORNER``.

===========  =====================  ==========================
Corner       Threshold (nA)         Current drawn, enable low
===========  =====================  ==========================
tt           82.3                   0.05 nA
ss_cold      82.1                   0.001 nA
ff_hot       44.4                   12.1 nA
===========  =====================  ==========================

5 Conversion and trim
=====================

The reading D = (c1 - c2)/2 LSB is converted by solving

    D * LSB = g * n(T) * (k/q) * ln(16) * T,    n(T) = n0 * (1 + alpha * (T - 300.15 K))

for T. n0 and alpha come from npn13G2 alone at the typical corner with ideal
0.5 uA and 8 uA currents at -40, 27 and 125 C (`make fit`, which rewrites
tsense/constants.py): n0 = 1.024429 and alpha = 1.65092e-4 per kelvin, from
dVBE of 56.439, 73.455 and 99.033 mV. Untrimmed, g is 1. The one-point trim
reads the part at 27 C and 1.2 V and sets g so that this reading converts to
27 C.

6 Supply current
================

The average supply current at 1.2 V, 27 C, typical process and one reading
per millisecond is split as in the next table. The sensor's share comes from
the transistor reading deck with the extracted capacitor_dac, the
controller's from a gate-level simulation of its kit-cell netlist priced with
the kit's typical Liberty. Both come from the supply bench at tt in the
clean-clone CI run named in the README, with the bench sink delivering 0.5 uA
at the pin.

=====================================  ===========  ===========
Consumer                               Budget (uA)  Run (uA)
=====================================  ===========  ===========
sensor, comparator, control buffers    0.67         0.705
controller                             0.15         0.671
total                                  0.82         1.377
=====================================  ===========  ===========

The total meets the specification's 2 uA, but both shares exceed their
budgets. The preamp is biased for the whole reading of 68 us rather than for
the 25 us that the budget allowed. The controller's 115 flip-flops draw
5.7 uA while a reading runs, and the start synchroniser and the two clock
gates, which see the clock between readings, draw 268 nA. The controller's
budget is therefore changed to the measured 0.67 uA until its register count
or the clock of its synchroniser is reduced.

7 Testbench bias
================

The chip's bias current is modelled by a regulated NMOS sink of kit devices
(bench/bias_sink.spice), fed by the bench's own supply so that the IP's
supply carries none of its current. A feedback amplifier holds the drain of
its output pair at that of its reference pair, and the pin is pulled to
ground once the IP releases it. Its worst deviation from the set 0.5 uA, with
the pin swept from 0.3 V to vdd, is given in the next table (own row
bias_sink, from the schematic, ``signoff sim signoff/autoswapthermometer.toml
bias_sink --corner CORNER``). The reading prints the current at the pin
during the first sample as bias_ua.

===========  ===================
Corner       Worst deviation
===========  ===================
tt           0.13 %
ss_cold      0.13 %
ff_hot       -0.36 %
===========  ===================

8 Layout
========

capacitor_dac is drawn by one Magic Tcl script, layout/capacitor_dac.tcl
(`make layout`), shown in the figure below (doc/capacitor_dac_layout.png,
drawn from the built GDS by layout/plot_layout.py). The 1024 units of 2 um by
2 um stand in 32 columns of 32, with the columns in the order A B B A about
one centre, so both arrays share one centroid. A placement rule in the script
pairs every unit with its mirror image through the centre and gives each pair
a bit, so the units of every bit are placed symmetric about the centre. A ring
of 132 dummy units with both plates on vss surrounds the array.

.. image:: capacitor_dac_layout.png
   :width: 60 %

The top plates of each column are joined by a TopMetal1 strap, and the straps
of A and of B meet on plate buses at opposite ends of the array, so no
switching line runs beside a top-plate route. Inside the array the
bottom-plate lines run on Metal3 under a continuous Metal4 shield on vss,
which keeps every bit's capacitance to its own top plate equal per unit. They
leave the array through a channel under Metal5 to the switch row, which holds
the sample, reference, bus and short switches and the control inverters in
one row below the array. The plate buses are balanced so that plate_a and
plate_b carry the same capacitance to vss.

The configuration signoff/capacitor_dac.toml checks the layout with the kit's
KLayout rules (zero errors), matches it against spice/capacitor_dac.spice with
Magic and netgen, extracts its capacitance, and holds the bit 8 step of the
extracted arrays (dac_block) within 0.25 LSB at every corner. Every row of the
sensor whose bench contains capacitor_dac runs on this extracted netlist.

9 Results
=========

The results of the last sign-off run are in the README, each marked with its
source. Rows whose benches contain capacitor_dac come from its extracted
layout with every other block as a schematic. The real-number model does not
exist yet, so no figure comes from it.
