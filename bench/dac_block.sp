dac_block: one passive CDS sequence and two bit steps on capacitor_dac

* ============================================================================
* dac_block.sp    capacitor_dac through one reading's sampling phases
* ============================================================================

.include $ROOT/spice/capacitor_dac.spice
.include $ROOT/spice/comparator.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param t_rise   = 2n
.param vbe1     = 0.70
.param vbe2     = 0.78

* ------------------------------------------------------------------ phases
* Both sampling phases last 6 us, as the shortest windows of a reading do.
* The other phases are one clock cycle each.
.param t_sample = 6u
.param t_a      = 1u
.param t_hold_a = {t_a + t_sample}
.param t_b      = {t_hold_a + 1u}
.param t_hold_b = {t_b + t_sample}
.param t_short  = {t_hold_b + 1u}
.param t_mid    = {t_short + 1u}
.param t_bit8   = {t_mid + 1u}
.param t_bit7   = {t_bit8 + 1u}

* --------------------------------------------- supply, references and sensor
VDD    vdd        0  {vdd}
VSS    vss        0  0

* references and vcm through a 100 Ohm source, with no decoupling
VCM    vcm_src    0  0.800
VMID   vmid_src   0  0.200
VREFP  vrefp_src  0  0.264
VREFN  vrefn_src  0  0.136
RCM    vcm_src    vcm    100
RMID   vmid_src   vmid   100
RREFP  vrefp_src  vrefp  100
RREFN  vrefn_src  vrefn  100

* The sensor steps from VBE1 to VBE2 as array A leaves it. 10 kOhm stands
* for the diode and mirror.
VSENSE  sense_src  0  pwl(0 {vbe1} {t_b} {vbe1} {t_b+20n} {vbe2})
RSENSE  sense_src  sense  10k

* ------------------------------------------------------------------ controls
* idle, sample A, hold A, sample B, hold B, short, vmid, bit 8 (down), bit 7
* (up) and a last microsecond that holds. Every signal of a phase moves on
* the same edge, as the controller moves them.
VTOP_A_IN     top_a_in     0  pwl(0 {vdd} {t_hold_a} {vdd} {t_hold_a+t_rise} 0)
VTOP_B_IN     top_b_in     0  pwl(0 {vdd} {t_hold_b} {vdd} {t_hold_b+t_rise} 0)
VSAMPLE_A_IN  sample_a_in  0  pwl(0 0 {t_a} 0 {t_a+t_rise} {vdd} {t_mid} {vdd} {t_mid+t_rise} 0)
VSAMPLE_B_IN  sample_b_in  0  pwl(0 0 {t_b} 0 {t_b+t_rise} {vdd} {t_mid} {vdd} {t_mid+t_rise} 0)
VCONNECT_A_IN connect_a_in 0  pwl(0 0 {t_a} 0 {t_a+t_rise} {vdd} {t_b} {vdd} {t_b+t_rise} 0)
VCONNECT_B_IN connect_b_in 0  pwl(0 0 {t_b} 0 {t_b+t_rise} {vdd} {t_short} {vdd} {t_short+t_rise} 0)
VSHORT_IN     short_in     0  pwl(0 0 {t_short} 0 {t_short+t_rise} {vdd} {t_mid} {vdd} {t_mid+t_rise} 0)
VMID_IN       mid_in       0  pwl(0 {vdd} {t_a} {vdd} {t_a+t_rise} 0 {t_mid} 0 {t_mid+t_rise} {vdd})
VMID8_IN      mid8_in      0  pwl(0 {vdd} {t_a} {vdd} {t_a+t_rise} 0 {t_mid} 0 {t_mid+t_rise} {vdd}
+                                 {t_bit8} {vdd} {t_bit8+t_rise} 0)
VMID7_IN      mid7_in      0  pwl(0 {vdd} {t_a} {vdd} {t_a+t_rise} 0 {t_mid} 0 {t_mid+t_rise} {vdd}
+                                 {t_bit7} {vdd} {t_bit7+t_rise} 0)
VDOWN8_IN     down8_in     0  pwl(0 0 {t_bit8} 0 {t_bit8+t_rise} {vdd})
VUP7_IN       up7_in       0  pwl(0 0 {t_bit7} 0 {t_bit7+t_rise} {vdd})
* strobe in the second half of the cycle after vmid, of both bit cycles and
* of the last microsecond, as in the bit cycles of a reading
VSTROBE_IN    strobe_in    0  pwl(0 0 {t_bit8-0.5u} 0 {t_bit8-0.5u+t_rise} {vdd} {t_bit8} {vdd} {t_bit8+t_rise} 0
+                                 {t_bit7-0.5u} 0 {t_bit7-0.5u+t_rise} {vdd} {t_bit7} {vdd} {t_bit7+t_rise} 0
+                                 {t_bit7+0.5u} 0 {t_bit7+0.5u+t_rise} {vdd} {t_bit7+1u} {vdd} {t_bit7+1u+t_rise} 0
+                                 {t_bit7+1.5u} 0 {t_bit7+1.5u+t_rise} {vdd} {t_bit7+2u} {vdd} {t_bit7+2u+t_rise} 0)
VLOW_IN       low_in       0  0
VON_IN        on_in        0  {vdd}

XBUF_TOP_A     top_a     top_a_in     vdd vss sg13g2_buf_2
XBUF_TOP_B     top_b     top_b_in     vdd vss sg13g2_buf_2
XBUF_SAMPLE_A  sample_a  sample_a_in  vdd vss sg13g2_buf_2
XBUF_SAMPLE_B  sample_b  sample_b_in  vdd vss sg13g2_buf_2
XBUF_CONNECT_A connect_a connect_a_in vdd vss sg13g2_buf_2
XBUF_CONNECT_B connect_b connect_b_in vdd vss sg13g2_buf_2
XBUF_SHORT     short     short_in     vdd vss sg13g2_buf_2
XBUF_PREAMP    preamp_on on_in        vdd vss sg13g2_buf_2
XBUF_STROBE    strobe    strobe_in    vdd vss sg13g2_buf_2
XBUF_MID9      mid9      mid_in       vdd vss sg13g2_buf_2
XBUF_MID8      mid8      mid8_in      vdd vss sg13g2_buf_2
XBUF_MID7      mid7      mid7_in      vdd vss sg13g2_buf_2
XBUF_MID6      mid6      mid_in       vdd vss sg13g2_buf_2
XBUF_MID5      mid5      mid_in       vdd vss sg13g2_buf_2
XBUF_MID4      mid4      mid_in       vdd vss sg13g2_buf_2
XBUF_MID3      mid3      mid_in       vdd vss sg13g2_buf_2
XBUF_MID2      mid2      mid_in       vdd vss sg13g2_buf_2
XBUF_MID1      mid1      mid_in       vdd vss sg13g2_buf_2
XBUF_MID0      mid0      mid_in       vdd vss sg13g2_buf_2
XBUF_UP8       up8       low_in       vdd vss sg13g2_buf_2
XBUF_UP7       up7       up7_in       vdd vss sg13g2_buf_2
XBUF_UP6       up6       low_in       vdd vss sg13g2_buf_2
XBUF_UP5       up5       low_in       vdd vss sg13g2_buf_2
XBUF_UP4       up4       low_in       vdd vss sg13g2_buf_2
XBUF_UP3       up3       low_in       vdd vss sg13g2_buf_2
XBUF_UP2       up2       low_in       vdd vss sg13g2_buf_2
XBUF_UP1       up1       low_in       vdd vss sg13g2_buf_2
XBUF_UP0       up0       low_in       vdd vss sg13g2_buf_2
XBUF_DOWN8     down8     down8_in     vdd vss sg13g2_buf_2
XBUF_DOWN7     down7     low_in       vdd vss sg13g2_buf_2
XBUF_DOWN6     down6     low_in       vdd vss sg13g2_buf_2
XBUF_DOWN5     down5     low_in       vdd vss sg13g2_buf_2
XBUF_DOWN4     down4     low_in       vdd vss sg13g2_buf_2
XBUF_DOWN3     down3     low_in       vdd vss sg13g2_buf_2
XBUF_DOWN2     down2     low_in       vdd vss sg13g2_buf_2
XBUF_DOWN1     down1     low_in       vdd vss sg13g2_buf_2
XBUF_DOWN0     down0     low_in       vdd vss sg13g2_buf_2

* --------------------------------------------------------- device under test
XDUT plate_a plate_b sense vrefp vrefn vmid sample_a sample_b connect_a connect_b
+ short mid9 mid8 mid7 mid6 mid5 mid4 mid3 mid2 mid1 mid0
+ up8 up7 up6 up5 up4 up3 up2 up1 up0 down8 down7 down6 down5 down4 down3
+ down2 down1 down0 vdd vss capacitor_dac

* ---------------------------------------------------------------- comparator
* The top plates go to vcm through the comparator's own switches. The preamp
* is biased through the whole reading, and each decision clears its outputs
* until the strobe falls.
XCOMP   plate_a plate_b vcm top_a top_b preamp_on strobe decision bias_p vdd vss comparator
XLOAD   decision_out decision vdd vss sg13g2_buf_2
* estimates, plate routes between the DAC and the comparator
CWPLATE_A  plate_a  vss  10f
CWPLATE_B  plate_b  vss  10f

* the sensor's bias diode, copied and fed by the chip's 0.5 uA
XMBIAS  bias_p bias_p vdd vdd sg13_lv_pmos w=7u l=4.5u
IBIAS   bias_p vss  0.5u
* estimate of the mirror gate line
CBIAS   bias_p vss  9p

* ----------------------------------------------------------- run and figures
.control
set num_threads=1
save v(plate_a) v(plate_b) v(sense) v(sense_src) v(vdd) v(top_a) v(top_b) v(short) v(mid0)
+ v(down8) v(up7) v(xdut.bottom_a8) v(xdut.bottom_b8)
tran 1n 21u 0 10n

* ---------------------------------------------------------------- phase edges
let half = 0.5*v(vdd)[0]
meas tran open_a     when v(top_a)=$&half fall=1
meas tran open_b     when v(top_b)=$&half fall=1
meas tran short_edge when v(short)=$&half rise=1
meas tran mid_edge   when v(mid0)=$&half rise=1
meas tran down8_edge when v(down8)=$&half rise=1
meas tran up7_edge   when v(up7)=$&half rise=1

* ---------------------------------------------------------------- sampled voltages
* taken 10 ns ahead of the top-plate edge, which kicks both plates
let before_a = open_a - 10n
let before_b = open_b - 10n
meas tran vbe1_sampled     find v(sense)          at=$&before_a
meas tran vbe2_sampled     find v(sense)          at=$&before_b
meas tran bottom_a_sampled find v(xdut.bottom_a8) at=$&before_a
meas tran bottom_b_sampled find v(xdut.bottom_b8) at=$&before_b

* Differences are taken as waveforms first, because meas keeps only seven
* digits of an absolute node voltage.
let lag_a = v(xdut.bottom_a8) - v(sense)
let lag_b = v(xdut.bottom_b8) - v(sense)
let drop  = v(sense) - v(sense_src)
meas tran lag_a_sampled  find lag_a at=$&before_a
meas tran lag_b_sampled  find lag_b at=$&before_b
meas tran drop_a_sampled find drop  at=$&before_a
meas tran drop_b_sampled find drop  at=$&before_b
let sample_a_error_uv = 1e6*lag_a_sampled
let sample_b_error_uv = 1e6*lag_b_sampled

* Current that the DAC puts into the sensing node while an array samples,
* from the drop across the 10 kOhm source
let sense_leak_a_na = 1e9*drop_a_sampled/10k
let sense_leak_b_na = 1e9*drop_b_sampled/10k

* ---------------------------------------------------------------- plate scale
* Scale C/(C + Ctop) of each array, from its charge. Its top plate floats
* from the short to the vmid phase, so the plate moves by exactly the scale
* times the common move of its bottom plates.
let before_mid   = mid_edge - 20n
let before_down8 = down8_edge - 20n
let before_up7   = up7_edge - 20n
let before_end   = up7_edge + 980n
let end_time     = up7_edge + 1.98u
meas tran plate_a_short  find v(plate_a)        at=$&before_mid
meas tran plate_b_short  find v(plate_b)        at=$&before_mid
meas tran bottom_a_short find v(xdut.bottom_a8) at=$&before_mid
meas tran bottom_b_short find v(xdut.bottom_b8) at=$&before_mid
meas tran plate_a_mid    find v(plate_a)        at=$&before_down8
meas tran plate_b_mid    find v(plate_b)        at=$&before_down8
meas tran bottom_a_mid   find v(xdut.bottom_a8) at=$&before_down8
meas tran bottom_b_mid   find v(xdut.bottom_b8) at=$&before_down8
let scale_a = (plate_a_mid - plate_a_short)/(bottom_a_mid - bottom_a_short)
let scale_b = (plate_b_mid - plate_b_short)/(bottom_b_mid - bottom_b_short)
let scale   = 0.5*(scale_a + scale_b)
let lsb     = (0.264 - 0.136)/512
let lsb_top = lsb*scale

* ---------------------------------------------------------------- passive CDS
* result after the vmid phase, in LSB scaled to the top plates
let pcds_ideal     = (vbe2_sampled - vbe1_sampled)*scale
let pcds_diff      = plate_a_mid - plate_b_mid
let pcds_error_lsb = (pcds_diff - pcds_ideal)/lsb_top
let pcds_gain      = pcds_diff/pcds_ideal
let t_check = mid_edge + 500n
meas tran plate_a_check find v(plate_a) at=$&t_check
meas tran plate_b_check find v(plate_b) at=$&t_check
let pcds_settle_error_lsb = (plate_a_check - plate_b_check - pcds_diff)/lsb_top

* ---------------------------------------------------------------- bit 8 down, then bit 7 up
let t_check = down8_edge + 500n
meas tran plate_a_8check find v(plate_a) at=$&t_check
meas tran plate_b_8check find v(plate_b) at=$&t_check
meas tran plate_a_8      find v(plate_a) at=$&before_up7
meas tran plate_b_8      find v(plate_b) at=$&before_up7
let diff8 = plate_a_8 - plate_b_8
let bit8_step_lsb         = (pcds_diff - diff8)/lsb_top
let bit8_swing_error_lsb  = bit8_step_lsb - 256
let bit8_settle_error_lsb = (plate_a_8check - plate_b_8check - diff8)/lsb_top

let t_check = up7_edge + 500n
meas tran plate_a_7check find v(plate_a) at=$&t_check
meas tran plate_b_7check find v(plate_b) at=$&t_check
meas tran plate_a_7      find v(plate_a) at=$&before_end
meas tran plate_b_7      find v(plate_b) at=$&before_end
let diff7 = plate_a_7 - plate_b_7
let bit7_step_lsb         = (diff7 - diff8)/lsb_top
let bit7_step_error_lsb   = bit7_step_lsb - 128
let bit7_settle_error_lsb = (plate_a_7check - plate_b_7check - diff7)/lsb_top

* ---------------------------------------------------------------- hold
* held difference over the last microsecond, where nothing switches
meas tran plate_a_end find v(plate_a) at=$&end_time
meas tran plate_b_end find v(plate_b) at=$&end_time
let hold_drift_lsb_per_us  = (plate_a_end - plate_b_end - diff7)/lsb_top
let common_drift_mv_per_us = 500*(plate_a_end + plate_b_end - plate_a_7 - plate_b_7)

print scale_a scale_b pcds_error_lsb pcds_gain pcds_settle_error_lsb
print bit8_step_lsb bit8_swing_error_lsb bit8_settle_error_lsb
print bit7_step_lsb bit7_step_error_lsb bit7_settle_error_lsb
print sample_a_error_uv sample_b_error_uv sense_leak_a_na sense_leak_b_na
print hold_drift_lsb_per_us common_drift_mv_per_us

* ---------------------------------------------------------------- bit 8 near balance
* The preamp's input pair loads the plates with a charge that follows their
* difference far from linearly, so the steps above, taken across tens of
* millivolts, carry it with the arrays' own weights. A reading decides only
* near balance, so bit 8 is judged there. An input of 8 LSB leaves its
* residue after the vmid phase, and one of 264 LSB leaves the same residue
* after bit 8 down if bit 8 weighs exactly 256 LSB. The 8 LSB keep both
* decisions on one side of the comparator's offset, since the latch's state
* couples into the plates. Offsets and injection are alike in both runs and
* drop out of the difference.
let vbe_base = v(sense_src)[0]
let vbe_near = vbe_base + 8*lsb
let vbe_bit8 = vbe_base + 264*lsb
set vbe_even = "$&vbe_near"
set vbe_bit8 = "$&vbe_bit8"
set even_time = "$&before_down8"
set bit8_time = "$&before_up7"
set lsb_top_value = "$&lsb_top"

alterparam vbe2 = $vbe_even
reset
tran 1n 21u 0 10n
let residue = v(plate_a) - v(plate_b)
meas tran even_residue find residue at=$even_time
set even_value = "$&even_residue"

alterparam vbe2 = $vbe_bit8
reset
tran 1n 21u 0 10n
let residue = v(plate_a) - v(plate_b)
meas tran bit8_residue find residue at=$bit8_time

let bit8_step_error_lsb = ($even_value - bit8_residue)/$lsb_top_value
let near_residue_lsb    = $even_value/$lsb_top_value
print near_residue_lsb bit8_step_error_lsb
.endc

.end
