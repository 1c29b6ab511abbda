comparator_offset: input offset of the comparator by bisection over single decisions

* ============================================================================
* comparator_offset.sp    input offset of one comparator sample
* ============================================================================

* Run by tsense.model_inl_bench after the corner's header, with the kit's
* mismatch sections and a seed, and the cells' netlist. The common mode is
* set per corner by replacing the line below.

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/spice/comparator.spice

.param common_mode = 0.35

* ---------------------------------------------------------------- supply and bias
Vsupply      vdd    0  {vdd}
Vcm_src      vcm_in 0  0.8
Rcm          vcm_in vcm  1k
Xbias_diode  bias_p bias_p vdd vdd  sg13_lv_pmos w=7u l=4.5u ng=1 m=1
Ibias        bias_p 0  0.5u
Cbias_line   bias_p 0  9p
Vcommon      common 0  {common_mode}

* ---------------------------------------------------------------- inputs on the array capacitance
Vinput_a   input_a 0  {common_mode}
Vinput_b   input_b 0  {common_mode}
Rinput_a   input_a plate_a  1k
Rinput_b   input_b plate_b  1k
Xarray_a   plate_a 0  cap_cmim w=48.3u l=48.3u m=1
Xarray_b   plate_b 0  cap_cmim w=48.3u l=48.3u m=1

* ---------------------------------------------------------------- controls
* tops open, preamp on and one strobe, as in a bit cycle
Vcontrol_low   control_low  0  0
Vcontrol_high  control_high 0  {vdd}
Vstrobe_drive  strobe_in 0 pwl(0 0  1u 0  1.002u {vdd}  1.5u {vdd}  1.502u 0)
Xbuf_top_a   top_a     control_low   vdd 0  sg13g2_buf_2
Xbuf_top_b   top_b     control_low   vdd 0  sg13g2_buf_2
Xbuf_preamp  preamp_on control_high  vdd 0  sg13g2_buf_2
Xbuf_strobe  strobe    strobe_in     vdd 0  sg13g2_buf_2

* ---------------------------------------------------------------- comparator and its load
Xcomparator  plate_a plate_b vcm top_a top_b preamp_on strobe decision bias_p vdd 0  comparator
Xbuf_load    decision_out decision vdd 0  sg13g2_buf_2

.control
set num_threads=1
save v(decision) v(vdd) v(common)

* ---------------------------------------------------------------- bisection
* The plate difference A - B at which the decision flips, to within 20 mV / 2^14.
op
let level = v(common)
set common_level = "$&level"
set low = -0.02
set high = 0.02
repeat 14
  let middle = ($low + $high) / 2
  let plus  = $common_level + middle / 2
  let minus = $common_level - middle / 2
  set middle_value = "$&middle"
  alter Vinput_a dc = $&plus
  alter Vinput_b dc = $&minus
  tran 1n 1.4u
  let decided = v(decision)[length(v(decision)) - 1] gt v(vdd)[0] / 2
  if decided
    set high = $middle_value
  else
    set low = $middle_value
  end
end
let trip_uv = 1e6 * ($low + $high) / 2
echo "trip_uv = $&trip_uv"
.endc
.end
