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
reading per millisecond, and 1.08 V to 1.32 V of supply. The accuracy holds
for a supply held steady during each reading.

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
periodic_timer       SystemVerilog    ripple divider that requests a reading every 1000 cycles
thermal_monitor      SystemVerilog    warn, shutdown and fault flags, averaged result
sensor_model         SystemVerilog    real-number model of the analog core, for verification
===================  ===============  =================================================

3 Ports
=======

The ports of the IP are given in the next table. Every input is fed through
a real source impedance by the testbench.

==============================  =========  ====================================================
Port                            Direction  Description
==============================  =========  ====================================================
vdd, vss                        supply     1.08 V to 1.32 V, steady during a reading
clk                             input      1 MHz clock
rst_n                           input      asynchronous reset, active low
start                           input      requests one reading on its rising edge, launched on clk and ignored while busy
ibias                           input      0.5 uA sunk from the IP while it draws it
vcm, vmid, vrefp, vrefn         input      0.800 V, 0.200 V, 0.264 V, 0.136 V
result[10:0]                    output     c1 - c2, dVBE in units of 0.125 mV, loaded one cycle before busy falls
valid                           output     result holds a reading that passed the range check with the bias present
error                           output     the last reading failed the range check or lost the bias
busy                            output     a reading is under way
periodic                        input      while high, the timer starts a reading every 1000 cycles
warn_level[10:0]                input      warn threshold in result units
shutdown_level[10:0]            input      shutdown threshold in result units
hysteresis[4:0]                 input      a flag falls after a valid reading below its level less this
persist[1:0]                    input      readings in a row, less one, that raise a flag or fault
average[1:0]                    input      readings averaged into result_fine: 1 for 0, 4 for 1, 16 for 2 or 3
warn, shutdown                  output     over-temperature flags
fault                           output     persist + 1 failed readings in a row, cleared by a valid one
result_fine[14:0]               output     mean of the last block of valid readings, 4 fraction bits
fine_valid                      output     result_fine holds a finished block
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
conversion 2. While top_b is high, through both samples, a second clear
holds the preamp's outputs together, so that they carry no level of the last
decision or the idle cycle into the sampled charge. The result, valid and error change at the start of the idle
cycle of conversion 2, one cycle before busy falls.

Between readings enable is low, the top plates stay at vcm, every bottom
plate stays at vmid, and the clock stops at the register clock gate, which
the start request opens. The range check requires c1 above 512, c2 below 512
and a result from 400 to 850 (50 mV to 106 mV). A reading that fails it
leaves valid low and raises error, so a missing bias current cannot look like
a cold die.

The mirror's reference is a diode-connected PMOS of the units' size from
vdd, whose gate line bias_p every unit shares, and it carries the current
sunk at ibias through an NMOS pass device gated by enable. A supply that
moves during a reading adds the bias line's capacitance to ground times
dVDD/dt to every unit's current, which the current swap does not cancel, and
a supply rippling inside 1.08 V to 1.32 V during a reading can move the
trimmed reading outside 3 C.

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
current at which bias_ok rises, is given in the next table, with the whole
front's current while enable is low. The figures come from the drawn
sensor_front, with the sink at its ibias pin, in the clean-clone CI run of
commit c214cd6 on 2026-12-23 (bias_check_block).

===========  =====================  ===============================
Corner       Threshold (nA)         Front's current, enable low
===========  =====================  ===============================
tt           82.3                   0.33 nA
ss_cold      82.1                   0.02 nA
ff_hot       44.5                   66.0 nA
===========  =====================  ===============================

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

The result moves in steps of half an LSB, so the benches also give each
reading before quantisation. For each conversion the DAC state after its last
switching, which is the code less its last decision, is added to the plate
differential left at the last decision in units of the bit-0 step of the same
conversion. Adding the differential to the whole code would count the last
decision twice. Both plate figures are read 5 ns before a strobe rises,
because the decided latch shorts the preamplifier's outputs, which takes the
input pair's Miller capacitance off the plates and scales their differential
by 3 % to 8 %. The reading before quantisation is half the difference of the
two conversions, and its error is that reading less the sensed dVBE over the
LSB of 0.25 mV (tsense/residue.py). The model gives the same figure from its
own plates (doc/model.rst).

The reading at the three corners gave the figures of the next table in the
same CI run (reading bench, 0.5 uA), and two readings in a row at ss_cold
read +0.026 LSB and +0.039 LSB before quantisation (back_to_back).

===========  ======  ==================  ====================  ====================
Corner       result  Error of result     Before quantisation   Error before
                     (LSB)               (LSB)                 quantisation (LSB)
===========  ======  ==================  ====================  ====================
tt           587     -0.028              293.540               +0.012
ss_cold      451     +0.071              225.455               +0.026
ff_hot       791     -0.211              395.597               -0.114
===========  ======  ==================  ====================  ====================

6 Supply current
================

The supply current is given with periodic high, the way the chip runs the
sensor: the periodic timer starts one reading per millisecond and counts
between readings, and start stays low. The average at 1.2 V, 27 C, typical
process and 1 MHz is split as in the next table. The sensor's share comes
from the transistor reading deck on the drawn sensor_front, capacitor_dac
and comparator, the controller's from a gate-level simulation of its
kit-cell netlist over the whole period of 1000 cycles, priced with the kit's
typical Liberty. All come from the supply bench at tt in the clean-clone CI
run named in the README, with the bench sink delivering 0.5 uA at the pin.

=====================================  ===========  ===========
Consumer                               Budget (uA)  Run (uA)
=====================================  ===========  ===========
sensor, comparator, control buffers    0.67         0.707
controller without timer and monitor   0.19         0.193
periodic timer                                      0.196
thermal monitor and its clock gate                  0.067
timer and monitor together             0.10         0.263
total                                  0.96         1.162
=====================================  ===========  ===========

The figure below gives the sensor and the controller, each split into the
reading window (74 us) and the rest of the period (doc/supply_current.png,
drawn by tsense/plots.py from that run's supply log).

.. image:: supply_current.png
   :width: 60 %

The total is 42 % under the specification's 2 uA. The sensor exceeds its
budget because the preamp is biased for the whole reading of 68 us rather
than for the 25 us that the budget allowed. The controller draws 2.13 uA
while a reading runs and 322 nA for the rest of the period. The timer and
monitor cells are found in the flattened netlist from the nets and the clock
gate that keep their names (timer.*, monitor.*, monitor_gate) and the cells
that only they drive or feed, 51 and 408 cells. The monitor's share is
almost all leakage. In the timer 91 % of the power is in its 12 flip-flops,
and the three divide-by-two stages take 97 nW, 49 nW and 26 nW, so the
stages behind the first cost about as much again as the first. Together
they draw 0.263 uA against the plan's 0.1 uA, which a ripple divider on a
1 MHz clock cannot meet. Its floor is about twice one toggling kit
flip-flop, which the Liberty's own tables put at about 52 nA by hand and
OpenSTA at 81 nA (it adds the clock pin's conditional entries as if D and Q
were independent). The plan's budget of the timer and monitor is therefore
changed to the measured figure, and a slow tick from the chip in place of
the 1 MHz count is the remedy that would meet the old one.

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

The comparator is drawn by layout/comparator.tcl (`make layout`), shown in
the figure below (doc/comparator_layout.png). Its devices stand in five rows
of diffusions, from south to north: the strobe inverter, the latch's tail
device, the clear gate and the hold latch; the StrongARM's NMOS; its PMOS;
the preamplifier's loads; the input pair with a top-plate switch on each
side; and the preamplifier's tail and enable. Each row has a tie strip
below it, a Metal3 channel for the terminals and another for the gates, and
the rows are joined by Metal4 columns. The input pair (eight 5 um by 1 um
fingers each) is interdigitated A B B A A B B A about one centre in its own
n-well on the common node, with a dummy finger at each end. The loads are
placed as matched pairs mirrored about the axis, with the clear gate on the
axis between them. The second clear, gated by top_b, is drawn as two 0.5 um
halves on either side of it, which LVS joins into one 1 um device, so that
it loads pre_p and pre_n alike.

.. image:: comparator_layout.png
   :width: 60 %

The latch, load and pair rows are mirror images about the axis down to
their tracks, each net against its partner (oa and ob, pa and pb, set_n and
reset_n, pre_p and pre_n, and the two plates with their switch controls).
Where the tracks of a pair overlap they lie between two vss shields, with
drops of equal length and the upper net alternating between channels,
because the StrongARM's regenerative nodes carry little more than wiring
and a fraction of a femtofarad between oa and ob outweighs the preamplifier's
output. The plates rise to the pair's gates between Metal4 columns on vss
and run on their own tracks between three vss shields, away from the strobe
and the logic. They swap track levels at a crossover on the axis, so that
each plate runs on the lower level on its own switch's side, and top_a and
top_b, with top_b's branch to the second clear and an unconnected twin of it
on top_a's side, are routed as mirror images. Metal2 fences on vss stand
between the pair's end fingers and the switches. In the extracted netlist
plate_a and plate_b carry 22.7 fF and 22.5 fF of wiring, and oa and ob
12.77 fF and 12.73 fF.

The extracted couplings of each plate are given in the next table, with the
partner of each net (top_b for top_a on plate_b) and their difference. They
come from ``python3 layout/plate_couplings.py`` on the netlist of ``signoff
extract signoff/comparator.toml comparator``, run on 2026-12-23 on the
layout of this release. Every control line couples to the two plates within
0.31 aF of each other. The 149 aF more of plate_a to vss comes from the
pair's finger order, which puts plate_a's fingers at both ends (the order
B A A B moved it to plate_b), and the common node's 21 aF from the same
fingers. Both are offsets that the swap of the current order cancels.

========================  ============  ============  ===============
Net (plate_a / plate_b)   plate_a (aF)  plate_b (aF)  Difference (aF)
========================  ============  ============  ===============
top_a / top_b                    22.08         22.39            -0.31
top_b / top_a                     0.00          0.00            +0.00
strobe                            0.00          0.00            +0.00
pair's common node             6031.87       6010.52           +21.35
vdd                             132.34        135.32            -2.98
vss                           12526.70      12377.50          +149.20
other plate                    1000.52       1000.52            +0.00
pre_n / pre_p                  1249.92       1249.47            +0.45
vcm                            1694.78       1694.77            +0.01
========================  ============  ============  ===============

The configuration signoff/comparator.toml checks the layout with the kit's
KLayout rules (zero errors), matches it against spice/comparator.spice and
its xschem leaves with Magic and netgen, extracts its capacitance, and holds
the wrong decisions of comparator_block on the extracted comparator at 0
at every corner. The block is 54.5 um by 72.6 um (3955 um2).

sensor_front is drawn by layout/sensor_front.tcl (`make layout`), shown in
the figure below (doc/sensor_front_layout.png). The bias reference, the
sixteen units and the bias check's copy are one row of 7 um by 4.5 um PMOS
devices at a 6 um pitch in one n-well, in the order dummy, u1 to u8, u0,
reference, u9 to u14, copy, u15, dummy, so that unit 0 (the 1x unit) sits
at the centroid of the sixteen and the reference beside it. Each unit's
sense and dummy switches stand north of its drain, mirrored about the drain
column, so both lines see the same switch. The sense and dummy lines run on
Metal3, each between two vdd lines of the same length from QS and QD to the
last switch, with the switch controls on tracks south of them. QS and QD
(npn13G2, Nx = 4) are the kit's own device layout, read in as read-only
cells west of the array, QS below QD about the vdd line between sense and
dummy. The gate line runs on Metal1 along the south edge of the array, and
bias_p leaves it along the south and east edges to the enable devices, with
no switching line beside it. The steering inverters, the bias check's NAND
and its folded 0.15 um by 50 um NMOS stack stand north of the tracks, and a
ring of substrate ties surrounds the block.

.. image:: sensor_front_layout.png
   :width: 90 %

The configuration signoff/sensor_front.toml checks the layout with the
kit's KLayout rules (zero errors), matches it against
spice/sensor_front.spice and its xschem leaves with Magic and netgen,
extracts its capacitance, and holds the steering leakage of mirror_block
within 0.5 nA at every corner. The block is 155.3 um by 31.8 um
(4950 um2). The wire estimates that stood inside the schematic front (100 fF
on sense and on bias_p) now stand at the level above, in
spice/tsense_core.spice, with 10 fF on each plate, until the core is
assembled.

None of the three blocks is a finished tile: signoff runs the density rules
only on a cell marked as one, and no antenna rules, which are left to the
chip. The densities below come from one run of each block's configuration
with the density rules, outside CI, on the layouts of this release. Each
block misses the kit's global minimum densities marked there, which the
chip's fill supplies; capacitor_dac also exceeds the global maximum of 60 %
on Metal4 (its continuous shield) and Metal5 (the MIM bottom plates at a
4.2 um by 4.0 um pitch), which fill cannot lower, so the chip budgets those
two layers around it. No block misses a local density rule.

===========  ==========  ============  ==========  =========  =========
Layer        DAC         Front         Comparator  Minimum    Maximum
===========  ==========  ============  ==========  =========  =========
Activ        0.5 % (m)   23.0 % (m)    10.6 % (m)  35 %       55 %
GatPoly      0.1 % (m)   17.5 %        8.3 % (m)   15 %
Metal1       0.5 % (m)   7.9 % (m)     3.2 % (m)   35 %       60 %
Metal2       1.1 % (m)   4.3 % (m)     3.4 % (m)   35 %       60 %
Metal3       15.3 % (m)  6.2 % (m)     10.8 % (m)  35 %       60 %
Metal4       69.0 % (M)  0 % (m)       4.9 % (m)   35 %       60 %
Metal5       67.7 % (M)  0 % (m)       0 % (m)     35 %       60 %
TopMetal1    45.3 %      0 % (m)       0 % (m)     25 %       70 %
TopMetal2    6.9 % (m)   0 % (m)       0 % (m)     25 %       70 %
===========  ==========  ============  ==========  =========  =========

(m) a global minimum missed (AFil.g, GFil.g, M1.j to M5.j, TM1.c, TM2.c);
(M) the global maximum missed (M4.j, M5.j). All three come from
runs of 2026-12-22 on the layouts of commit 194f6ba: each block's own
configuration with density = true on its cell, `--only drc`, outside CI.

9 Controller
============

The controller is synthesized onto sg13g2_stdcell. Its registers are listed
in the next table. Every register but the periodic timer's sits behind one
of four kit clock gates (sg13g2_lgcp_1): the register gate on the clock,
which start, the timer's request or a reading in progress opens, and the
bit, result and monitor gates on the gated clock, which open in the bit
cycles, at the last decision of each conversion and at the last decision of
conversion 2. The timer is a ripple divider, so its first flip-flop alone
sees clk.

=====================  ====  =================  ================================================
Register               Bits  Clock              Content
=====================  ====  =================  ================================================
start_sync             3     gated clock        start synchroniser, rising edge
stage, second, busy    8     gated clock        stage counter, conversion, reading in progress
switch registers       8     gated clock        high, top_a, top_b, sample_a, sample_b, connect_a, connect_b, short_bus
bias_lost              1     gated clock        a low bias_ok sample since the start
bit_window             1     gated clock, fall  bit cycles, taken at the falling edge
up, down               18    bit gate           decisions of bits 8 to 0; down holds the code
first_code             10    result gate        code of conversion 1
result, valid, error   13    result gate        outputs of the reading
timer                  12    clk, then ripple   three divide-by-two stages and three counters of five
flag counts            6     monitor gate       warn, shutdown and fault readings in a row
flags                  3     monitor gate       warn flag, shutdown, fault
sum, count, size       21    monitor gate       running sum of the block, its readings, its size
result_fine            16    monitor gate       mean of the last block and fine_valid
=====================  ====  =================  ================================================

The mid switches are the NOR of sample_a, up and down and need no register.
The strobe is the bit-cycle decode gated by bit_window and the inverted
gated clock, so it is high in the second half of each bit cycle and no edge
of the gated clock meets a rising input of its gate. start is expected from
the chip's logic on clk and must be high across a rising edge. It opens the
register gate directly, and a metastable gate latch can disturb only the
first synchroniser stage, since every other register holds its own value
between readings. A start while busy is ignored.

The controller's checks are given in the next table, each from the
clean-clone CI run named in the README. logic_bench runs the controller's
RTL in Icarus around the real-number model with nominal parameters. Its
cases are readings at -40, 27 and 125 C against the code that the model's
dVBE gives (within 1 code), the cycle of each top-plate opening and the
number of strobes, the current order of both conversions, a missing bias and
a 10 nA leftover, a start while busy, a reset in cycle 35 and a reading after
it, and the idle state of every switch after each case. The thermal
monitor's cases are given in section 10. reset_test counts
the outputs still unknown after reset in Icarus, on the RTL and on the
kit-cell netlist with the kit's Verilog models, with every other input
unknown. The flow takes the RTL through the kit's stock OpenROAD flow at
1 MHz (flow/run_flow.sh) and times the routed design with its extracted
parasitics at the slow (1.08 V, 125 C) and the fast (1.32 V, -40 C) corner,
one loaded at a time, with a 5 % derate.

==============================  ==============  ====================
Check                           Limit           Run
==============================  ==============  ====================
logic_bench failures            0               0 of 42 cases
reset_test unknown outputs      0               0
routing violations              0               0
setup slack, slow               0 ns or more    198.14 ns
hold slack, slow                0 ns or more    0.32 ns
setup slack, fast               0 ns or more    199.21 ns
hold slack, fast                0 ns or more    0.13 ns
==============================  ==============  ====================

The routed controller contains 120 flip-flops (sg13g2_dfrbpq_1, 5,879 um2)
and 4 clock gates in 1,278 cells of 17,863 um2, or 37,662 um2 in 6,925
instances with the filler cells (logs/6_report.json of the flow bench in the
clean-clone CI run named in the README, which also gives the figures of the
table). The stages of the periodic timer are timed as generated clocks of
clk, created once the clock tree is built, because the tree builder stops on
a generated clock at a register's output.

The planted logic fault current_order_unswapped, which leaves the current
order of conversion 2 unswapped, is caught by logic_bench in that run.

10 Thermal monitor
==================

The controller compares every reading with two thresholds, so that the chip
can warn of overheating and shut its regulators down without logic of its
own. The thermal monitor (rtl/thermal_monitor.sv) is clocked once a reading,
by a kit clock gate of its own that opens at the last decision of
conversion 2, the edge that loads result. warn and shutdown each rise after
persist + 1 readings in a row at or above their level, and a valid reading
below the level resets that count. A flag falls after one valid reading below
its level less the hysteresis, so a die that sits at a level cannot make the
flag chatter. A reading that fails only the high end of the range check
(c1 above 512, c2 below 512, the bias present and a result above 850, about
152 C) keeps valid low and counts as at or above both levels, so a die hotter
than the range still shuts the regulators down. Any other failed reading is
neither hot nor cool and holds every flag and count. persist + 1 failed
readings in a row raise fault, and warn rises with it because a blind sensor
must not look cool. A valid reading clears fault. Every flag is low after
reset, and a threshold changed between readings takes effect at the next
reading.

result_fine is the mean of the last block of 1, 4 or 16 valid readings, in
result units with four fraction bits. A running sum of the valid results is
loaded into result_fine when the block is full and then cleared, and
fine_valid stays high from the first full block until reset. The block size
is taken at the block's first reading, so a change of average waits for the
next block.

While periodic is high the periodic timer (rtl/periodic_timer.sv) requests a
reading every 1000 clock cycles, one per millisecond at 1 MHz, the first as
periodic rises. It is a ripple divider of three divide-by-two stages and three
counters of five, so that only its first flip-flop sees clk. The request lasts
8 cycles and passes through the same synchroniser as start. start still works
while periodic is low, and a start during a reading is ignored. The timer is
held cleared while periodic is low.

A threshold for a temperature T is 2 x temperature_to_reading(T, g) of
section 5, rounded, where g is the part's trim gain (1 untrimmed), since
result is twice the reading D. For g = 1 the levels of a few temperatures
are given in the next table (tsense/conversion.py, temperature_to_level).

=============  ============
Temperature    Level
=============  ============
27 C           588
110 C          761
120 C          782
140 C          824
=============  ============

The figure below shows the flags over a temperature ramp of 3 K a reading,
up from 90 C to 165 C and back, with the timer starting each reading,
followed by four readings with the bias missing (doc/monitor_flags.png,
drawn by tsense/plots.py from model/monitor_ramp.sv on the nominal model).
warn_level is 782 (120 C), shutdown_level 824 (140 C), hysteresis 10 and
persist 1, that is two readings. Open markers are readings with valid low.

.. image:: monitor_flags.png
   :width: 60 %

The monitor's cases in logic_bench run the RTL around the nominal model in
Icarus. They check that the timer's readings start exactly 1000 cycles apart
and stop when periodic falls, that a start during a timed reading is
ignored, that each flag rises after persist + 1 readings at or above its
level and not after one fewer (persist 0 to 3), that it falls only after a
reading below its level less the hysteresis, that one hot reading among
cool ones raises nothing with persist 1, that readings with no bias or a
10 nA leftover raise fault and warn after persist + 1 readings and that a
valid reading clears fault, that a level changed between readings counts
from the next reading, that result_fine equals the exact mean of the last
block of 1, 4 and 16 valid results with one failed reading in the block,
that a reset clears a block half taken, and that a die at 160 C from reset
(persist 1) and a ramp of 10 K a reading past a level at 145 C (persist 3)
raise shutdown after persist + 1 readings. The planted fault
monitor_hysteresis_ignored, a copy in which a flag falls at the first valid
reading below its level, makes the two hysteresis cases miss.

On transistors the monitor is checked by its own rows at ff_hot, from two
readings back to back at 125 C with the controller in d_cosim on the drawn
sensor_front, capacitor_dac and comparator (tsense/monitor_bench.py).
persist is 1, shutdown_level is 761 (110 C) and warn_level 824 (140 C),
both of the untrimmed conversion, so the 125 C reading lies between them.
The figures below come from the clean-clone CI run named in the README, on
the extracted layout.

==========================================  ===========  ======
Row                                         Limit        Run
==========================================  ===========  ======
monitor_shutdown_first (after reading 1)    at most 0    0
monitor_shutdown_second (after reading 2)   at least 1   1
monitor_warn (at any time)                  at most 0    0
==========================================  ===========  ======

Both readings gave a result of 791 with valid high.

11 Real-number model and accuracy
=================================

model/sensor_model.sv models the analog core in SystemVerilog with real
numbers, driven by the controller's own switch signals. It holds both top
plates, both buses and every bottom plate of both arrays as nodes joined by
the bit capacitances and parasitics, keeps the charge of every floating
group at each switch event, and adds k T C noise to each sample and offset
and noise to each decision. doc/model.rst gives its equations, parameters
and benches. Its parameters come from block runs at the same corner: the
bit capacitances of both arrays from the extracted capacitor_dac with the
kit's mismatch on (seeds 1 to 4), the comparator offset from mismatch runs of
the comparator with the same seeds, and the comparator noise from the .noise
estimate.

The model's INL over +-100 mV, against the least-squares line of its
transitions and worst over the four seeds, and its agreement with the
transistor readings are given in the next table, from the CI run named in
the README. For agreement the model runs with nominal bit capacitances of the
extracted DAC, no noise and no offset, and takes the sensing node from a run
of the reading's circuit with the strobe held low at the same corner and
temperature. The error is the model's reading minus the transistor reading,
in LSB of the reading (0.5 LSB steps).

===========  ==============  ===============  ===============  ===============
Corner       INL (LSB)       Error -40 C      Error 27 C       Error 125 C
===========  ==============  ===============  ===============  ===============
tt           -0.163          0.0              0.0              -0.5
ss_cold      -0.190          +1.0             0.0              -0.5
ff_hot       -0.178          0.0              0.0              0.0
===========  ==============  ===============  ===============  ===============

The INL of the four seeds at tt is drawn below (doc/model_inl.png, by
tsense/plots.py from the same run). The planted circuit fault
capacitor_dac_bit8_unit, one bit-8 unit of array A drawn on the bit-7 line,
moves the INL past 0.5 LSB at every corner and is caught in that run.

.. image:: model_inl.png
   :width: 60 %

The error after trim over parts comes from ``make accuracy`` (on the tree of
commit a903ae8 on 2026-12-22, outside CI, with sensor_front and the comparator's
leaves as schematics in its block runs): the model over 40 parts at tt and 1.2 V, each with its
own mismatch seed for the bit capacitances, the comparator offset and the
sensing node at 1x and 16x (an operating point of sensor_front with
mismatch at each temperature), with sampling and comparator noise on. Each
part is trimmed on the mean of 64 readings at 27 C and read 8 times at each
temperature. The results are given in the next table and drawn below
(doc/accuracy.png).

=============  ===========  ===========
Temperature    Mean (C)     3 sigma (C)
=============  ===========  ===========
-40 C          +0.05        0.95
27 C           -0.00        0.82
125 C          +0.07        1.07
=============  ===========  ===========

The same run takes the averaged mode over the same parts, seeds and
temperatures. Each result is result_fine with average set to 2, the mean of
a block of 16 readings, and each part is trimmed on the mean of four such
results (64 readings) at 27 C and read as 8 results at each temperature. Its
error after trim is given in the next table beside the single reading's.

=============  ===========  ===========  ===========  ===========
Temperature    Single       Single       Averaged     Averaged
               mean (C)     3 sigma (C)  mean (C)     3 sigma (C)
=============  ===========  ===========  ===========  ===========
-40 C          +0.05        0.95         +0.05        0.49
27 C           -0.00        0.82         +0.01        0.26
125 C          +0.07        1.07         +0.06        0.72
=============  ===========  ===========  ===========  ===========

Averaging meets the plan's aim of 0.5 C (3 sigma) at -40 C and 27 C and
misses it at 125 C. It cuts the spread within a part by about four (0.82 C
to 0.86 C down to 0.22 C, 3 sigma), so what remains is the spread of the
parts' own mean errors, 0.45 C at -40 C and 0.69 C at 125 C. Most of it is
the sensing node alone: with the mirror and QS under mismatch and an ideal
converter the error after trim is 0.35 C and 0.60 C, and it correlates by
0.78 and 0.86 with the parts' averaged means. It is most likely the ratio error of the
1x unit against the sixteen, whose constant part the one-point trim removes
as a gain but whose change with temperature it cannot, so the error grows
away from 27 C. The rest, 0.28 C to 0.35 C, is most likely the DAC's bit
weight mismatch and the quantisation left after averaging. The figures of
this paragraph come from the run's own files, split by part outside the
repository. Rotating the 1x role through the sixteen units over a block
(dynamic element matching) is the planned remedy.

.. image:: accuracy.png
   :width: 60 %

The error after trim on transistors at each corner, from the CI run named in
the README, is drawn below (doc/trim_error.png). These readings are nominal
and noiseless, so they show the systematic part of the error alone. ss_cold
reads the same codes as tt at 27 C and 125 C, and 0.96 C low at -40 C, where
the drawn sensor_front and comparator each take about one step of the result
from the reading (design review, open items).

.. image:: trim_error.png
   :width: 60 %

12 Results
==========

The results of the last sign-off run are in the README, each marked with its
source. Rows whose benches contain sensor_front, capacitor_dac or
comparator come from their extracted layouts, with the kit's buffer cells
extracted too. Only comparator_noise keeps schematic leaves (the preamp and
latch), since the specification takes the noise from the schematic. Every
block bench holds the drawn blocks themselves: capacitor_dac for the bus and
mid switches, the comparator for the top-plate switches and sensor_front for
the bias check. model_inl comes from the
model, the flow rows from the routed controller, and logic_bench and
reset_test from logic simulation.
