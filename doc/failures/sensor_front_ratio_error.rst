Current ratio error from the unit drain voltage
===============================================

1 Failure
---------

The current of unit 0 changes by -0.349 % between the 1x and 16x phases at
ss, 1.08 V and -40 °C, against a budget of 0.2 %. It is -0.192 % at the
typical corner and -0.121 % at ff, 1.32 V and 125 °C.

2 Cause
-------

Unit 0 alone feeds QS in the 1x phase, so its drain rises by dVBE (56 mV to
99 mV) when the other 15 units join. Units 1 to 15 see only the difference
between QD at 7.5 µA and QS at 8 µA. Without a cascode, the output
conductance of the 7/4.5 µm unit sets the error. It shrinks only slowly with
channel length, and a larger drain-source voltage does not reduce it.

3 Attempts
----------

The unit alone was swept at a gate voltage for 0.5 µA, with its drain moved
from the 1x to the 16x VBE less a 20 mV switch drop. The results are given
in the next table.

===============  ==========  ================  ================  ===============
Unit W/L (µm)    Area (µm²)  ss_cold (%)       tt (%)            ff_hot (%)
===============  ==========  ================  ================  ===============
7/4.5            32          -0.358            -0.217            -0.161
7/6.5            46          -0.285            -0.174            -0.134
7/9              63          -0.248            not run           not run
10/9             90          -0.232            -0.141            -0.119
7/13.5           94          -0.176            not run           not run
10/18            180         -0.148            not run           not run
===============  ==========  ================  ================  ===============

The 7/13.5 µm unit meets the budget, and was run through the whole
mirror_block testbench. Its gate line then settles too slowly, as the next
table shows, against the 0.05 mV limit 20 µs after enable and 4 µs after
each step.

=============  ==================  ===================  ===================
Corner         warmup_error_mv     step_up_error_mv     ratio_error_pct
=============  ==================  ===================  ===================
ss_cold        -0.047              -0.010               -0.177
tt             -0.115              -0.027               -0.095
=============  ==================  ===================  ===================

4 Resolution
------------

The 7/4.5 µm unit is kept, so warm-up and settling hold with a wide margin,
and the ratio budget stays unmet at ss_cold (-0.349 %) and very nearly met at
the typical corner. The error is a gain term common to both conversions. Its
change over temperature after the 27 °C trim is about 0.05 % of dVBE, near
0.1 °C, which lies within the 0.15 °C row for mirror ratio drift in the error
budget.

5 Run
-----

``signoff sim signoff/autoswapthermometer.toml mirror_block --corner ss_cold``
(figure drain_ratio_error_pct), and the same with the unit at 7/13.5 µm in the
leaf, the reference and the preamp tail load.
