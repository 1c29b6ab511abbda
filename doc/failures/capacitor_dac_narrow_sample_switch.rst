Sampling fails at ss, -40 C with a 0.5 um switch PMOS
=====================================================

1 What failed
-------------

With the switch PMOS narrowed to 0.5 um to cut junction leakage into the
sensing node, dac_block at ss_cold printed ``pcds_error_lsb = 2.71`` and
``sample_a_error_uv = -470``. Array A had not reached VBE1 (0.70 V) when its
top plate opened, 1 us after sampling began.

2 Cause
-------

Near 0.7 V at ss, 1.08 V, -40 C the NMOS of a gate has 0.38 V of gate drive
against a threshold of 0.60 V, so only the PMOS conducts, with 0.10 V of
overdrive (threshold 0.60 V). A 0.5 um PMOS then gives about 28 kOhm, and
the sample and bus switches in series with the 10 kOhm source no longer
settle 3.3 pF within the phase.

3 Fix
-----

The PMOS stays at 1.0 um. With it the same run prints
``pcds_error_lsb = 0.015`` and ``sample_a_error_uv = -3.9``. The leakage that
the narrower device would have cut is described in the note on leakage into
the sensing node. Once the bench's sampling phases matched the 6 us windows
of a reading, the sample PMOS went to 0.15 um and the bus PMOS to 0.5 um, as
that note records.

4 Run
-----

``signoff sim signoff/autoswapthermometer.toml dac_block --corner ss_cold``
with M4 of transmission_gate at w=0.5u.
