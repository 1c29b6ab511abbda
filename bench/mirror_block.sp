* mirror_block: sensor_front warm-up, current steps and steering leakage
* ============================================================================
* mirror_block.sp    sensor_front warm-up, steps and leakage
* ============================================================================

.include $ROOT/spice/sensor_front.spice
.include $ROOT/spice/capacitor_dac.spice
.include $ROOT/spice/comparator.spice
.include $ROOT/bench/bias_sink.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param tedge = 2n

* ---------------------------------------------------------------- supply and references
VDD      vdd    0  {vdd}
VSS      vss    0  0
VCM      vcm    0  0.8
VMID     vmid   0  0.2
VREFP    vrefp  0  0.264
VREFN    vrefn  0  0.136

* ---------------------------------------------------------------- bias sink
* the chip's 0.5 uA, as in the reading bench
VBENCH   bench_supply  0  {vdd}
XSINK    bench_supply  ibias  vss  bias_sink  current=0.5u

* ---------------------------------------------------------------- controls
* enable at 0, 1x until 20 us, 16x until 30 us, 1x hold until 70 us, 16x hold until 110 us
VENABLE  enable_s  0  pwl(0 0  {tedge} {vdd})
VHIGH    high_s    0  pwl(0 0  20u 0  {20u+tedge} {vdd}  30u {vdd}  {30u+tedge} 0
+                             70u 0  {70u+tedge} {vdd})

* The arrays load the node as in a reading. A joins from vmid after enable
* and B at the 16x step, as in conversion 1. At 27 us both return to vmid,
* and then A samples at 16x and B joins one cycle before the 1x step, as in
* conversion 2. B stays on the node through both holds.
VSAMPA   sampa_s   0  pwl(0 0  50n 0  {50n+tedge} {vdd}  27u {vdd}  {27u+tedge} 0
+                             28u 0  {28u+tedge} {vdd})
VCONA    cona_s    0  pwl(0 0  50n 0  {50n+tedge} {vdd}  20u {vdd}  {20u+tedge} 0
+                             28u 0  {28u+tedge} {vdd}  29u {vdd}  {29u+tedge} 0)
VSAMPB   sampb_s   0  pwl(0 0  20u 0  {20u+tedge} {vdd}  27u {vdd}  {27u+tedge} 0
+                             29u 0  {29u+tedge} {vdd})
VCONB    conb_s    0  pwl(0 0  20u 0  {20u+tedge} {vdd}  27u {vdd}  {27u+tedge} 0
+                             29u 0  {29u+tedge} {vdd})
* Every bit is at vmid exactly while A does not sample, as the controller's
* mid lines are, since the two arrays share them.
VMIDS    mid_s     0  pwl(0 {vdd}  50n {vdd}  {50n+tedge} 0  27u 0  {27u+tedge} {vdd}
+                             28u {vdd}  {28u+tedge} 0)
VLOW     low_s     0  0

XBENABLE enable    enable_s  vdd  vss  sg13g2_buf_2
XBHIGH   high      high_s    vdd  vss  sg13g2_buf_2
XBSAMPA  sample_a  sampa_s   vdd  vss  sg13g2_buf_2
XBCONA   connect_a cona_s    vdd  vss  sg13g2_buf_2
XBSAMPB  sample_b  sampb_s   vdd  vss  sg13g2_buf_2
XBCONB   connect_b conb_s    vdd  vss  sg13g2_buf_2
XBSHORT  short     low_s     vdd  vss  sg13g2_buf_2
XBMID9   mid9      mid_s     vdd  vss  sg13g2_buf_2
XBMID8   mid8      mid_s     vdd  vss  sg13g2_buf_2
XBMID7   mid7      mid_s     vdd  vss  sg13g2_buf_2
XBMID6   mid6      mid_s     vdd  vss  sg13g2_buf_2
XBMID5   mid5      mid_s     vdd  vss  sg13g2_buf_2
XBMID4   mid4      mid_s     vdd  vss  sg13g2_buf_2
XBMID3   mid3      mid_s     vdd  vss  sg13g2_buf_2
XBMID2   mid2      mid_s     vdd  vss  sg13g2_buf_2
XBMID1   mid1      mid_s     vdd  vss  sg13g2_buf_2
XBMID0   mid0      mid_s     vdd  vss  sg13g2_buf_2
XBUP8    up8       low_s     vdd  vss  sg13g2_buf_2
XBUP7    up7       low_s     vdd  vss  sg13g2_buf_2
XBUP6    up6       low_s     vdd  vss  sg13g2_buf_2
XBUP5    up5       low_s     vdd  vss  sg13g2_buf_2
XBUP4    up4       low_s     vdd  vss  sg13g2_buf_2
XBUP3    up3       low_s     vdd  vss  sg13g2_buf_2
XBUP2    up2       low_s     vdd  vss  sg13g2_buf_2
XBUP1    up1       low_s     vdd  vss  sg13g2_buf_2
XBUP0    up0       low_s     vdd  vss  sg13g2_buf_2
XBDOWN8  down8     low_s     vdd  vss  sg13g2_buf_2
XBDOWN7  down7     low_s     vdd  vss  sg13g2_buf_2
XBDOWN6  down6     low_s     vdd  vss  sg13g2_buf_2
XBDOWN5  down5     low_s     vdd  vss  sg13g2_buf_2
XBDOWN4  down4     low_s     vdd  vss  sg13g2_buf_2
XBDOWN3  down3     low_s     vdd  vss  sg13g2_buf_2
XBDOWN2  down2     low_s     vdd  vss  sg13g2_buf_2
XBDOWN1  down1     low_s     vdd  vss  sg13g2_buf_2
XBDOWN0  down0     low_s     vdd  vss  sg13g2_buf_2

* ---------------------------------------------------------------- device under test
* The sensing node leaves the block through an ammeter, since a drawn block
* keeps no device names but its npn13G2s.
XDUT     vdd  vss  ibias  enable  high  sense_pin  bias_p  bias_ok  sensor_front
VSENSE   sense_pin  sense  0

* ---------------------------------------------------------------- wire load estimates
* estimate, sensing node out to the bus switches of the DAC
CWSENSE  sense   vss  100f
* estimate, gate line out to the preamp tail
CWBIAS   bias_p  vss  100f

* ---------------------------------------------------------------- arrays and comparator
* The top plates sit at vcm through the comparator's own switches, as while
* the arrays sample, and the preamp is on from enable, as in a reading, so
* bias_p carries the tail's own gate.
XDAC     plate_a  plate_b  sense  vrefp  vrefn  vmid  sample_a  sample_b  connect_a  connect_b
+        short  mid9  mid8  mid7  mid6  mid5  mid4  mid3  mid2  mid1  mid0
+        up8  up7  up6  up5  up4  up3  up2  up1  up0
+        down8  down7  down6  down5  down4  down3  down2  down1  down0  vdd  vss  capacitor_dac
* estimate, each top plate from the DAC to the comparator's switches
CWPLATE_A  plate_a  vss  10f
CWPLATE_B  plate_b  vss  10f
VTOP     top_s     0  {vdd}
XBTOPA   top_a     top_s     vdd  vss  sg13g2_buf_2
XBTOPB   top_b     top_s     vdd  vss  sg13g2_buf_2
XBPRE    preamp_on enable_s  vdd  vss  sg13g2_buf_2
XBSTROBE strobe    low_s     vdd  vss  sg13g2_buf_2
XCMP     plate_a  plate_b  vcm  top_a  top_b  preamp_on  strobe  decision  bias_p  vdd  vss  comparator

.control
set num_threads=1

* ---------------------------------------------------------------- transient
let units = 16
save v(sense) v(xdut.dummy) i(vsense)
save @q.xdut.xqs.qnpn13g2[ic] @q.xdut.xqs.qnpn13g2[ib]
save @q.xdut.xqd.qnpn13g2[ic] @q.xdut.xqd.qnpn13g2[ib]
save v(xdut.xu0.drain) v(xdut.xu1.drain) v(xdut.xu2.drain) v(xdut.xu3.drain) v(xdut.xu4.drain) v(xdut.xu5.drain) v(xdut.xu6.drain) v(xdut.xu7.drain)
save v(xdut.xu8.drain) v(xdut.xu9.drain) v(xdut.xu10.drain) v(xdut.xu11.drain) v(xdut.xu12.drain) v(xdut.xu13.drain) v(xdut.xu14.drain) v(xdut.xu15.drain)
tran 10n 110u

* ---------------------------------------------------------------- final values
* Held 40 us after the last step, so these stand for the settled 1x and 16x VBE
meas tran vsense_1x  find v(sense) at=70u
meas tran vsense_16x find v(sense) at=110u

* ---------------------------------------------------------------- settling
* Errors are read from the difference waveform, because meas keeps only seven
* digits of an absolute node voltage.
let error_1x  = 1000*(v(sense) - vsense_1x)
let error_16x = 1000*(v(sense) - vsense_16x)
meas tran base_1x    find error_1x  at=70u
meas tran base_16x   find error_16x at=110u
meas tran warm_1x    find error_1x  at=19.99u
meas tran up_16x     find error_16x at=24u
meas tran down_1x    find error_1x  at=34u
meas tran hold_1x    find error_1x  at=60u
meas tran hold_16x   find error_16x at=100u

* ---------------------------------------------------------------- sense and dummy currents
* Only the pin and the two diodes are read, so the bench runs unchanged on an
* extracted block. The sensing node takes QS and the pin, the dummy line QD.
let isense = @q.xdut.xqs.qnpn13g2[ic] + @q.xdut.xqs.qnpn13g2[ib] + i(vsense)
let idummy = @q.xdut.xqd.qnpn13g2[ic] + @q.xdut.xqd.qnpn13g2[ib]
let itotal = isense + idummy
meas tran isense_1x  find isense at=70u
meas tran isense_16x find isense at=110u
meas tran itotal_1x  find itotal at=70u
meas tran itotal_16x find itotal at=110u
meas tran drain0_1x  find v(xdut.xu0.drain) at=70u
meas tran drain0_16x find v(xdut.xu0.drain) at=110u
meas tran sense_1x   find v(sense) at=70u

* ---------------------------------------------------------------- unit currents
* Every unit current ends in QS or QD, so the two sums give the units' drain
* conductance g, taken as equal for all sixteen. Unit 0's own 1x current
* follows from the 16x sum and the change of its drain voltage, and what QS
* takes beyond it at 1x is the leakage of the off steering switches.
* Probes are written out in full, as an extracted block's names need
let drain_sum = v(xdut.xu0.drain) + v(xdut.xu1.drain) + v(xdut.xu2.drain) + v(xdut.xu3.drain) + v(xdut.xu4.drain) + v(xdut.xu5.drain)
let drain_sum = drain_sum + v(xdut.xu6.drain) + v(xdut.xu7.drain) + v(xdut.xu8.drain) + v(xdut.xu9.drain) + v(xdut.xu10.drain)
let drain_sum = drain_sum + v(xdut.xu11.drain) + v(xdut.xu12.drain) + v(xdut.xu13.drain) + v(xdut.xu14.drain) + v(xdut.xu15.drain)
meas tran sum_1x  find drain_sum at=70u
meas tran sum_16x find drain_sum at=110u
let drain_step = sum_1x - sum_16x
let drain_mean_16x = sum_16x/units
let imean_16x = itotal_16x/units
let conductance = (itotal_16x - itotal_1x)/drain_step
let iunit_1x  = imean_16x - conductance*(drain0_1x - drain_mean_16x)
let leak_1x   = isense_1x - iunit_1x
let drop_1x   = drain0_1x - sense_1x

* ---------------------------------------------------------------- figures
let dvbe_mv               = 1000*(vsense_16x - vsense_1x)
let warmup_error_mv       = warm_1x - base_1x
let step_up_error_mv      = up_16x - base_16x
let step_down_error_mv    = down_1x - base_1x
let hold_drift_mv         = max(abs(hold_1x - base_1x), abs(hold_16x - base_16x))
let sense_current_1x_ua   = 1e6*isense_1x
let ratio_error_pct       = 100*(isense_16x/(16*isense_1x) - 1)
let drain_ratio_error_pct = 100*((imean_16x - conductance*(drain0_16x - drain_mean_16x))/iunit_1x - 1)
let switch_drop_mv        = 1000*drop_1x
let leak_na               = 1e9*leak_1x
echo "vbe_1x_v = $&vsense_1x"
echo "vbe_16x_v = $&vsense_16x"
echo "dvbe_mv = $&dvbe_mv"
echo "warmup_error_mv = $&warmup_error_mv"
echo "step_up_error_mv = $&step_up_error_mv"
echo "step_down_error_mv = $&step_down_error_mv"
echo "hold_drift_mv = $&hold_drift_mv"
echo "sense_current_1x_ua = $&sense_current_1x_ua"
echo "ratio_error_pct = $&ratio_error_pct"
echo "drain_ratio_error_pct = $&drain_ratio_error_pct"
echo "switch_drop_mv = $&switch_drop_mv"
echo "leak_na = $&leak_na"
.endc

.end
