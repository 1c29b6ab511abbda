* bias_check_block: threshold of the bias-present check
* ============================================================================
* bias_check_block.sp    bias-present threshold and idle current
* ============================================================================

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/spice/sensor_front.spice

* ---------------------------------------------------------------- supply and controls
* The buffers have a supply of their own, so that the front's current is read alone.
vsupply  vdd       0  {vdd}
vlogic   vdd_logic 0  {vdd}
vground  vss       0  0
venable  enable_s  0  {vdd}
vhigh    high_s    0  0
XBENABLE enable    enable_s  vdd_logic  vss  sg13g2_buf_2
XBHIGH   high      high_s    vdd_logic  vss  sg13g2_buf_2

* ---------------------------------------------------------------- front
* The swept current is the chip's bias, sunk from the front's pin. The check
* copies the reference that this current sets, as in a reading.
ipin     ibias     vss  0.5u
XDUT     vdd  vss  ibias  enable  high  sense  bias_p  bias_ok  sensor_front
XBLOAD   bias_ok_buffered  bias_ok  vdd_logic  vss  sg13g2_buf_1

.control
set num_threads=1

* ---------------------------------------------------------------- threshold
dc ipin 1n 400n 0.25n
let half = v(vdd) / 2
meas dc threshold when v(bias_ok)=half rise=1
meas dc level_10n  find v(bias_ok) at=10n
meas dc level_400n find v(bias_ok) at=400n
let threshold_na = 1e9 * threshold
let ok_at_10n    = level_10n gt v(vdd)[0] / 2
let ok_at_400n   = level_400n gt v(vdd)[0] / 2
print threshold_na ok_at_10n ok_at_400n

* ---------------------------------------------------------------- enable low
* The front is idle and its reference pulled to vdd, as between readings.
* The check shares the front's supply, so the current is the whole front's.
alter venable dc = 0
alter ipin dc = 0
op
let front_idle_current_na = -1e9 * i(vsupply)
let ok_idle = v(bias_ok) gt v(vdd) / 2
print front_idle_current_na ok_idle
.endc
.end
