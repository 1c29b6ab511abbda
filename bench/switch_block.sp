switch_block: widest reference switch settling bit 8 from vmid to vrefp

* ============================================================================
* switch_block.sp    bit-8 reference switch settling into the array
* ============================================================================

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/spice/capacitor_dac.spice
.include $ROOT/spice/comparator.spice

.param t_edge = 1u
.param t_rise = 2n

* ----------------------------------------------------- supply and references
* references through a 100 Ohm source, with no decoupling
VDD    vdd        0  {vdd}
VSS    vss        0  0
VMID   vmid_src   0  0.200
VREFP  vrefp_src  0  0.264
VREFN  vrefn_src  0  0.136
RMID   vmid_src   vmid   100
RREFP  vrefp_src  vrefp  100
RREFN  vrefn_src  vrefn  100

* The bus switches stay open, so the sensing node only needs a level.
VSENSE sense      0  0.700

* The top plates are first held where they sit during a conversion, through
* the comparator's own switches, and float from half a microsecond before
* the edge. The switches' vcm pin takes that level for this.
VPLATE  plate_src  0  0.300
RPLATE  plate_src  plate  100
VHOLD_IN  hold_in  0  pwl(0 {vdd} {t_edge/2} {vdd} {t_edge/2+t_rise} 0)
XBUF_TOP_A top_a hold_in vdd vss sg13g2_buf_2
XBUF_TOP_B top_b hold_in vdd vss sg13g2_buf_2

* ------------------------------------------------------------------ controls
* mid8 opens and up8 closes on the same edge, as in a bit cycle. Every other
* bit stays at vmid, as it does while bit 8 is tried.
VMID8_IN  mid8_in  0  pwl(0 {vdd} {t_edge} {vdd} {t_edge+t_rise} 0)
VUP8_IN   up8_in   0  pwl(0 0 {t_edge} 0 {t_edge+t_rise} {vdd})
VMID_IN   mid_in   0  {vdd}
VLOW_IN   low_in   0  0
VON_IN    on_in    0  {vdd}
XBUF_MID8 mid8 mid8_in vdd vss sg13g2_buf_2
XBUF_UP8  up8  up8_in  vdd vss sg13g2_buf_2
XBUF_MID9  mid9  mid_in   vdd vss sg13g2_buf_2
XBUF_MID7  mid7  mid_in   vdd vss sg13g2_buf_2
XBUF_MID6  mid6  mid_in   vdd vss sg13g2_buf_2
XBUF_MID5  mid5  mid_in   vdd vss sg13g2_buf_2
XBUF_MID4  mid4  mid_in   vdd vss sg13g2_buf_2
XBUF_MID3  mid3  mid_in   vdd vss sg13g2_buf_2
XBUF_MID2  mid2  mid_in   vdd vss sg13g2_buf_2
XBUF_MID1  mid1  mid_in   vdd vss sg13g2_buf_2
XBUF_MID0  mid0  mid_in   vdd vss sg13g2_buf_2
XBUF_UP7   up7   low_in   vdd vss sg13g2_buf_2
XBUF_UP6   up6   low_in   vdd vss sg13g2_buf_2
XBUF_UP5   up5   low_in   vdd vss sg13g2_buf_2
XBUF_UP4   up4   low_in   vdd vss sg13g2_buf_2
XBUF_UP3   up3   low_in   vdd vss sg13g2_buf_2
XBUF_UP2   up2   low_in   vdd vss sg13g2_buf_2
XBUF_UP1   up1   low_in   vdd vss sg13g2_buf_2
XBUF_UP0   up0   low_in   vdd vss sg13g2_buf_2
XBUF_DOWN8 down8 low_in   vdd vss sg13g2_buf_2
XBUF_DOWN7 down7 low_in   vdd vss sg13g2_buf_2
XBUF_DOWN6 down6 low_in   vdd vss sg13g2_buf_2
XBUF_DOWN5 down5 low_in   vdd vss sg13g2_buf_2
XBUF_DOWN4 down4 low_in   vdd vss sg13g2_buf_2
XBUF_DOWN3 down3 low_in   vdd vss sg13g2_buf_2
XBUF_DOWN2 down2 low_in   vdd vss sg13g2_buf_2
XBUF_DOWN1 down1 low_in   vdd vss sg13g2_buf_2
XBUF_DOWN0 down0 low_in   vdd vss sg13g2_buf_2
XBUF_SAMPLE_A  sample_a  low_in vdd vss sg13g2_buf_2
XBUF_SAMPLE_B  sample_b  low_in vdd vss sg13g2_buf_2
XBUF_CONNECT_A connect_a low_in vdd vss sg13g2_buf_2
XBUF_CONNECT_B connect_b low_in vdd vss sg13g2_buf_2
XBUF_SHORT     short     low_in vdd vss sg13g2_buf_2
XBUF_PREAMP    preamp_on on_in  vdd vss sg13g2_buf_2
XBUF_STROBE    strobe    low_in vdd vss sg13g2_buf_2

* --------------------------------------------------------- device under test
XDUT plate_a plate_b sense vrefp vrefn vmid sample_a sample_b connect_a connect_b
+ short mid9 mid8 mid7 mid6 mid5 mid4 mid3 mid2 mid1 mid0
+ up8 up7 up6 up5 up4 up3 up2 up1 up0 down8 down7 down6 down5 down4 down3
+ down2 down1 down0 vdd vss capacitor_dac

* ---------------------------------------------------------------- comparator
* preamp biased as through the whole reading, no strobe before the check
XCOMP  plate_a plate_b plate top_a top_b preamp_on strobe decision bias_p vdd vss comparator
XLOAD  decision_out decision vdd vss sg13g2_buf_2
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
save v(plate_a) v(xdut.bottom_a8) v(up8) v(vdd)
tran 0.5n 4u 0 5n

let half = 0.5*v(vdd)[0]
meas tran up8_edge when v(up8)=$&half rise=1
let t_check = up8_edge + 500n

meas tran top_start find v(plate_a) at=0.99u
meas tran top_check find v(plate_a) at=$&t_check
* Leakage moves the floating top plate at ff, 125 C. Its drift over the last
* microsecond is taken out of the final value, so that the figure is settling
* alone, and is printed on its own.
meas tran top_late find v(plate_a) at=2.9u
meas tran top_end find v(plate_a) at=3.9u
let drift = (top_end - top_late)/1u
let top_final = top_end - drift*(3.9u - t_check)
meas tran bottom_check find v(xdut.bottom_a8) at=$&t_check
* Bit 8 of array A moves plate A by 128 LSB, and bit 8 of B moves plate B
* the other way by as much. The figure is in LSB of this final
* top-plate step (step/128).
let lsb_top = (top_final - top_start)/128
let bit8_settle_error_lsb = (top_check - top_final)/lsb_top
let quarter = top_final - 0.25*lsb_top
meas tran top_within when v(plate_a)=$&quarter rise=1
let bit8_settle_ns = 1e9*(top_within - up8_edge)
let bit8_top_step_mv = 1000*(top_final - top_start)
let top_drift_lsb_per_us = drift*1u/lsb_top
let bit8_bottom_error_mv = 1000*(bottom_check - 0.264)
print bit8_settle_error_lsb bit8_settle_ns bit8_top_step_mv bit8_bottom_error_mv top_drift_lsb_per_us
.endc

.end
