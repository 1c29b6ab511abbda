# autoswapthermometer

autoswapthermometer is a die-temperature sensor IP for a power-management chip
on IHP SG13G2. It reads -40 °C to 125 °C within ±3 °C after a one-point trim,
on a supply of 1.08 V to 1.32 V held steady during each reading, and draws at
most 2 µA on average at one reading per millisecond. A switched PMOS
mirror forces 0.5 µA, then 8 µA, into one npn13G2. Two cap_cmim arrays sample
both base-emitter voltages and subtract them by passive correlated double
sampling, and a 10-bit SAR converts the difference twice, with the current order
swapped, so that half the difference of the two codes cancels the comparator
offset. The controller also runs the readings itself, one a millisecond, when
periodic is high, and its thermal monitor compares each reading with a warn and
a shutdown level, with hysteresis and a count of readings in a row, raises
fault when readings fail, and averages blocks of 1, 4 or 16 readings into
result_fine. The datasheet is doc/datasheet.rst.

```
            ibias  vcm vmid vrefp vrefn
              |     |    |     |     |
  +-----------+-----+----+-----+-----+-----------------------------------+
  | tsense_core                                                          |
  |  sensor_front              capacitor_dac                comparator   |
  |  16 mirror_units --sense--> bus A -> array A (512) -+-> preamp       |
  |  QS, QD, reference          bus B -> array B (512) -+   strongarm    |
  |        ^  ^                 short, vmid, vrefp/n        sr_latch     |
  +--------|--|-----------------------^------------------------|---------+
      enable high            control_buffers (kit buf_2)    decision
           |  |                       ^                        |
  +--------+--+-----------------------+------------------------v---------+
  | sensor_controller: stage counter, bit and result registers, swap and |
  | average, range check, kit clock gates woken by start or the timer    |
  | periodic_timer (ripple divider)   thermal_monitor (flags, average)   |
  +----------------------------------------------------------------------+
      clk  rst_n  start  periodic       result[10:0] valid error busy
      warn_level shutdown_level         warn shutdown fault
      hysteresis persist average        result_fine[14:0] fine_valid
```

## Results

The table below is written by `python3 -m tsense.results` from the report of the
sign-off run named under it. sensor_front, capacitor_dac and comparator are drawn
(`make layout`), and every bench that holds one of them runs on its extracted
layout (capacitance only), as do the kit's buffer cells. signoff reports a row
"met" when every block of its bench is drawn, and "met on the schematic" when one
leaf is still a schematic. Only comparator_noise is, since the specification
takes the noise from the preamp and latch leaves. The Source column names the
extracted blocks of each row. model_inl is
a figure of the real-number model (model/sensor_model.sv) with bit capacitances
from mismatch runs of the extracted DAC, and the model_agreement rows compare the
model with the transistor readings (doc/model.rst). The flow rows come from the
controller routed by the kit's stock OpenROAD flow. The three monitor rows come
from two readings back to back at ff_hot on the drawn blocks with the thermal
monitor on (doc/datasheet.rst, section 10). Two figures are estimates.
The comparator noise comes from .noise of the preamplifier, and the controller's
share of the supply current comes from a gate-level simulation of its kit-cell
netlist priced with the kit's typical Liberty (doc/datasheet.rst, section 6).
Every row that is not measured or not met stands in signoff/pending with its
reason.

<!-- results begin -->
Run: clean-clone CI run of commit 08811f9 on 2026-12-23 (.ci/run, empty HOME, 8 cores). Verdict: SIGNOFF PASS.

| Row | Limit | Worst | Unit | Where | Status | Source |
|---|---|---|---|---|---|---|
| error after one-point gain trim at 27 C and 1.2 V, read at -40 C | at least -3, at most 3 | -0.3446 | degC | ss_cold | met | extracted capacitor_dac, comparator, sensor_front, kit buffers |
| error after one-point gain trim at 27 C and 1.2 V, read at 27 C | at least -3, at most 3 | -0.4864 | degC | ss_cold | met | extracted capacitor_dac, comparator, sensor_front, kit buffers |
| error after one-point gain trim at 27 C and 1.2 V, read at 125 C | at least -3, at most 3 | -0.2847 | degC | ss_cold | met | extracted capacitor_dac, comparator, sensor_front, kit buffers |
| trim_error_m40_stretch | at least -2, at most 2 | -0.3446 | degC | ss_cold | met (stretch) | extracted capacitor_dac, comparator, sensor_front, kit buffers |
| trim_error_27_stretch | at least -2, at most 2 | -0.4864 | degC | ss_cold | met (stretch) | extracted capacitor_dac, comparator, sensor_front, kit buffers |
| trim_error_125_stretch | at least -2, at most 2 | -0.2847 | degC | ss_cold | met (stretch) | extracted capacitor_dac, comparator, sensor_front, kit buffers |
| standard deviation of the untrimmed 27 C reading over mismatch | at most 1.5 | 0.78115 | degC | tt, sigma of 20 samples | met | extracted capacitor_dac, comparator, sensor_front, kit buffers |
| sensing node error 4 us after each 1x or 16x current step, at -40 C | at most 0.05 | 0.0007 | mV | ss_cold temp=-40 | met | extracted capacitor_dac, comparator, sensor_front, kit buffers |
| average supply current at one reading per millisecond | at most 2 | 1.1624 | uA | tt | met | extracted capacitor_dac, comparator, sensor_front, kit buffers |
| comparator input-referred noise, an estimate from .noise of the preamplifier at its decision point | at most 100 | 62.262 | uV | ff_hot | met on the schematic | extracted kit buffers, schematic elsewhere |
| INL over +-100 mV, on the model | at least -0.5, at most 0.5 | 0.1935 | LSB | ss_cold | met | model, bit capacitances from mismatch runs of the extracted capacitor_dac |
| model code minus transistor code at -40 C | at least -1, at most 1 | 0 | LSB | tt | met | model against transistors, extracted capacitor_dac and sensor_front in both |
| model code minus transistor code at 27 C | at least -1, at most 1 | 0 | LSB | tt | met | model against transistors, extracted capacitor_dac and sensor_front in both |
| model code minus transistor code at 125 C | at least -1, at most 1 | -0.5 | LSB | ss_cold | met | model against transistors, extracted capacitor_dac and sensor_front in both |
| reading minus sensed dVBE, typical corner | at least -1, at most 1 | -0.0282 | LSB | tt | met | extracted capacitor_dac, comparator, sensor_front, kit buffers |
| reading minus sensed dVBE, every corner | at least -1, at most 1 | -0.2106 | LSB | ff_hot | met | extracted capacitor_dac, comparator, sensor_front, kit buffers |
| self-checking controller bench around the model | at most 0 | 0 |  | tt | met | controller RTL around the model, Icarus |
| controller outputs still unknown after reset, in Icarus | at most 0 | 0 |  | tt | met | controller RTL and kit-cell netlist, Icarus |
| detailed-routing violations of the controller | at most 0 | 0 |  | tt | met | controller routed by the stock OpenROAD flow, extracted parasitics |
| flow_setup_slow | at least 0 | 198.14 | ns | tt | met | controller routed by the stock OpenROAD flow, extracted parasitics |
| flow_hold_slow | at least 0 | 0.3169 | ns | tt | met | controller routed by the stock OpenROAD flow, extracted parasitics |
| flow_setup_fast | at least 0 | 199.21 | ns | tt | met | controller routed by the stock OpenROAD flow, extracted parasitics |
| flow_hold_fast | at least 0 | 0.1317 | ns | tt | met | controller routed by the stock OpenROAD flow, extracted parasitics |
| shutdown after the first of two readings at 125 C, level at 110 C, persist 2 | at most 0 | 0 |  | ff_hot | met | extracted capacitor_dac, comparator, sensor_front, kit buffers |
| shutdown after the second of two readings at 125 C, level at 110 C, persist 2 | at least 1 | 1 |  | ff_hot | met | extracted capacitor_dac, comparator, sensor_front, kit buffers |
| warn at any time over two readings at 125 C, level at 140 C | at most 0 | 0 |  | ff_hot | met | extracted capacitor_dac, comparator, sensor_front, kit buffers |
| reading before quantisation minus sensed dVBE | at least -0.3, at most 0.3 | -0.114 | LSB | ff_hot | met | extracted capacitor_dac, comparator, sensor_front, kit buffers |
| model reading minus transistor reading before quantisation at -40 C | at least -0.3, at most 0.3 | -0.0701 | LSB | tt | met | model against transistors, extracted capacitor_dac and sensor_front in both |
| model reading minus transistor reading before quantisation at 27 C | at least -0.3, at most 0.3 | -0.0405 | LSB | tt | met | model against transistors, extracted capacitor_dac and sensor_front in both |
| model reading minus transistor reading before quantisation at 125 C | at least -0.3, at most 0.3 | 0.0814 | LSB | ff_hot | met | model against transistors, extracted capacitor_dac and sensor_front in both |
| second of two readings in a row less the first, both before quantisation | at least -0.1, at most 0.1 | 0.0125 | LSB | ss_cold | met | extracted capacitor_dac, comparator, sensor_front, kit buffers |
| error flag of a reading with no bias current or 10 nA at the pin | at least 1 | 1 |  | tt bias_current=0 | met | extracted capacitor_dac, comparator, sensor_front, kit buffers |
| bias-present output between the first sample and the end of the reading | at most 0 | 0 |  | tt bias_current=0 | met | extracted capacitor_dac, comparator, sensor_front, kit buffers |
| valid flag of a reading with the bias current 20 % low | at least 1 | 1 |  | tt bias_current=0.4u | met | extracted capacitor_dac, comparator, sensor_front, kit buffers |
| pin current at which the bias-present check rises | at least 20, at most 200 | 44.454 | nA | ff_hot | met | extracted sensor_front, kit buffers |
| sink current minus its set value, pin from 0.3 V to vdd | at least -2, at most 2 | -0.36195 | % | ff_hot | met | kit devices of the bench alone |
| bit 8 error 500 ns after its reference switch closes | at least -0.25, at most 0.25 | 0.00098744 | LSB | ff_hot | met | extracted capacitor_dac, comparator, kit buffers |
| wrong decisions at +-0.125 mV and common modes 0.26 V and 0.51 V | at most 0 | 0 |  | tt | met | extracted comparator, kit buffers |
| leakage of the off steering switches into the sensing node | at least -0.5, at most 0.5 | 0.24636 | nA | ff_hot | met | extracted capacitor_dac, comparator, sensor_front, kit buffers |
| sensing node error at the first sample after enable | at least -0.05, at most 0.05 | -0.0388 | mV | ff_hot | met | extracted capacitor_dac, comparator, sensor_front, kit buffers |
| summed leakage into the sensing node while an array samples | at least -0.5, at most 0.5 | 0.25268 | nA | ff_hot | met | extracted capacitor_dac, comparator, sensor_front, kit buffers |
| bottom plates of A against the sensing node when top_a opens | at least -10, at most 10 | -1.4941 | uV | ff_hot | met | extracted capacitor_dac, comparator, kit buffers |
| bottom plates of B against the sensing node when top_b opens | at least -10, at most 10 | -2.4391 | uV | ff_hot | met | extracted capacitor_dac, comparator, kit buffers |
| bottom plates of A at ss, 1.08 V, 27 C with VBE of that temperature | at least -10, at most 10 | -4.481 | uV | ss_cold temp=27 vbe1=0.62 vbe2=0.69 | met | extracted capacitor_dac, comparator, kit buffers |
| controller pins over a slew, capacitance or fanout limit at the slow corner | at most 0 | 0 |  | tt | met | controller routed by the stock OpenROAD flow, extracted parasitics |
| controller pins over a slew, capacitance or fanout limit at the fast corner | at most 0 | 0 |  | tt | met | controller routed by the stock OpenROAD flow, extracted parasitics |

One reading on transistors with the controller in d_cosim took 199 s of analysis time at tt (ngspice rusage).
The whole CI run took 29.7 minutes of wall time.
<!-- results end -->

In the same run every planted fault was caught. current_order_unswapped (the
current order of conversion 2 left unswapped) gave 27 failures of logic_bench,
monitor_hysteresis_ignored (a monitor flag that falls at the first valid reading
below its level) gave 2, preamp_cross_load raised comparator_noise to 170.6 uV
to 220.7 uV at the three corners, and capacitor_dac_bit8_unit (one bit-8 unit of
array A drawn on the bit-7 line) moved model_inl to +1.121 LSB to +1.153 LSB at
the three corners. The configurations of the drawn blocks each ended SIGNOFF
PASS, with zero DRC errors and LVS matched. Each block's bench holds the other
drawn blocks it needs (the DAC's the comparator, the front's the DAC and the
comparator):

| Block | Area | Own row | Worst, three corners | Planted layout fault |
|---|---|---|---|---|
| capacitor_dac | 36035 um2 | bit 8 step of the extracted arrays near balance, within 0.25 LSB | -0.073 LSB at tt | plate_route, caught: -0.74 LSB to -1.02 LSB |
| sensor_front | 4950 um2 | steering leakage of mirror_block, within 0.5 nA | 0.246 nA at ff_hot | none; the comparator holds the layout fault of the two new blocks |
| comparator | 3955 um2 | wrong decisions at +-0.125 mV, both common modes, none | 0 | plate_route, caught: 9 wrong decisions at each corner |

Before quantisation the reading is within 0.114 LSB of the sensed dVBE at every
corner (-0.114 LSB at ff_hot, +0.026 LSB at ss_cold, where it read -0.640 LSB
before the preamplifier's second clear), the model within 0.081 LSB of the
transistors, and two readings in a row at ss_cold within 0.013 LSB of each
other (doc/datasheet.rst, section 5).

A reading on the drawn core took 105.5 s of CPU time (user and system, ngspice
included) on the quiet 8-core machine of 2026-12-22, on the circuits of commit
194f6ba (`signoff sim signoff/autoswapthermometer.toml reading --corner tt
--samples 0 --at bias_current=0.5u -j 1`). The machine of the CI run above is
slower. There a reading took 222 s of analysis time alone on commit b7a768d and
212 s on the thermal monitor's circuits, run side by side on 2026-12-22, and the
tt reading within the CI run above took 199 s while every other bench shared the
cores. The CI run took 29.7 minutes, within the 30 minutes planned for the
earlier machine; the two CI runs before it, on commits c214cd6 and c6150a8 with
the same figures, took 66.1 and 59.0 minutes, and no run traced the difference
to the circuits or to the load on the machine. This release adds the
back-to-back bench (two readings at ss_cold), the comparator as a cell of the
DAC's and the front's configurations, and longer block benches on the drawn
blocks; no run compared its CPU time with the last release on the same machine.

## Sign-off

The project needs `signoff`, the sign-off command installed on the design
machines (`signoff help`). Only a run whose last line is SIGNOFF PASS is signed
off. SIGNOFF OPEN means that everything that failed stands in signoff/pending,
which lists every row, cell and fault of the specification that is unmet or not
built yet, with its reason.

## Use

On a fresh machine with the design tools, two commands do all the set-up:

| Command | What it does |
|---|---|
| `make reading` | builds the netlists, the d_cosim controller and the layout, runs one reading at the typical corner on transistors with the drawn sensor front, capacitor DAC and comparator, and prints the code, the reading before quantisation and the untrimmed temperature; it judges no row, and a failed reading stops make |
| `make test` | runs everything that CI runs: pytest, then `signoff run` on each configuration in signoff/ |

`make layout` draws the capacitor DAC, the sensor front and the comparator
with Magic into build/layout (the front's QS and QD come from KLayout's
npn13G2 PCell), and `make layout-plot` redraws doc/capacitor_dac_layout.png,
doc/sensor_front_layout.png and doc/comparator_layout.png from those GDS
files.
`make fit` reruns the npn13G2 ideality fit and rewrites tsense/constants.py.
`make flow` takes the controller through the stock OpenROAD flow in build/flow.
`make plots` redraws the datasheet's curves in doc/ from the last sign-off run
and the last `make accuracy` run, and the thermal monitor's flags from a run of
model/monitor_ramp.sv, and installs matplotlib for it.
`.ci/run` installs what CI needs and calls `make test`. Besides ngspice, xschem,
Magic, Netgen, KLayout, Yosys, Icarus Verilog and Verilator, CI needs OpenROAD
with its flow scripts at $FLOW_HOME.

Three longer runs stay outside CI. The first two write their tables into
doc/corners.rst, misses too, and the third writes build/accuracy/accuracy.txt,
whose figures the datasheet gives:

| Command | What it runs | Cost |
|---|---|---|
| `make crossings` | every block bench, the settling and comparator noise benches and the temperature bench at the three corner crossings (corners/crossings.toml) | 36 CPU minutes, 5.3 minutes of wall time on 8 cores |
| `make mismatch` | the temperature bench over 20 fixed mismatch seeds at tt | 127 CPU minutes, 21 minutes of wall time on 8 cores shared with a crossing run |
| `make accuracy` | the real-number model over 40 parts with mismatch and noise, each trimmed on the mean of 64 readings at 27 °C, reading by reading and with the monitor averaging blocks of 16 | 22 minutes of wall time with 3 processes on a machine shared with other runs (tree of commit a903ae8) |

## Layout of the repository

| Folder | Content |
|---|---|
| xschem/ | leaf schematics and symbols |
| spice/ | hand-written SPICE levels above the leaves |
| rtl/ | the controller and its d_cosim wrapper |
| model/ | the real-number model and its Icarus benches |
| bench/ | ngspice decks and harnesses |
| tsense/ | conversion, trim, INL, bench and plot scripts in Python |
| layout/ | the Magic scripts of the capacitor DAC, the sensor front and the comparator, the front's npn13G2 cells, the plot script and the comparator's plate-coupling table |
| flow/ | synthesis, power pricing and the OpenROAD flow of the controller |
| signoff/ | configurations, locked limits and the pending list |
| corners/ | the crossing configuration, run outside CI |
| doc/ | datasheet, design review, corner tables, design failure notes |
| tests/ | pytest tests and planted faults |
