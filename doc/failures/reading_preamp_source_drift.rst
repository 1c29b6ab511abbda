Reading 1.33 LSB high at tt from a drifting preamp source node
===============================================================

1 What failed
-------------

The reading at tt printed ``result_code = 590`` (``reading_lsb = 295``)
against ``dvbe_sensed_mv = 73.418`` (293.67 LSB), so
``conversion_error_lsb = +1.33`` against the specification's ±1 LSB. The
two codes were 805 and 215. Taken about their common offset of -2 LSB they
give ±295 LSB, so the error was in the difference of the conversions and not
in an offset that the swap removes.

2 Cause
-------

From hold A (stage 20) to hold B (stage 27) plate_a floats while top_b still
holds plate_b at vcm. Any drift that couples onto both top plates is then
sampled by array A alone. The charge held on plate_a was tracked as
plate_a - 0.938 × bus_a (0.938 is the share of a bottom-plate step that
reaches the floating plate), which stays constant whatever the floating
bottom plates do. The table below gives its change over that window together with
the change of the preamp's source node (the input pair's common source and
n-well).

========================  ============  ============
Window, stage 20 to 27    Conversion 1  Conversion 2
========================  ============  ============
held charge on plate_a    -0.04 mV      -0.81 mV
preamp source node        +1.2 mV       -25 mV
========================  ============  ============

The ratio of the two, about 3 %, is the pair's gate capacitance against the
plate's total. The preamp is switched off at the idle cycle, seven cycles
before hold A of conversion 2. Its source node is then left floating, near
0.92 V once the plates return to vcm, and relaxes through the subthreshold
input pair for tens of microseconds. In conversion 1 the preamp has been off
since reset and the node has settled. The difference of 0.77 mV made
conversion 2 about 3.3 plate LSB more negative, which is +1.6 LSB in the
reading before quantization.

The current step and the switch edges were not the cause. The sensed dVBE
agrees to 0.1 µV between the two conversions, the sensing node is settled at
both top-plate openings, and the charge injected by top_a is the same in
both conversions (the held charge steps by +0.09 mV as top_a opens in
each).

3 Fix
-----

The controller now holds preamp_on high for the whole reading, from the
first stage to the result. The preamp's nodes are then driven and static
through both hold windows. A first trial tied the preamp enable to vdd inside
the comparator, which gave the same figures but left the controller's
preamp_on unused. The preamp's 1.5 µA now flows for the whole 68 µs reading
instead of the bit cycles alone, which adds at most 0.07 µA to the average
supply current at one reading per millisecond.

With the preamp biased the held charge on plate_a changes by -0.10 mV in
conversion 1 and -0.11 mV in conversion 2 over the same window. Nearly all
of it is a step when array B joins the sensing node, coupled through the
biased pair, and it is equal in both conversions.

4 Run
-----

``signoff sim signoff/autoswapthermometer.toml reading --corner CORNER
--samples 0`` printed the following figures with the fix in the comparator.
With the fix in the controller the tt run printed the same code and a
conversion error of +0.331 LSB.

=======  ===========  ==============  ====================
Corner   result_code  dvbe_sensed_mv  conversion_error_lsb
=======  ===========  ==============  ====================
tt       588          73.417          +0.33
ss_cold  451          56.385          -0.04
ff_hot   790          98.711          +0.16
=======  ===========  ==============  ====================

The probes saved plate_a, plate_b, the sensing node, both buses and the
preamp's internal nodes from the run deck at tt. comparator_block at tt
still prints ``failures = 0`` and ``kickback_mv = 0.0125``. The supply bench
was not rerun with the fix.
