front_levels: sensing node of sensor_front at 1x and 16x over temperature

* ============================================================================
* front_levels.sp    sensing node at 1x and 16x, -40 to 125 C
* ============================================================================

* Run by tsense.accuracy after a header with the kit's mismatch sections and
* a seed, so that each run is one part's mirror and QS.

.include $ROOT/spice/sensor_front.spice
.include $ROOT/bench/bias_sink.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* ---------------------------------------------------------------- supply and bias sink
VDD      vdd    0  {vdd}
VSS      vss    0  0
VBENCH   bench_supply  0  {vdd}
XSINK    bench_supply  ibias  vss  bias_sink  current=0.5u

* ---------------------------------------------------------------- controls
VENABLE  enable_s  0  {vdd}
VHIGH    high_s    0  0
XBENABLE enable    enable_s  vdd  vss  sg13g2_buf_2
XBHIGH   high      high_s    vdd  vss  sg13g2_buf_2

* ---------------------------------------------------------------- device under test
XDUT     vdd  vss  ibias  enable  high  sense  bias_p  bias_ok  sensor_front
XMTAIL1  vdd  bias_p  vdd  vdd  sg13_lv_pmos  w=7u  l=4.5u
XMTAIL2  vdd  bias_p  vdd  vdd  sg13_lv_pmos  w=7u  l=4.5u
XMTAIL3  vdd  bias_p  vdd  vdd  sg13_lv_pmos  w=7u  l=4.5u

.control
set num_threads=1
op
let level = v(vdd)
set high_level = "$&level"
foreach celsius -40 27 125
  option temp = $celsius
  alter VHIGH dc = 0
  op
  let unit = v(sense)
  set unit_value = "$&unit"
  alter VHIGH dc = $high_level
  op
  let sixteen = v(sense)
  echo "front_$celsius = $unit_value $&sixteen"
end
.endc
.end
