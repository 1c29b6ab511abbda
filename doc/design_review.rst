=====================================
autoswapthermometer design review
=====================================

1 Findings
==========

The plan was reviewed before design work by reviewers who read only the
specification and the plan and worked concrete cases through it by hand. A
second review of the plan added two cases (S), and the reviews of the
first circuit (C), of the plan for the drawn DAC (D) and of the model and
controller with their netlists, benches and routed layout (M) added more. The
review of the model and logic landing (E) and of the plan for the drawn
front and comparator and the thermal monitor (F) added more, as did the
thermal monitor's own benches (K), the review of the drawn front and
comparator landing (G), the review of the plan for the cleared memory and
the assembled macro (H), the work that cleared the memory (L), and a
reading of the accuracy statement against a moving supply (P). The
table below gives each finding, the fix taken in the design, and the
bench, row or pending item that covers it in this project.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - After enable only the 0.5 uA bias slews the mirror gate line, so the
       first 1x sample 6 us after enable is up to 2 % low in current and
       moves D by up to 1 LSB, uncancelled by the swap.
     - high
     - Conversion 1 samples A for 20 cycles from enable (warm-up).
     - settling bench from idle, which prints warmup_error_mv beside the
       locked figure at every corner; reading bench starts from idle.
   * - R2
     - At ss, 1.08 V, -40 C a transmission gate near mid-rail has both
       devices near threshold, so bit 8 does not settle in half a cycle and
       a thick-oxide top-plate switch does not turn on.
     - high
     - References near the rails (vrefn, vmid, vrefp = 0.136, 0.200,
       0.264 V, vcm = 0.800 V); low-voltage devices only.
     - own row switch_settling (switch_block at every corner);
       function_corners at ss_cold.
   * - R3
     - The error budget had no noise term; with it the 3 sigma sum reached
       3.9 C.
     - high
     - Comparator designed for 50 uV; trim on the mean of 64 readings.
     - comparator_noise row; `make accuracy` (the model over 40 parts with
       mismatch and noise, each trimmed on 64 readings), recorded in the
       datasheet's accuracy section.
   * - R4
     - Units in weak inversion mismatch by 1.2 % and leave 1.15 C (3 sigma)
       at 125 C after trim.
     - medium
     - Units of 7 um by 4.5 um (31.5 um2), gm/Id near 15 per volt.
     - untrimmed_sigma row (20 mismatch samples); `make accuracy`, whose
       parts take their sensing node from sensor_front with mismatch at
       each temperature.
   * - R5
     - Transmission-gate steering leaks 1 nA to several nA into the sensing
       node at ff, 125 C.
     - medium
     - PMOS-only steering; idle units steered into the dummy diode QD;
       steering switches narrowed to 0.3 um.
     - own row steering_leakage (mirror_block leak_na); trim_error_125 at
       ff_hot; the sum with the capacitor DAC under C3 and D2.
   * - R6
     - A missing bias current gives a valid reading near 0 K, so an
       overheating shutdown never trips.
     - medium
     - Range check in the controller: c1 above 512, c2 below 512, result
       from 400 to 850; otherwise valid stays low and error rises.
     - own rows missing_bias and missing_bias_check (transistor readings
       with 0 and 10 nA at the pin, every corner); see C1. The logic bench
       cases missing_bias and bias_leftover_10na.
   * - R7
     - The npn13G2 self-heating network stalls ngspice at zero current and
       in the cold.
     - medium
     - QS and QD with selft = 0; the 0.02 K that this leaves out is stated.
     - every reading starts from idle at ss_cold. One tt reading with
       selft = 1 on QS was run outside CI, on a copy of the tree: code 587
       against 588, sensed dVBE 73.389 mV against 73.417 mV, conversion
       error -0.06 LSB, and no stall.
   * - R8
     - Conversion 2 started from a stale DAC state, so top-plate coupling
       differed between the conversions.
     - medium
     - One idle cycle between the conversions with the tops at vcm and
       every bit at vmid.
     - reading bench; function rows.
   * - R9
     - Free-running flip-flops draw 0.83 uA of clock power against 0.15 uA.
     - medium
     - Every register behind a kit clock gate (sg13g2_lgcp_1); only the
       start synchroniser sees the clock.
     - supply bench with the controller as kit cells.
   * - R10
     - CI time did not close (about 200 CPU minutes).
     - medium
     - One temperature run per corner; a reading within 2 CPU minutes.
     - reading CPU time and CI wall time in the README.
   * - S1
     - The INL row runs on capacitors without mismatch, so it cannot fail
       for mismatch; the step beside mid-scale has a sigma of about
       0.24 LSB for a 1.5 % unit sigma.
     - medium
     - The model must take each bit capacitance of both arrays from
       capacitor_dac block runs with the kit's mismatch on, over fixed
       seeds at each corner, and report the worst signed INL.
     - model_inl at every corner (four mismatch seeds of the extracted
       capacitor_dac and of the comparator); the fault
       capacitor_dac_bit8_unit moves it to about 1.1 LSB.
   * - S2
     - After the 16x-to-1x step of conversion 2, array B joins from vmid at
       0.5 uA and must slew 0.42 V across 4 pF, about 4.3 us against 4 us.
     - high
     - Array B joins one cycle before the step, while the current is still
       16x (controller stage 21 of conversion 2), so the 16x current
       precharges it.
     - settling bench, which runs the controller's own sequence in d_cosim
       with stretched clock cycles and reports the larger absolute error
       of the two steps.
   * - C3
     - The capacitor DAC's switches leak 3.65 nA into the sensing node at
       ff, 125 C, about 1 LSB of dVBE at 125 C that neither the swap nor
       the trim removes.
     - medium
     - Mid, up and down switches NMOS alone; sample, bus and short gates
       sized for the 6 us windows of a reading (C3 and D2 share the fix).
     - own row sense_leakage (sense_leakage leak_na, every corner).
   * - D2
     - The 0.5 nA budget is the total on the sensing node, and the steering
       switches already take 0.42 nA of it.
     - high
     - One row on the signed sum of the steering switches and the DAC in
       each sampling state; sample and short PMOS at minimum width, one bus
       gate, reference width set so that the 1x and 16x states straddle
       zero (failure note "Switch leakage into the sensing node at ff, 125 C").
     - sense_leakage row (+0.347 nA at ff_hot); steering_leakage row kept;
       dac_sample_a, dac_sample_b and dac_sample_warm rows on dac_block.
   * - C1
     - A missing bias current reads valid when hot: at ff_hot leakage still
       biases the mirror in the right ratio and the range check passes
       (code 762, about 20 C low). At ss_cold the same run stopped with
       'timestep too small'.
     - high
     - Bias-present check (bias_check) on the mirror's gate line; the
       controller raises valid only if bias_ok was high in every cycle
       from hold A of conversion 1 to the end of the reading.
     - own rows missing_bias (error flag 1) and missing_bias_check
       (bias_present 0) at 0 and 10 nA, bias_threshold, at every corner.
       At ff_hot with no bias the codes pass the range check (code 641)
       and only the check raises error. The ss_cold stall, a knife-edge
       Newton failure at QS during a comparator decision, is not fixed and
       stays an open item, since no reading of the present design stops.
   * - C2
     - The bench's 4 um by 4 um sink delivered 0.52 uA to 0.73 uA over the
       pin's range (about 0.64 uA in a reading), so supply, settling and
       noise were measured at a bias 28 % high.
     - medium
     - Regulated NMOS sink of kit devices (bench/bias_sink.spice), used by
       every bench that models the pin.
     - own row bias_sink at every corner; the reading prints bias_ua;
       supply bench rerun.
   * - D1
     - A long or cascoded sink starves the units when the bias is absent,
       so the range check alone raises error and the missing-bias row
       passes whether or not the check works; a check that trips at a good
       current would void every trim row.
     - high
     - Stimulus set by current at the pin (0 and 10 nA); the check's own
       output printed; a reading at 0.4 uA must stay valid.
     - missing_bias and missing_bias_check at both currents; own row
       bias_low_valid at every corner.
   * - C4
     - The controller draws 0.665 uA of the 1.518 uA average, 264 nA of it
       between readings from the start synchroniser and two clock gates on
       the free-running clock.
     - medium
     - A 6-bit stage counter replaces the 41-stage one-hot register, the
       decisions are held in the up and down registers, and the start
       request opens the register clock gate, behind which the synchroniser
       now sits. Bit and result registers have gates of their own. 62
       registers remain, and only the register gate sees the clock between
       readings. The total fell to 0.895 uA with the controller at
       0.190 uA, still over its 0.15 uA budget, which the plan changes to
       the measured figure.
     - supply_current row at tt, which prints the controller's share.
   * - C5
     - The crossings and the trimmed error over mismatch were never run on
       transistors.
     - medium
     - `make crossings` (corners/crossings.toml) and `make mismatch`, both
       outside CI, each writing its table into doc/corners.rst.
     - the crossing and mismatch tables of doc/corners.rst, each naming
       its run.
   * - C6
     - dac_block ran under no row, and flow/gates_to_spice.py built a
       netlist that nothing read.
     - low
     - dac_block carries the rows dac_sample_a, dac_sample_b and
       dac_sample_warm, and bit8_weight in the configuration of the drawn
       DAC; the converter and its test are removed.
     - the CI log, which lists no bench as not run.
   * - D3
     - The model-agreement rows would compare two circuits: nominal,
       noiseless transistor readings against a model with mismatch draws
       and seeded noise, and a dVBE from bare npn13G2 and mirror runs that
       misses the sensing node's leakage and the units' drain voltages.
       With D in 0.5 LSB steps the 1 LSB row would pass or fail by seed.
     - medium
     - For agreement the model runs with nominal bit capacitances of the
       extracted capacitor_dac, no noise and no offset, and takes the
       sensing node at 1x and 16x from a run of the reading's circuit and
       sequence with the strobe held low, at the corner and temperature of
       each reading. Mismatch and noise serve model_inl and the accuracy
       run.
     - model_agreement_m40, model_agreement_27 and model_agreement_125 at
       every corner.
   * - D4
     - The crossings ran only the temperature bench, and the warm-up error
       was printed but never judged.
     - medium
     - The crossing configuration runs every block bench, the settling and
       comparator noise benches and the temperature bench; the warm-up
       error is an own row.
     - own row warmup at every corner; crossing table in doc/corners.rst.
   * - D5
     - The example layout fault (a bottom-plate line of A under B's top
       plate) couples a step that is equal in both conversions, so the swap
       removes it.
     - medium
     - The planted layout fault routes plate A on Metal4 over the down8
       control track of the switch row, whose coupling follows the code.
     - fault plate_route in signoff/capacitor_dac.toml, caught by the row
       bit8_weight on the extracted layout.

   * - M1
     - In every cosimulated deck rst_n was low from time zero, and Verilator
       applies an asynchronous reset only on its falling edge, so the
       controller was never reset. Every switch was off until 3.5 us and
       the mid switches until 32.5 us, and the plates and bottom plates
       floated before the reading.
     - high
     - rst_n rises with the supply and falls 0.1 us after the ramp
       (bench/sensor_harness.spice). The reading at tt moved from -0.62 to
       -0.12 LSB of conversion error.
     - every row of the reading, temperature and supply benches; the
       failure note on the cosimulated reset.
   * - M2
     - The strobe was the bit-cycle decode ANDed with the inverted gated
       clock. In the routed controller the decode reached the gate
       0.0015 ns before the latest clock edge at the fast corner, so a
       runt strobe, and a decision, could start each bit cycle. OpenSTA
       makes no clock-gating check on such a gate.
     - high
     - The decode is also gated by its own copy taken at the falling edge
       (bit_window), so at every edge of the gated clock no input of the
       strobe gate rises against a falling one.
     - flow rows (the new register is timed); logic_bench. No check times
       the gate's inputs against each other.
   * - M3
     - The start request enables the register gate's latch
       asynchronously, and a metastable latch can pass a short edge.
     - medium
     - Between readings every register but the first synchroniser stage
       holds its own value at its input, so such an edge can disturb only
       that stage. The constraints time start as launched on clk by the
       chip's logic.
     - argued from the RTL; no metastable latch was simulated.
   * - M4
     - model_inl sweeps the model with its sampling and comparator noise
       off, so the seeded noise serves only the accuracy run.
     - low
     - None. INL is a static figure, and a code-density estimate with
       0.3 LSB of noise would need about 100 000 conversions a seed to hold
       0.05 LSB. Mismatch of the bits and the comparator offset stay on.
     - model_inl; `make accuracy` with noise on.
   * - M5
     - model_inl costs about 12 CPU minutes a corner against 6 CPU minutes
       in all in the plan, and its planted fault reruns it at every corner.
     - low
     - The plan's budget is changed to the measured figure.
     - CI wall time in the README.
   * - M6
     - A backup copy of the layout script, left by applying a patch, was
       committed with the drawn DAC.
     - low
     - Removed; backup files of patches are ignored.
     - the file list of the repository.
   * - M7
     - The specification describes the controller as a shared shift
       register and a code register. The 41-stage one-hot register was the
       largest consumer of C4.
     - low
     - The plan is changed: a 6-bit stage counter is shared by both
       conversions, with the same re-entry at stage 14, and the code is
       held in the down register. Old and new controllers were compared
       over 30 readings in Icarus, outside CI, with no difference at any
       switch output.
     - logic_bench; every reading row.
   * - M8
     - Slow and fast timing of the routed controller both read the flow's
       one nominal extraction.
     - low
     - None: the kit's flow platform gives one RC set. The worst hold
       slack, 0.12 ns at the fast corner, is set by cell delays.
     - flow_hold_fast and flow_hold_slow.
   * - E1
     - The pending row source_label_extracted blamed signoff for the label
       "met on the schematic" on rows whose benches still held the front and
       the comparator as schematics. The label was true and nothing failed
       under the row.
     - medium
     - The row is removed. The Status column reads "met" on the layout
       only for a row whose every cell is drawn.
     - signoff/pending; the README's Status column.
   * - E2
     - dac_sample_warm read -9.96 uV against its 10 uV bound on the
       extracted DAC, 0.4 % margin, and the drawn front adds capacitance on
       the same path.
     - medium
     - The bus NMOS is 2.0 um wide instead of 1.0 um, and the row reads
       -4.48 uV (failure note on the slow bus gate). The reference switches
       stay at 0.4 um, since sense_leakage at ff_hot is led by the 16x
       states.
     - dac_sample_warm and sense_leakage with the drawn front and DAC, in
       the sign-off run named in the README.
   * - E3
     - `make reading` ran every bias point of the reading's rows, four
       readings, where it promised one.
     - low
     - It runs the nominal bias point alone (`--at bias_current=0.5u`) and
       prints the same figures.
     - `make reading`, timed in the README.
   * - E4
     - sense_leakage kept its own ideal source and long NMOS mirror as the
       bias.
     - low
     - The bench takes bench/bias_sink.spice like every other deck.
     - sense_leakage at every corner.
   * - E5
     - The DAC's switch widths stood in two tables, the netlist generator's
       and the layout script's.
     - low
     - One table, spice/capacitor_dac_switches.txt, read by both.
     - LVS of the drawn DAC.
   * - E6
     - The drawn DAC's DRC ran without density and antenna rules, and the
       datasheet did not say so.
     - low
     - The density rules were run once on each drawn block outside CI, and
       the datasheet's layout section gives the per-layer densities, the
       rules missed and the antenna check left to the chip.
     - the datasheet's layout section.
   * - F2
     - mirror_block and sense_leakage read currents of devices inside the
       mirror units, which an extracted, flat sensor_front does not keep.
     - high
     - Both benches read only the sense pin through a zero-volt source, QS
       and QD through the probe names that signoff keeps, and the unit drain
       voltages by their labelled nets. The units' drain conductance follows
       from the sums of all unit currents at 1x and 16x, which gives unit 0's
       own 1x current and so the leakage. On the schematic at ff_hot the old
       sum of the fifteen off switches' drain currents read 0.417 nA and
       the new figure reads 0.248 nA. The net current that the front
       delivers into the node beyond unit 0's own device current, read on
       the schematic from that device, is 0.266 nA: the device-level drain
       currents do not close the node's current balance by 0.23 nA, so the
       old figure overstated the leakage, and the new one lies within
       0.02 nA of the net. Where nothing leaks (tt, ss_cold) the estimate
       reads within 0.05 nA of zero, either sign, so both leakage rows
       bound it on both sides.
     - steering_leakage, steering_leakage_block and sense_leakage on the
       drawn front at every corner.
   * - F3
     - The planted fault preamp_cross_load would escape once the comparator
       is drawn, since comparator_noise placed the comparator cell.
     - medium
     - comparator_noise places the transmission gates, preamp,
       strongarm_latch and sr_latch leaves itself and stays on their
       schematics (62.26 uV at ff_hot before and after).
     - the faults check of the sensor's configuration with the comparator
       drawn.
   * - F1
     - A die above the range's top (a result of 850, about 152 C) fails
       the range check, so it would count only towards fault and never
       raise shutdown, from reset or on a fast ramp past the level.
     - high
     - A reading that fails only the high end of the range check (c1 above
       512, c2 below 512, the bias present, result above 850) counts as at
       or above both levels, with valid kept low.
     - logic_bench cases over_range_160 (160 C from reset, persist 2:
       shutdown and warn after the second reading, not the first) and
       ramp_shutdown (10 K a reading past a level at 145 C, persist 4:
       shutdown after the fourth reading at or above it, three of them over
       the range).
   * - F4
     - A synchronous timer on the free-running clock, or a moving mean of
       16 stored readings, costs more than the plan's 0.1 uA for the timer
       and monitor.
     - medium
     - The timer is a ripple divider whose first flip-flop alone sees clk,
       with generated clocks in flow/sensor_controller.sdc, and result_fine
       comes from a running sum cleared after each block.
     - the supply bench with periodic on, which prints the timer and
       monitor share against 0.1 uA; the flow rows at both corners. The
       share reads 0.263 uA (timer 0.196 uA, monitor 0.067 uA) at tt, over
       the budget, as the open items say.
   * - F5
     - A transistor row with both levels below the 125 C reading passes
       with a level in the wrong unit or a comparison that ignores it.
     - medium
     - The row brackets the reading: shutdown_level at 110 C and warn_level
       at 140 C, each 2 x temperature_to_reading of the untrimmed
       conversion, so shutdown must rise after the second reading only and
       warn must stay low.
     - own rows monitor_shutdown_first, monitor_shutdown_second and
       monitor_warn at ff_hot; tests/test_monitor_level.py (27 C gives a
       level of 588 from 587.7, not 293.9).
   * - K1
     - Found in this work by the logic bench. The monitor's hot and cool
       tests were functions that read module signals, and a continuous
       assignment through such a function is re-evaluated in simulation
       only when its arguments change, so the flags of the RTL followed a
       stale reading while synthesis built the intended logic.
     - high
     - The comparisons are written as plain continuous assignments.
     - logic_bench cases warn_persist_1 to shutdown_persist_4, which missed
       before the fix.
   * - K2
     - Found in this work by the logic bench. The timer's counters cleared
       to 4 and were clocked by the fall of bit 2 of the stage before, so
       in Icarus the clear that a reset held from time zero passes down the
       ripple chain stopped at the first counter of five, and the timer ran
       a 40-cycle period with unknown stages.
     - high
     - Every counter clears to 0 and the request decodes the all-zero
       state, so each cleared stage clocks the clear of the next, and a
       simulator that starts at zero starts cleared.
     - logic_bench case periodic_interval (four readings exactly 1000
       cycles apart); reset_test on the RTL and the kit-cell netlist.
   * - K3
     - The plan carries the controller's ports through one input and one
       output vector of the d_cosim wrapper. With the monitor these are 37
       input and 72 output bits, while the shim that vlnggen compiles in
       sets each bit with a shift of an int (1 << (msb - index) in
       ngspice's scripts/src/verilator_shim.cpp), so a vector wider than
       32 bits cannot be driven.
     - medium
     - The wrapper carries the inputs in two vectors and the outputs in
       three, each of 32 bits or fewer, and the Makefile checks the order
       and widths that vlnggen gives them after each build.
     - make cosim; every transistor bench with the controller in d_cosim,
       the monitor rows among them.
   * - G1
     - The preamplifier remembers. While the plates sit at vcm at ss,
       1.08 V and -40 C the input pair is nearly off, so pre_p and pre_n
       keep the level of the last decision or the idle cycle, and each
       plate's coupling to its own input device's drain carries it into the
       sampled charge, differently in the two conversions. Before the fix
       the reading at ss_cold read 449, -0.640 LSB before quantisation.
     - high
     - A second clear, an NMOS of the first clear's size (1 um by
       0.13 um), joins pre_p and pre_n while top_b is high, drawn as two
       mirrored halves on the comparator's axis. The reading at ss_cold now
       reads 451, +0.026 LSB before quantisation.
     - own rows function_before_quantisation at every corner and
       back_to_back at ss_cold; function_corners and model_agreement_m40;
       comparator_block's wrong decisions in the comparator's own
       configuration; doc/failures/preamp_memory.rst.
   * - G2
     - result comes in half-LSB steps, so a row on it cannot see a
       fraction of an LSB.
     - medium
     - The reading bench gives the conversion before quantisation from the
       residue at each conversion's last decision (H1), and the locked rows
       keep their figures.
     - own row function_before_quantisation (within 0.3 LSB at every
       corner); tests/test_residue.py.
   * - G3
     - The drawn comparator's plates were not mirror images in their
       couplings (plate_a to top_a 41 aF against plate_b to top_b 24.5 aF,
       plate_a to top_b 18 aF against none).
     - low
     - The plates swap track levels at a crossover on the axis, the
       top-plate controls and top_b's branch to the new clear are routed as
       mirror images, and vss fences stand between the pair's end fingers
       and the switches. Every control line now couples to both plates
       within 0.31 aF.
     - the datasheet's table of the extracted plate couplings
       (layout/plate_couplings.py); the comparator's own configuration.
   * - G4
     - While B samples, bus A floats and drifts, which fed G1 at every
       corner and masked another term at ff_hot.
     - low
     - The clear removes G1's path. The term left at ff_hot, -0.114 LSB
       before quantisation at 125 C, grows with temperature and is absent
       from the model; its mechanism stays untraced (Open items).
     - the reading at ff_hot before quantisation (function_before_quantisation).
   * - G5
     - `make reading` printed an ignored error on every good run, because
       signoff judged the missing-bias rows at the nominal bias, and the
       leading '-' hid real failures.
     - low
     - `make reading` runs the bench one_reading, which no row reads, so
       nothing is judged, and a failed run stops make.
     - `make reading` at tt on 2026-12-23: result 587, no error line, exit
       0; a deck that ngspice cannot run gives signoff sim exit 1.
   * - H1
     - The error before quantisation as first worded counts the last
       decision twice.
     - high
     - The residue is added to the code less its last decision, in units of
       the bit-0 step measured in the same conversion.
     - tests/test_residue.py (inputs of 0.3, 0.8, 1.3 and 1.8 LSB in both
       conversions return each input, and the figure is continuous across a
       code edge); tests/test_model_unquantised.py for the model.
   * - H2
     - Margins judged on half-LSB steps are luck, since the model's D falls
       on k + 0.5 and the transistors' grid sits where their offset puts it.
     - high
     - The function and model-agreement margins are judged before
       quantisation; the locked rows are judged against their limits.
     - own rows function_before_quantisation and
       model_agreement_before_quantisation_m40, _27 and _125 (within
       0.3 LSB at every corner); tests/test_model_unquantised.py (a model
       offset of 62.5 uV moves its quantised D by 0.5 LSB and leaves the
       figure before quantisation unchanged).
   * - L1
     - Found in this work. The plate differential scales by 3 % to 8 %
       when the decided latch shorts the preamplifier's outputs, since that
       takes the input pair's Miller capacitance off the plates. A bit-0
       step read across that change moved the ss_cold reading before
       quantisation from -0.640 LSB to -0.679 LSB, and more where the ninth
       residue is large.
     - medium
     - Residue and step are both read 5 ns before a strobe rises, in the
       same state of the preamplifier.
     - tsense/residue.py; the reading before the clear gave -0.640 LSB at
       ss_cold, the review's -0.639 LSB.
   * - L2
     - Found in this work. With the new comparator the reading at ss_cold
       stopped with 'timestep too small' at QS 0.35 us into the supply
       ramp, with the mirror still off and QS at almost no current.
     - medium
     - The reading's supply ramp is 0.6 us. Eight ss_cold decks (four
       bias points, three operating points of the temperature bench and the
       back-to-back length), each run for 75 s, well past the ramp, ran
       without a stop with it, and with a 20 ns step limit; with 0.5 us two
       of them stopped at 0.35 us. It moves the
       stall rather than proving it gone, as doc/failures/reading_qs_stall.rst
       records.
     - every reading at ss_cold in CI; a reading that stops fails its rows.
   * - L3
     - Found in this work. With the drawn comparator on the plates, the
       block bench's bit-8 step taken over a plate swing of tens of
       millivolts read -5.8 LSB to -9.1 LSB, because the input pair's
       charge moves with the plate differential.
     - medium
     - dac_block takes the bit-8 step near balance, from two inputs 256 LSB
       apart whose residues are read while the strobe is high. The wide
       figure is still printed as bit8_swing_error_lsb.
     - the capacitor DAC's own row bit8_weight and its planted plate_route
       fault.
   * - P1
     - A supply moving during a reading adds the bias line's capacitance
       times dVDD/dt to every unit's current, uncancelled by the swap.
     - medium
     - Accuracy stated for a steady supply.
     - datasheet, sections 1, 3 and 4; no bench moves the supply.

2 Open items
============

The averaged mode of ``make accuracy`` (tree of commit a903ae8, 2026-12-22,
on the model) reads 0.49 C, 0.26 C and 0.72 C (3 sigma after trim) at -40 C,
27 C and 125 C, so the plan's aim of 0.5 C is missed at 125 C. Averaging
removes the noise within a part by about four, and what remains is the
spread of the parts' own means, mostly the sensing node's 1x-to-16x ratio
(datasheet, section 11). It stays in signoff/pending until the dynamic
element matching of the 1x unit is built.

The periodic timer and the thermal monitor draw 0.263 uA at tt with periodic
on (supply bench, timer 0.196 uA, monitor and its clock gate 0.067 uA, run
with `signoff sim signoff/autoswapthermometer.toml supply --corner tt` on
2026-12-22 and in the clean-clone CI run named in the README), against the
plan's 0.1 uA. A ripple divider on the 1 MHz clock costs at least about
twice one toggling flip-flop, 52 nA by hand from the Liberty's tables and
81 nA as OpenSTA prices it, so the budget cannot be met with a 1 MHz count,
and the monitor's 404 cells leak 57 nA. The budget stands changed to the
measured figure in the datasheet's supply section, the total stays at
1.162 uA against the specification's 2 uA, and the item stays in
signoff/pending. Clocking each stage on the rising edge of the one before
would save about 10 nA of inverters, and one comparison a flag against a
threshold that moves by the hysteresis while the flag is high would cut the
monitor's logic. A slow tick from the chip would meet the old budget but
adds a port.

The summed leakage into the sensing node meets 0.5 nA at the three corners,
but at tt, 1.2 V and 125 C, outside them, it is +0.438 nA on the drawn front
and DAC with the 2 um bus NMOS (`signoff sim signoff/autoswapthermometer.toml
sense_leakage --corner tt --at temp=125`, run on 2026-12-22; +0.548 nA on the
schematic front with the 1 um bus NMOS), which lowers dVBE by about 30 uV
(0.12 C) at 125 C. The run reached its end without a 'timestep too small'.

The steering switches of the drawn front drop 19.5 mV, 27.5 mV and 49.2 mV
at ss_cold, tt and ff_hot (mirror_block, switch_drop_mv, in the sign-off run
of 2026-12-22 on commit 194f6ba), against the plan's budget of under 10 mV.
The 0.3 um by 0.13 um PMOS switch has its source at VBE and its n-well on
vdd, so it conducts with little overdrive, least where VBE is lowest (ff_hot
at 125 C). The drop adds to the change of unit 0's drain between the 1x and
16x phases, whose ratio error reads -0.354 %, -0.190 % and -0.107 %
(drain_ratio_error_pct, same run) against the plan's 0.2 %, as the failure
note on the ratio error records for the schematic. Both are gain terms that
the one-point trim removes to first order, and every locked row is met. A
wider switch lowers the drop but adds off-state leakage, which reads
0.251 nA at ff_hot against the 0.5 nA bound (steering_leakage), so the two
budgets of the plan are recorded here as missed by the front rather than
traded against the leakage row.

The loss of the drawn blocks at ss_cold, untraced in the last release, was
the preamplifier's memory (G1) and is cleared. Before quantisation the
reading at ss_cold read -0.640 LSB before the second clear and +0.026 LSB
after it (doc/failures/preamp_memory.rst).

The term at ff_hot that G1 had masked stays untraced in its mechanism. With
the clear in, the temperature bench at ff_hot gives the transistor reading
before quantisation +0.048 LSB, +0.003 LSB and -0.114 LSB from the sensed
dVBE at -40 C, 27 C and 125 C. The model, built from the extracted DAC's
capacitances and the front's sensing node at the same corner, reads
-0.048, -0.034 and +0.081 LSB against the transistors, so at 125 C it sits
only -0.033 LSB from the sensed dVBE (`signoff sim
signoff/autoswapthermometer.toml temperature --corner ff_hot --samples 0`,
2026-12-23). The term therefore grows with temperature and is absent from
a model that holds every capacitance but no leakage, which points to a
leakage on the held plates that follows their signal, such as the off
top-plate switches conducting towards vcm, rather than to the arrays or the
comparator's offset. At tt and 125 C, with slower devices at 1.2 V, the
same figure reads +0.006 LSB in the clean-clone CI run named in the README,
which fits a leakage of the fast corner. No run isolated it. At -0.114 LSB it
is within the 0.3 LSB of the own row.

The comparator offsets that model_inl draws for its four mismatch seeds
changed with the comparator's new layout. In the CI run named in the README
they read -92, -702, +626 and +79 uV at tt (mean -22 uV), against -985,
-907, -887 and -907 uV in the run of the last release. The mean of about
-0.9 mV then came from the unequal plate couplings of G3, which are now
mirrored. The spread of the seeds is now about 0.6 mV, close to what the
input pair's size gives for threshold mismatch, while it was under 0.1 mV
at tt before. Why the draws spread so little then is untraced. The INL row
does not depend on the offset, and every reading's swap cancels it.

The locked warm-up row reads -0.0388 mV at ff_hot against its 0.05 mV, met,
but its margin fell from 34.6 % (-0.0327 mV in the last release) to 22.4 %
with the new comparator, more than the 30 % of a row's margin that this
release may lose. The sensing node's first sample moved by 2 uV to 6 uV at
every corner, and only the comparator changed in that bench's cells. The
mechanism is untraced, and the item stands in signoff/pending as
warmup_margin.

On the extracted capacitor_dac the reading at ff_hot converted 0.77 LSB under
the sensed dVBE before the cosimulated controller was reset from power-up
(M1). In the clean-clone CI run named in the README the function rows read
-0.28 LSB at worst (ff_hot, 27 C), and the temperature bench's readings lie
within 0.50 LSB of the sensed dVBE at every corner and temperature, the
largest at ff_hot and -40 C. The failure
note on the bit weights and plate balance of the extracted arrays traces part
of the error to 16 fF still shared by the bottom nets of A and B, which float
while the other array samples.

A reading at ss_cold can stop with 'timestep too small' at QS during a
comparator decision. Every reading of the present design runs to its end, but
no simulator setting was found that removes the stall rather than moves it.
A reading that stops prints no figure, so its rows fail CI. Nothing fails
under the stall now, so it is no longer listed in signoff/pending.

The own row dac_sample_warm (array A's bottom plates after a 6 us window at
ss, 1.08 V and 27 C, where VBE lies between the two switch thresholds) read
-9.96 uV on the extracted capacitor_dac against its bound of 10 uV. The
bottom plates were still settling, through a bus gate whose PMOS is barely
on and whose NMOS is below threshold there. The bus NMOS is now 2 um wide
and the row reads -4.48 uV, as the
failure note on the slow bus gate records with sense_leakage at every
corner.

The planted circuit fault on the model, capacitor_dac_bit8_unit, is a slip in
the drawn DAC (layout/capacitor_dac.tcl), because the models configuration
takes capacitor_dac, and with it every bit capacitance of the model, from its
extracted layout alone. A slip in the DAC's schematic would not reach the
model. LVS of the drawn DAC reports it as well. The second circuit fault,
preamp_cross_load, sits in the preamp's schematic, and the layout faults,
plate_route in the DAC and plate_route in the comparator, are routing slips
that LVS passes. The comparator's slip was first caught only because the
block bench's measure of the decision's crossing found nothing, which voided
the run. The bench now lists that measure as one that may fail, so a missing
crossing counts as a wrong decision and the fault is caught by the figure
itself: 9 wrong decisions at each corner (`signoff run
signoff/comparator.toml --only faults`, 2026-12-22).
