* comparator_noise: input-referred noise estimate of the preamplifier
* ============================================================================
* comparator_noise.sp    input-referred noise estimate from .noise
* ============================================================================

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* Input common mode 0.51 V, the hot end of the range in use, at every corner.
* The tail has least headroom there and the hot corner has least gm.
.param common_mode = 0.51

* ---------------------------------------------------------------- supply and bias
Vsupply      vdd    0  {vdd}
Vcm_src      vcm_in 0  0.8
Rcm          vcm_in vcm  1k
Xbias_diode  bias_p bias_p vdd vdd  sg13_lv_pmos w=7u l=4.5u ng=1 m=1
Ibias        bias_p 0  0.5u
* estimate of the mirror gate line
Cbias_line   bias_p 0  9p

* ---------------------------------------------------------------- inputs on the array capacitance
Vinput_a   input_a 0  dc {common_mode + 62.5u}  ac 0.5
Vinput_b   input_b 0  dc {common_mode - 62.5u}  ac -0.5
Rinput_a   input_a plate_a  1k
Rinput_b   input_b plate_b  1k
Xarray_a   plate_a 0  cap_cmim w=48.3u l=48.3u m=1
Xarray_b   plate_b 0  cap_cmim w=48.3u l=48.3u m=1

* ---------------------------------------------------------------- controls
* Tops open and preamp on, as in a bit cycle. The strobe stays low for the
* operating point, so the preamp sees the latch as it does before a decision.
Vcontrol_low   control_low  0  0
Vcontrol_high  control_high 0  {vdd}
Vstrobe_drive  strobe_in 0 pwl(0 0  1u 0  1.002u {vdd}  1.5u {vdd}  1.502u 0)
Xbuf_top_a   top_a     control_low   vdd 0  sg13g2_buf_2
Xbuf_top_b   top_b     control_low   vdd 0  sg13g2_buf_2
Xbuf_preamp  preamp_on control_high  vdd 0  sg13g2_buf_2
Xbuf_strobe  strobe    strobe_in     vdd 0  sg13g2_buf_2

* ---------------------------------------------------------------- comparator and its load
* The comparator's leaves are placed here as its own netlist places them, so
* that the noise stays an estimate on the preamp and latch schematics once the
* comparator is drawn.
Xtop_a    plate_a vcm top_a vdd 0  transmission_gate
Xtop_b    plate_b vcm top_b vdd 0  transmission_gate
Xpreamp   plate_a plate_b preamp_on decided bias_p pre_p pre_n vdd 0  preamp
Xlatch    pre_p pre_n strobe set_n reset_n decided vdd 0  strongarm_latch
Xhold     set_n reset_n decision decision_b vdd 0  sr_latch
Xbuf_load decision_out decision vdd 0  sg13g2_buf_2

.control
set num_threads=1
save v(vdd) v(strobe) v(pre_p) v(pre_n) v(xlatch.oa) v(xlatch.ob)

* ---------------------------------------------------------------- gain at low frequency
ac dec 10 1k 10k
let gain_vector = mag(v(pre_p) - v(pre_n))
let preamp_gain = gain_vector[0]
set gain_value = "$&preamp_gain"

* ---------------------------------------------------------------- latch integration time
* Integration ends when the latch's output pair leaves ground by 50 mV, that
* is when its cross-coupled PMOS pair takes over from the input pair.
tran 0.1n 1.2u
let supply = v(vdd)
let half_supply = supply[0]/2
let edge = -10
let leave_a = -10
let leave_b = -10
meas tran edge when v(strobe)=$&half_supply rise=1
meas tran leave_a when v(xlatch.oa)=0.05 rise=1 td=0.99u
meas tran leave_b when v(xlatch.ob)=0.05 rise=1 td=0.99u
let leave = leave_a
if (leave_b > -5) & ((leave_b < leave) | (leave < -5))
  let leave = leave_b
end
let integration_time = leave - edge
if (edge < -5) | (leave < -5)
  let integration_time = -1
end
set integration_value = "$&integration_time"

* ---------------------------------------------------------------- noise at the latch input
* The latch averages its input over the integration time, a sinc whose noise
* bandwidth is 1/(2 T). The output spectrum is integrated from 1 kHz to that
* bandwidth and divided by the gain. Slower noise stays nearly constant over a
* reading and cancels with the offset.
save all
noise v(pre_p, pre_n) Vinput_a dec 20 1k 10g
setplot noise1
let preamp_gain = $gain_value
let integration_time = $integration_value
if (integration_time <= 0) | (preamp_gain < 1)
  echo "latch integration time or gain not measured, no noise figure"
else
  let noise_bandwidth_hz = 1/(2*integration_time)
  let in_band = frequency le noise_bandwidth_hz
  let output_power = integ(onoise_spectrum^2*in_band)
  let output_rms = sqrt(output_power[length(output_power) - 1])
  let input_rms_uv = 1e6*output_rms/preamp_gain
  let integration_time_ns = 1e9*integration_time
  echo "input_rms_uv is an estimate from .noise of the preamplifier with the latch as its load (ngspice has no periodic noise)"
  print preamp_gain
  print integration_time_ns
  print noise_bandwidth_hz
  print input_rms_uv
end
.endc
.end
