* bias_check_block: threshold of the bias-present check
* ============================================================================
* bias_check_block.sp    bias-present threshold and idle current
* ============================================================================

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* ---------------------------------------------------------------- supply and reference
vsupply  vdd       0  {vdd}
vground  vss       0  0
venable  enable_s  0  {vdd}
XBENABLE enable    enable_s  vdd  vss  sg13g2_buf_2
* the sensor's bias reference, fed by the swept pin current
XMREF    bias_p    bias_p    vdd  vdd  sg13_lv_pmos  w=7u  l=4.5u
ipin     bias_p    vss       0.5u
* the front's pull-up, off while enable is high, holds bias_p at vdd when idle
XMPU     bias_p    enable    vdd  vdd  sg13_lv_pmos  w=0.3u l=4u

* own supply, so that the check's current is read alone
vcheck   vdd_check 0  {vdd}
XDUT     vdd_check  vss  bias_p  enable  bias_ok  bias_check
XBLOAD   bias_ok_buffered  bias_ok  vdd  vss  sg13g2_buf_1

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
* The reference is idle and pulled to vdd, as between readings.
alter venable dc = 0
alter ipin dc = 0
op
let idle_current_na = -1e9 * i(vcheck)
let ok_idle = v(bias_ok) gt v(vdd) / 2
print idle_current_na ok_idle
.endc
.end
