Comparator preamplifier gain below ten at ff_hot
================================================

1 Failure
---------

The first preamplifier sizing used diode loads of 4.4/8 um and cross-coupled
loads of 3.6/8 um. Its low-frequency gain was 9.7 at tt and 7.0 at ff, 1.32 V
and 125 C, against the required ten. Its input-referred noise from .noise was
69 uV at tt and 93 uV at ff_hot, integrated to 1 GHz, which left almost no
margin to the specification's 100 uV.

2 Cause
-------

The loads ran at nearly the same gm/Id as the weak-inversion input pair, so
they added as much noise as the pair itself. A cross-to-diode ratio of 0.82
gave too little positive feedback once the hot corner lowered the pair's
gm relative to the loads.

3 Fix
-----

The loads were made 2/10 um (diode) and 1.75/10 um (cross), a ratio of 0.875.
The lower gm/Id of the loads cuts their noise, and the gain is 18.8 to 21.2 at
the three corners. The output common mode rises to 0.21 V at ff_hot, which
still leaves the input pair in saturation at an input common mode of 0.2 V.

4 Run
-----

Operating point, AC and .noise runs of the preamplifier with the StrongARM as
its load at tt, ss_cold and ff_hot, input common mode 0.2 V to 0.6 V. The
comparator_noise bench now prints the gain and the noise of the fixed design.
