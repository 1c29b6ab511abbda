Missing bias current read as a plausible temperature when hot
=============================================================

1 What failed
-------------

The own row missing_bias reads with the bench's bias current set to zero and
requires the controller's error flag. At tt the reading fails the range
check as intended (result 1365, error 1). At ff_hot it gave a valid reading,
result 762 with 95.3 mV sensed, about 20 C below the die's 125 C. At ss_cold
the run stopped with 'timestep too small' at QS and gave no figure.

2 Cause
-------

With no bias current the sink NMOS of the bench is off, but at ff and 125 C
its leakage, and that of the enable switch, still pulls the mirror's gate
line a little below vdd. Every unit then carries a leakage-level current in
the same ratio, so the two base-emitter voltages still differ by nearly
dVBE, and the range check, which only looks at the codes, passes it. In the
cold the same nanoampere currents leave QS so stiff that ngspice stops, the
trap that the self-heating finding of the design review also met.

3 Fix
-----

A bias-present check (bias_check, in sensor_front) compares a copy of the
bias reference, gated by the mirror's own gate line, with a stack of five
0.15 um by 50 um NMOS switched on by enable. Its output bias_ok rises above
82 nA of pin current at tt and ss_cold and above 44 nA at ff_hot. It leaves
tsense_core through a kit buffer, and the controller raises valid only if
bias_ok was high at every clock edge from hold A of conversion 1 to the end
of conversion 2. The bench now sinks the pin through a regulated sink, so
the rows are set by the current at the pin (0 and 10 nA), and a reading at
0.4 uA must stay valid. At ff_hot with no bias the codes still pass the range
check (code 641), and only the check raises error. The ss_cold stall did
not recur with the new sink and check; it is described in its own note.

The readings are given in the next table. Every figure comes from the
schematic.

=======  =========  =========  ============  =====  =====  ======  ================
Corner   Set (uA)   bias_ua    bias_present  valid  error  result  conversion error
=======  =========  =========  ============  =====  =====  ======  ================
tt       0.5        0.4998     1             1      0      586     -0.57 LSB
tt       0.4        0.3997     1             1      0      586     -0.52 LSB
tt       0.01       0.0094     0             0      1      805     (not a reading)
tt       0          -0.0004    0             0      1      1707    (not a reading)
ss_cold  0.5        0.5001     1             1      0      451     0.09 LSB
ss_cold  0.4        0.3999     1             1      0      450     -0.35 LSB
ss_cold  0.01       0.0097     0             0      1      776     (not a reading)
ss_cold  0          -0.0002    0             0      1      1195    (not a reading)
ff_hot   0.5        0.4974     1             1      0      792     0.24 LSB
ff_hot   0.4        0.3982     1             1      0      792     0.36 LSB
ff_hot   0.01       0.0105     0             0      1      820     (not a reading)
ff_hot   0          0.0016     0             0      1      641     (not a reading)
=======  =========  =========  ============  =====  =====  ======  ================

4 Run
-----

The fault was found in the CI run on a clean clone (reading bench with
bias_current = 0 at tt, ss_cold and ff_hot). The closing runs were
``signoff sim signoff/autoswapthermometer.toml reading --corner CORNER
--samples 0 --at bias_current=VALUE``, one for each line of the table, and
``signoff sim signoff/autoswapthermometer.toml bias_check_block --corner
CORNER`` for the thresholds. The own rows missing_bias, missing_bias_check,
bias_low_valid and bias_threshold are met at every corner.
