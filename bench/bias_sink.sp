* bias_sink: current delivered at the ibias pin over its voltage range
* ============================================================================
* bias_sink.sp    sink current against pin voltage
* ============================================================================

.include $ROOT/bench/bias_sink.spice

.param bias_current = 0.5u
.csparam nominal = {bias_current}

* ---------------------------------------------------------------- supplies
vbench   bench_supply  0      {vdd}
vground  vss           0      0

* ---------------------------------------------------------------- pin sweep
* position runs from 0 to 1, so the pin goes from 0.3 V to the corner's vdd
vposition position     0      0
bpin     pin_source    0      v = 0.3 + ({vdd} - 0.3) * v(position)
vpin     pin_source    pin    0

xsink    bench_supply  pin    vss  bias_sink  current={bias_current}

.control
set num_threads=1
dc vposition 0 1 0.01

* ---------------------------------------------------------------- deviation
let deviation = 100 * (i(vpin) / nominal - 1)
meas dc deviation_low  min deviation
meas dc deviation_high max deviation
meas dc pin_low  find v(pin) at=0
meas dc pin_high find v(pin) at=1
let worst_deviation_pct = deviation_high * (abs(deviation_high) ge abs(deviation_low))
+                       + deviation_low  * (abs(deviation_high) lt abs(deviation_low))
let sink_ua = 1e6 * i(vpin)
meas dc current_low_ua  find sink_ua at=0
meas dc current_high_ua find sink_ua at=1
print pin_low pin_high current_low_ua current_high_ua worst_deviation_pct
.endc
.end
