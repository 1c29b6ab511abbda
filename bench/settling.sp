* settling.sp    sensing node from idle through both current steps

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/spice/sensor_front.spice
.include $ROOT/spice/comparator.spice
.include $ROOT/spice/tsense_core.spice
.include $ROOT/spice/control_buffers.spice

.param bias_current = 0.5u
.param ramp         = 0.5u
.param reset_time   = 1u
.param start_time   = 1.3u

* ---------------------------------------------------------------- clock
* 1 MHz, rising edges at 0.5 us + k us, through the chip's clock driver impedance
vclock  clock_source 0 pulse(0 {vdd} 0.5u 2n 2n 0.498u 1u)
rclock  clock_source clk 100

.include $ROOT/bench/sensor_harness.spice

.control
set num_threads=1
save v(xcore.sense) v(high) v(top_a) v(enable)
tran 100n 72.5u

* instants: first sample, both current steps, end of the reading
meas tran sample_a1 when v(top_a)=0.5 fall=1
meas tran step_up   when v(high)=0.5 rise=1
meas tran step_down when v(high)=0.5 fall=1
meas tran disable   when v(enable)=0.5 fall=1
let up_check    = step_up + 4u
let down_check  = step_down + 4u
let high_final  = step_down - 1.2u
let unit_final  = disable - 0.2u

meas tran sense_warm       find v(xcore.sense) at=sample_a1
meas tran sense_up         find v(xcore.sense) at=up_check
meas tran sense_down       find v(xcore.sense) at=down_check
meas tran sense_high_final find v(xcore.sense) at=high_final
meas tran sense_unit_final find v(xcore.sense) at=unit_final
let joined_gap = step_down - step_up

echo "sense_warm_v = $&sense_warm"
echo "sense_up_v = $&sense_up"
echo "sense_down_v = $&sense_down"
echo "sense_high_final_v = $&sense_high_final"
echo "sense_unit_final_v = $&sense_unit_final"
echo "steps_apart_s = $&joined_gap"
.endc
.end
