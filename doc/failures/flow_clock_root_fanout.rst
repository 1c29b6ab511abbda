Clock tree root over the fanout limit
=====================================

1 What failed
-------------

The first routed controller closed its slack rows, but the root buffer of
the gated clock (clkbuf_0_gated_clk, an sg13g2_buf_8) drove 16 leaf buffers
against the Liberty fanout limit of 8, at both the slow and the fast corner.

2 Cause
-------

The tree builder placed buffers 100 um apart (CTS_BUF_DISTANCE). The
controller's registers span about 130 um, so every level of the H-tree
between the root and its 16 leaf clusters of seven registers was shorter than
that distance, and no buffer was placed on it. The root then drove all 16
leaf buffers directly. The cluster size of 8 bounds only the leaves.

3 Fix
-----

CTS_BUF_DISTANCE is 50 um. The tree then has buffers on its inner levels
and no pin of the routed controller is over a slew, capacitance or fanout
limit. The flow bench prints these pins as electrical_violations_slow and
electrical_violations_fast, and own rows hold both at zero.

4 Run
-----

``signoff sim signoff/autoswapthermometer.toml flow --corner tt`` then
printed route_violations = 0, setup_slack_slow_ns = 199.4779,
hold_slack_slow_ns = 0.2926, setup_slack_fast_ns = 199.7811,
hold_slack_fast_ns = 0.1218 and zero electrical violations at both corners.
