=====================================
autoswapthermometer real-number model
=====================================

1 Design
========

model/sensor_model.sv models the analog core of the sensor in
SystemVerilog with real numbers. It is driven by the controller's switch
signals, so the two conversions of a reading, with the order of the currents
swapped, come from rtl/sensor_controller.sv itself.

The sensing node follows VBE of QS at the die temperature,

    VBE(I, T) = VBE0 + s (T - 27 C) + n(T) (k T / q) ln(I / 0.5 uA),    n(T) = n0 (1 + alpha (T - 27 C))

so that dVBE = n(T) (k T / q) ln(r) for a mirror ratio r. The model holds
both top plates, both buses and the bottom plate of every bit of both arrays
as nodes, joined by the bit capacitances, the plate coupling and the
parasitics of the plates and buses to ground. After every switch event each
driven node takes its source and each floating group of nodes keeps its
charge. Passive correlated double sampling and vcm-based switching follow
from this as the controller moves the switches. A group that has just
floated takes a sampled charge of variance k T C, where C is its
capacitance to every other node. The comparator decides on the rising edge
of strobe on the plate difference plus its offset and a Gaussian sample of
its noise. bias_ok is high while enable is high and the pin current lies
above the bias-present threshold.

2 Ports
=======

The ports of sensor_model are given in the next table.

==============================================  =========  ==========================================
Port                                            Direction  Description
==============================================  =========  ==========================================
celsius                                         real in    die temperature in C
bias_ua                                         real in    bias current at the pin in uA
enable, high, preamp_on                         in         as the controller drives the core
top_a, top_b, sample_a, sample_b                in         as the controller drives the core
connect_a, connect_b, short_bus                 in         as the controller drives the core
mid[9:0], up[8:0], down[8:0], strobe            in         as the controller drives the core
decision                                        out        high when plate A is above plate B
bias_ok                                         out        bias-present check
==============================================  =========  ==========================================

3 Parameter file
================

The plusarg +model_parameters=PATH names a text file of one ``name value``
line each, and +model_seed=N seeds the noise (1 by default). A missing,
repeated, unknown or unreadable name stops the simulation. The names are
given in the next table.

========================  ======  ====================================================
Name                      Unit    Meaning
========================  ======  ====================================================
cap_a_0 to cap_a_9        fF      bit capacitance of array A to plate_a (9 is the dummy)
cap_b_0 to cap_b_9        fF      bit capacitance of array B to plate_b
parasitic_a, _b           fF      plate to ground beyond its bits
plate_coupling            fF      plate_a to plate_b
bus_a, bus_b              fF      sampling bus to ground
vcm, vmid, vrefp, vrefn   V       references
ideality_n0, _alpha               n(T) of the conversion
mirror_ratio                      16x current over 1x current
vbe_reference             V       VBE0, at 0.5 uA and 27 C
vbe_slope                 V/K     s
comparator_offset_uv      uV      added to the plate difference
comparator_noise_uv       uV      rms noise of each decision
sampling_noise                    1 for k T C noise of each sample, 0 for none
bias_threshold_na         nA      pin current at which bias_ok rises
sense_1x, sense_16x       V       optional pair, the sensing node taken from a run
========================  ======  ====================================================

``python3 -m tsense.model`` writes a nominal file to build/model/nominal.txt:
ideal binary weights of 6.32 fF units, the benches' references, the ideality
fit, no noise and no offset. Its VBE0 and slope are those of npn13G2 alone at
tt (bench/npn_fit.sp), and its threshold is the bias_check_block figure at tt
given in section 4 of the autoswapthermometer datasheet.

4 Benches
=========

model_inl runs at each corner. It simulates capacitor_dac from its extracted
layout with the kit's mismatch sections and seeds 1 to 4 (bench/dac_weights.sp,
the AC current into each held plate as one bit moves), the comparator's offset
with the same seeds (bench/comparator_offset.sp, a bisection over single
decisions), the comparator's noise (bench/comparator_noise.sp, an estimate from
.noise) and the bias-present threshold (bench/bias_check_block.sp). The
model then converts 6400 points over +-100 mV (model/inl_bench.sv), one first
conversion each with a dVBE source in place of the sensor. The first
conversion alone is the DAC's transfer, and the second reuses the same DAC
states mirrored, so a whole reading would add cycles and no nonlinearity.
Sampling and comparator noise are off for this sweep, because INL is a
static figure and a code-density estimate with 0.3 LSB of noise would need
about 100 000 conversions a sample to stay within 0.05 LSB. The transition
levels come from code density at 8 points an LSB, and the INL is taken
against their least-squares line. inl_lsb is the largest over the four
samples, with its sign. Each run also checks that the bit ratios move from
seed to seed, so that every cap_cmim instance has its own draw.

The temperature bench compares the model with each transistor reading at the
same corner and temperature. The model there takes the bit capacitances of a
capacitor_dac run without mismatch and the sensing node of a run of the
reading's circuit and sequence with the strobe held low, so that the sensor
sees capacitor_dac, the comparator's loads and the leakage of a reading. It
runs without noise or offset. model_error is the model's reading minus the
transistor reading in LSB of the reading.

Every reading of model/reading_bench.sv is also given before quantisation,
because the reading itself moves in half-LSB steps. The model records the
plate difference (plate A less plate B, without the comparator's offset and
noise) at each strobe, and the move of that difference as bit 0 leaves vmid
at the start of the last bit cycle. For each conversion the bench takes the
DAC state after its last switching, which is the code less its last
decision, and adds the difference left at the last strobe in units of that
bit-0 step. A positive difference decides 1. Adding the difference to the
whole code would count the last decision twice. With nominal parameters
u1 = 511 + D and u2 = 511 - D, where D is the sensed dVBE over the LSB of
0.25 mV, so the figure returns D while the quantised reading falls on
k + 0.5. A comparator offset moves the quantised reading by 0 or 0.5 LSB,
depending on which codes it carries across an edge, and leaves the figure
before quantisation unchanged. The figures printed for each reading are
given in the next table.

==============  ======  ===================================================
Figure          Unit    Meaning
==============  ======  ===================================================
u1, u2          code    conversion 1 and 2 before quantisation
reading_lsb     LSB     (u1 - u2) / 2, the reading before quantisation
==============  ======  ===================================================

``make accuracy`` runs the model over 40 parts (seeds 101 to 140) at tt and
1.2 V, outside CI. Each part takes its bit capacitances and comparator offset
as model_inl does, and its sensing node at 1x and 16x at each temperature
from an operating point of sensor_front with mismatch (bench/front_levels.sp).
Sampling and comparator noise are on. Each part is trimmed on the mean of 64
readings at 27 C and read 8 times at each temperature. The same parts run a
second time with the thermal monitor averaging blocks of 16 readings
(model/reading_bench.sv with +average=2), trimmed on four averaged results
and read as 8 averaged results at each temperature.

logic_bench (bench/logic_bench.sv) runs the controller's RTL around the
model with nominal parameters and checks the readings, the sequence and the
thermal monitor case by case. model/monitor_ramp.sv runs the nominal model
with periodic high over a temperature ramp read from a file, one line a
reading, and prints the flags after each reading (python3 -m
tsense.monitor_ramp). It draws the datasheet's plot of the flags.

5 Results
=========

The figures of model_inl are given in the next table, each from one run of
``signoff sim signoff/autoswapthermometer.toml model_inl --corner CORNER``.
The bit capacitances come from the extracted layout.

=========  ==========  ==============  ==========================  ==============
Corner     inl_lsb     Wall time       Comparator noise (uV rms)   Threshold (nA)
=========  ==========  ==============  ==========================  ==============
tt         -0.219      3 min 15 s      51.7                        82.3
ss_cold    +0.221      3 min 15 s      45.0                        82.1
ff_hot     +0.255      3 min 25 s      62.3                        44.4
=========  ==========  ==============  ==========================  ==============

The clean-clone CI run named in the README gave the same three figures of
inl_lsb.

The planted fault capacitor_dac_bit8_unit (one bit-8 unit of array A on the
bit-7 line) gave an inl_lsb of +1.141 at tt, -1.137 at ss_cold and +1.126 at
ff_hot, from the same command run in a copy with the patch applied and
``make layout`` rebuilt, so every corner catches it.

The temperature bench of the clean-clone CI run named in the README gave
the agreement in the next table, in LSB of the reading, with the dVBE of the
sensor_front run. The controller had by then been reset from power-up in the
reading decks, and the transistor readings differ by up to 0.5 LSB from runs
made before that fix.

=========  =============  ================  ===========  ==============
Corner     Temperature    Transistor        Model        dVBE (mV)
=========  =============  ================  ===========  ==============
tt         -40 C          225.5             225.5        56.385
tt         27 C           293.5             293.5        73.404
tt         125 C          396.0             395.5        98.954
ss_cold    -40 C          225.5             225.5        56.383
ss_cold    27 C           293.5             293.5        73.406
ss_cold    125 C          396.0             395.5        98.984
ff_hot     -40 C          226.0             225.5        56.376
ff_hot     27 C           293.5             293.5        73.392
ff_hot     125 C          395.5             395.5        98.944
=========  =============  ================  ===========  ==============

``make accuracy`` on commit 6d79d0f, over 40 parts, gave the error after trim
in the next table.

=============  ===========  ===========
Temperature    Mean (C)     3 sigma (C)
=============  ===========  ===========
-40 C          +0.05        0.97
27 C           +0.01        0.83
125 C          +0.08        1.09
=============  ===========  ===========
