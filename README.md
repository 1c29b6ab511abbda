# autoswapthermometer

autoswapthermometer is a die-temperature sensor IP for a power-management chip
on IHP SG13G2. It reads -40 °C to 125 °C within ±3 °C after a one-point trim and
draws at most 2 µA on average at one reading per millisecond. A switched PMOS
mirror forces 0.5 µA, then 8 µA, into one npn13G2. Two cap_cmim arrays sample
both base-emitter voltages and subtract them by passive correlated double
sampling, and a 10-bit SAR converts the difference twice, with the current order
swapped, so that half the difference of the two codes cancels the comparator
offset. The datasheet is doc/datasheet.rst.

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
  | sensor_controller: one-hot stages, code register, swap and average,  |
  | range check, kit clock gates                                         |
  +----------------------------------------------------------------------+
      clk  rst_n  start                 result[10:0] valid error busy
```

## Results

The table below is written by `python3 -m tsense.results` from the report of the
sign-off run named under it. Every figure comes from the schematic: no layout is
drawn yet and the real-number model is not built yet.

<!-- results begin -->
<!-- results end -->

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
| `make reading` | builds the netlists and the d_cosim controller, runs one reading at the typical corner on transistors, and prints the code and the untrimmed temperature |
| `make test` | runs everything that CI runs: pytest, then `signoff run` on each configuration in signoff/ |

`make fit` reruns the npn13G2 ideality fit and rewrites tsense/constants.py.
`.ci/run` installs what CI needs and calls `make test`.

## Layout of the repository

| Folder | Content |
|---|---|
| xschem/ | leaf schematics and symbols |
| spice/ | hand-written SPICE levels above the leaves |
| rtl/ | the controller and its d_cosim wrapper |
| bench/ | ngspice decks and harnesses |
| tsense/ | conversion, trim and bench scripts in Python |
| flow/ | synthesis of the controller onto sg13g2_stdcell |
| signoff/ | configuration, locked limits and the pending list |
| doc/ | datasheet, design review, design failure notes |
| tests/ | pytest tests and planted faults |
