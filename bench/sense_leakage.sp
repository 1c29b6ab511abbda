sense_leakage: leakage into the sensing node in the four sampling states of a reading

* ============================================================================
* sense_leakage.sp    leakage into the sensing node while sampling
* ============================================================================

.include $ROOT/spice/sensor_front.spice
.include $ROOT/spice/capacitor_dac.spice
.include $ROOT/spice/comparator.spice
.include $ROOT/bench/bias_sink.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param t_rise = 2n

* ---------------------------------------------------------------- supply and references
* references through a 100 Ohm source, with no decoupling
VDD    vdd        0  {vdd}
VSS    vss        0  0
VCM    vcm_src    0  0.800
VMID   vmid_src   0  0.200
VREFP  vrefp_src  0  0.264
VREFN  vrefn_src  0  0.136
RCM    vcm_src    vcm    100
RMID   vmid_src   vmid   100
RREFP  vrefp_src  vrefp  100
RREFN  vrefn_src  vrefn  100

* ---------------------------------------------------------------- bias sink
* the chip's 0.5 uA, as in the reading bench
VBENCH  bench_supply  0  {vdd}
XSINK   bench_supply  ibias  vss  bias_sink  current=0.5u

* ---------------------------------------------------------------- controls
* Each state is held far longer than in a reading, so that the charging
* current of the arrays has died away and only leakage is left at the end.
*   2 us   conversion 1, A samples at 1x, B floats at vmid
*  27 us   hold A
*  28 us   B samples at 16x, A holds
*  43 us   hold B, then both arrays back to vmid at 44 us
*  46 us   conversion 2, A samples at 16x, B floats at vmid
*  61 us   hold A
*  62 us   B joins at 16x, then samples at 1x from 63 us, A holds
*  78 us   end
VENABLE_IN    enable_in    0  pwl(0 0 2u 0 {2u+t_rise} {vdd})
VHIGH_IN      high_in      0  pwl(0 0 28u 0 {28u+t_rise} {vdd} 63u {vdd} {63u+t_rise} 0)
VTOP_A_IN     top_a_in     0  pwl(0 {vdd} 27u {vdd} {27u+t_rise} 0 44u 0 {44u+t_rise} {vdd}
+                                 61u {vdd} {61u+t_rise} 0)
VTOP_B_IN     top_b_in     0  pwl(0 {vdd} 43u {vdd} {43u+t_rise} 0 44u 0 {44u+t_rise} {vdd})
VSAMPLE_A_IN  sample_a_in  0  pwl(0 0 2u 0 {2u+t_rise} {vdd} 44u {vdd} {44u+t_rise} 0
+                                 46u 0 {46u+t_rise} {vdd})
VSAMPLE_B_IN  sample_b_in  0  pwl(0 0 28u 0 {28u+t_rise} {vdd} 44u {vdd} {44u+t_rise} 0
+                                 62u 0 {62u+t_rise} {vdd})
VCONNECT_A_IN connect_a_in 0  pwl(0 0 2u 0 {2u+t_rise} {vdd} 28u {vdd} {28u+t_rise} 0
+                                 46u 0 {46u+t_rise} {vdd} 62u {vdd} {62u+t_rise} 0)
VCONNECT_B_IN connect_b_in 0  pwl(0 0 28u 0 {28u+t_rise} {vdd} 44u {vdd} {44u+t_rise} 0
+                                 62u 0 {62u+t_rise} {vdd})
VMID_IN       mid_in       0  pwl(0 {vdd} 2u {vdd} {2u+t_rise} 0 44u 0 {44u+t_rise} {vdd}
+                                 46u {vdd} {46u+t_rise} 0)
VLOW_IN       low_in       0  0
VON_IN        on_in        0  {vdd}

XBUF_ENABLE    enable    enable_in    vdd vss sg13g2_buf_2
XBUF_HIGH      high      high_in      vdd vss sg13g2_buf_2
XBUF_TOP_A     top_a     top_a_in     vdd vss sg13g2_buf_2
XBUF_TOP_B     top_b     top_b_in     vdd vss sg13g2_buf_2
XBUF_SAMPLE_A  sample_a  sample_a_in  vdd vss sg13g2_buf_2
XBUF_SAMPLE_B  sample_b  sample_b_in  vdd vss sg13g2_buf_2
XBUF_CONNECT_A connect_a connect_a_in vdd vss sg13g2_buf_2
XBUF_CONNECT_B connect_b connect_b_in vdd vss sg13g2_buf_2
XBUF_SHORT     short     low_in       vdd vss sg13g2_buf_2
XBUF_PREAMP    preamp_on on_in        vdd vss sg13g2_buf_2
XBUF_STROBE    strobe    low_in       vdd vss sg13g2_buf_2
XBUF_MID9      mid9      mid_in       vdd vss sg13g2_buf_2
XBUF_MID8      mid8      mid_in       vdd vss sg13g2_buf_2
XBUF_MID7      mid7      mid_in       vdd vss sg13g2_buf_2
XBUF_MID6      mid6      mid_in       vdd vss sg13g2_buf_2
XBUF_MID5      mid5      mid_in       vdd vss sg13g2_buf_2
XBUF_MID4      mid4      mid_in       vdd vss sg13g2_buf_2
XBUF_MID3      mid3      mid_in       vdd vss sg13g2_buf_2
XBUF_MID2      mid2      mid_in       vdd vss sg13g2_buf_2
XBUF_MID1      mid1      mid_in       vdd vss sg13g2_buf_2
XBUF_MID0      mid0      mid_in       vdd vss sg13g2_buf_2
XBUF_UP8       up8       low_in       vdd vss sg13g2_buf_2
XBUF_UP7       up7       low_in       vdd vss sg13g2_buf_2
XBUF_UP6       up6       low_in       vdd vss sg13g2_buf_2
XBUF_UP5       up5       low_in       vdd vss sg13g2_buf_2
XBUF_UP4       up4       low_in       vdd vss sg13g2_buf_2
XBUF_UP3       up3       low_in       vdd vss sg13g2_buf_2
XBUF_UP2       up2       low_in       vdd vss sg13g2_buf_2
XBUF_UP1       up1       low_in       vdd vss sg13g2_buf_2
XBUF_UP0       up0       low_in       vdd vss sg13g2_buf_2
XBUF_DOWN8     down8     low_in       vdd vss sg13g2_buf_2
XBUF_DOWN7     down7     low_in       vdd vss sg13g2_buf_2
XBUF_DOWN6     down6     low_in       vdd vss sg13g2_buf_2
XBUF_DOWN5     down5     low_in       vdd vss sg13g2_buf_2
XBUF_DOWN4     down4     low_in       vdd vss sg13g2_buf_2
XBUF_DOWN3     down3     low_in       vdd vss sg13g2_buf_2
XBUF_DOWN2     down2     low_in       vdd vss sg13g2_buf_2
XBUF_DOWN1     down1     low_in       vdd vss sg13g2_buf_2
XBUF_DOWN0     down0     low_in       vdd vss sg13g2_buf_2

* ---------------------------------------------------------------- device under test
XFRONT  vdd  vss  ibias  enable  high  sense  bias_p  bias_ok  sensor_front

* The DAC's sense port through an ammeter
VPORT   sense  dac_sense  0

* ---------------------------------------------------------------- wire load estimates
* estimate, sensing node out to the bus switches of the DAC
CWSENSE sense   vss  100f
* estimate, gate line out to the preamp tail
CWBIAS  bias_p  vss  100f
XDAC plate_a plate_b dac_sense vrefp vrefn vmid sample_a sample_b connect_a connect_b
+ short mid9 mid8 mid7 mid6 mid5 mid4 mid3 mid2 mid1 mid0
+ up8 up7 up6 up5 up4 up3 up2 up1 up0 down8 down7 down6 down5 down4 down3
+ down2 down1 down0 vdd vss capacitor_dac

* ---------------------------------------------------------------- comparator
* The preamp is biased through the whole reading, from the front's bias_p,
* and no strobe comes while the arrays sample.
XCOMP   plate_a  plate_b  vcm  top_a  top_b  preamp_on  strobe  decision  bias_p  vdd  vss  comparator
XLOAD   decision_out  decision  vdd  vss  sg13g2_buf_2
* estimates, plate routes between the DAC and the comparator
CWPLATE_A  plate_a  vss  10f
CWPLATE_B  plate_b  vss  10f

.control
set num_threads=1

* ---------------------------------------------------------------- transient
let units = 16
save v(sense) i(vport)
save @q.xfront.xqs.qnpn13g2[ic] @q.xfront.xqs.qnpn13g2[ib]
save @q.xfront.xqd.qnpn13g2[ic] @q.xfront.xqd.qnpn13g2[ib]
save v(xfront.xu0.drain) v(xfront.xu1.drain) v(xfront.xu2.drain) v(xfront.xu3.drain) v(xfront.xu4.drain) v(xfront.xu5.drain) v(xfront.xu6.drain) v(xfront.xu7.drain)
save v(xfront.xu8.drain) v(xfront.xu9.drain) v(xfront.xu10.drain) v(xfront.xu11.drain) v(xfront.xu12.drain) v(xfront.xu13.drain) v(xfront.xu14.drain) v(xfront.xu15.drain)
tran 10n 78u

* ---------------------------------------------------------------- currents into the sensing node
* Only the DAC's port and the two diodes are read, so the bench runs
* unchanged on an extracted front. What the front delivers into the node goes
* to QS and the port, and every unit current ends in QS, QD or the port.
let front = @q.xfront.xqs.qnpn13g2[ic] + @q.xfront.xqs.qnpn13g2[ib] + i(vport)
let total = front + @q.xfront.xqd.qnpn13g2[ic] + @q.xfront.xqd.qnpn13g2[ib]
let dac   = -i(vport)

* averaged over the last microsecond of each state, clear of the next edge
meas tran dac_a1x     avg dac   from=25.9u to=26.9u
meas tran front_a1x   avg front from=25.9u to=26.9u
meas tran total_a1x   avg total from=25.9u to=26.9u
meas tran dac_b16x    avg dac   from=41.9u to=42.9u
meas tran total_b16x  avg total from=41.9u to=42.9u
meas tran dac_a16x    avg dac   from=59.9u to=60.9u
meas tran total_a16x  avg total from=59.9u to=60.9u
meas tran dac_b1x     avg dac   from=76.9u to=77.9u
meas tran front_b1x   avg front from=76.9u to=77.9u
meas tran total_b1x   avg total from=76.9u to=77.9u
meas tran vbe_1x_v    find v(sense) at=26.9u
meas tran vbe_16x_v   find v(sense) at=42.9u

* ---------------------------------------------------------------- unit 0 at 1x
* The units' drain conductance g follows from the sums at 1x and at the 16x
* state next to it, taken as equal for all sixteen. Unit 0's own 1x current
* is then the 16x mean moved by g over its drain step, and what the front
* delivers beyond it at 1x is the steering switches' leakage.
* Probes are written out in full, as an extracted block's names need
let drain_sum = v(xfront.xu0.drain) + v(xfront.xu1.drain) + v(xfront.xu2.drain) + v(xfront.xu3.drain) + v(xfront.xu4.drain) + v(xfront.xu5.drain)
let drain_sum = drain_sum + v(xfront.xu6.drain) + v(xfront.xu7.drain) + v(xfront.xu8.drain) + v(xfront.xu9.drain) + v(xfront.xu10.drain)
let drain_sum = drain_sum + v(xfront.xu11.drain) + v(xfront.xu12.drain) + v(xfront.xu13.drain) + v(xfront.xu14.drain) + v(xfront.xu15.drain)
meas tran sum_a1x    avg drain_sum from=25.9u to=26.9u
meas tran sum_b16x   avg drain_sum from=41.9u to=42.9u
meas tran sum_a16x   avg drain_sum from=59.9u to=60.9u
meas tran sum_b1x    avg drain_sum from=76.9u to=77.9u
meas tran unit0_a1x  avg v(xfront.xu0.drain) from=25.9u to=26.9u
meas tran unit0_b1x  avg v(xfront.xu0.drain) from=76.9u to=77.9u
let step_a = sum_a1x - sum_b16x
let step_b = sum_b1x - sum_a16x
let mean_b16x = sum_b16x/units
let mean_a16x = sum_a16x/units
let g_a = (total_b16x - total_a1x)/step_a
let g_b = (total_a16x - total_b1x)/step_b
let steering_a1x = front_a1x - (total_b16x/units - g_a*(unit0_a1x - mean_b16x))
let steering_b1x = front_b1x - (total_a16x/units - g_b*(unit0_b1x - mean_a16x))

* ---------------------------------------------------------------- figures
let leak_a1x_na  = 1e9*(dac_a1x + steering_a1x)
let leak_b16x_na = 1e9*dac_b16x
let leak_a16x_na = 1e9*dac_a16x
let leak_b1x_na  = 1e9*(dac_b1x + steering_b1x)
let steering_na  = 1e9*steering_a1x

* largest magnitude, sign kept
let leak_na = leak_a1x_na
if abs(leak_b16x_na) > abs(leak_na)
  let leak_na = leak_b16x_na
end
if abs(leak_a16x_na) > abs(leak_na)
  let leak_na = leak_a16x_na
end
if abs(leak_b1x_na) > abs(leak_na)
  let leak_na = leak_b1x_na
end

print vbe_1x_v vbe_16x_v
print leak_a1x_na leak_b16x_na leak_a16x_na leak_b1x_na steering_na leak_na
.endc

.end
