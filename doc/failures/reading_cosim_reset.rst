Cosimulated controller never reset in the reading decks
=======================================================

1 What failed
-------------

The switch waveforms of the reading deck at tt were compared for the
controller before and after its power rework. With the earlier controller
every switch was off from power-up until the first gated clock edge of the
reading at 3.5 us, so both top plates and every bottom plate floated, and
the mid switches stayed off until the first to-vmid stage at 32.5 us. That
run printed ``result_code = 586`` and ``conversion_error_lsb = -0.6158``.

2 Cause
-------

The harness held rst_n low from time zero. Verilator, which runs the
controller in d_cosim, applies an asynchronous reset only on a falling edge
of rst_n, and there was none, so every register started at zero instead of
in the idle state. Nothing loaded the registers until the register gate
first opened. Conversion 1 then began from a state that a reset part never
reaches, and the plate difference at each of its strobes differed by about
0.17 mV from a run with the reset applied. Conversion 2 differed by less
than 5 uV.

3 Fix
-----

rst_n now rises with the supply and falls 0.1 us after the ramp (0.6 us),
and is released at 1 us as before. The reading deck, the supply bench and
the settling bench share the harness. The reading's timing is unchanged.

4 Run
-----

The tt reading deck was run with rst_n from the fixed harness, once with
each controller, saving every control line at the buffer inputs. Both
printed ``result_code = 587``, ``dvbe_sensed_mv = 73.4039`` and
``conversion_error_lsb = -0.1158``. Their 198 switch edges agree within
0.2 ns, except that mid rises at power-up in the reworked controller (where
it is decoded from registers that are all low) and at the reset in the
earlier one. The plate differences at all 20 strobes agree within 2.5 uV.

The reading deck was then run at each corner with the reworked controller
by ``signoff sim signoff/autoswapthermometer.toml reading --corner CORNER
--samples 0``. The next table gives its figures. The earlier tree's figures
are those of the same deck at tt and of the clean-clone CI run at ff_hot,
which printed the conversion error of its worst corner alone. Every figure
comes from the extracted capacitor_dac and the schematic elsewhere.

=======  ============  ==========  ============  ==============
Corner   Error before  Code after  Error after   dvbe_sensed_mv
=======  ============  ==========  ============  ==============
tt       -0.6158 LSB   587         -0.1158 LSB   73.4039
ss_cold                451         -0.0330 LSB   56.3832
ff_hot   -0.7744 LSB   791         -0.2756 LSB   98.9439
=======  ============  ==========  ============  ==============

The missing-bias rows still hold at all three corners: error 1 and
bias_present 0 at 0 and 10 nA, and valid 1 at 0.4 uA. The codes of the
readings at 0 and 10 nA differ from the earlier runs.
