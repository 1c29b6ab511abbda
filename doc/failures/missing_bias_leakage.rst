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

Not fixed yet. The range check alone cannot tell a starved mirror from a
hot die. A bias-present check is needed, for example a comparison of the
reference current with a fraction of its nominal value whose output the
controller requires before it raises valid. The row stays at every corner
and stands in signoff/pending with its figures.

4 Run
-----

``signoff run signoff/autoswapthermometer.toml`` in the CI run on a clean
clone (reading bench with bias_current = 0 at tt, ss_cold and ff_hot).
