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
* 1 MHz, rising edges at 0.5 us + k us, through the chip's clock driver
* impedance; cycle n of the reading falls at 4.0 us + n us before any stretch.
* The clock is held low for 20 us in three cycles, so that the
* controller's own sequence leaves the sensing node long enough to settle:
* hold A (cycle 20, 1x), sample B after the 1x-to-16x step (cycle 24) and
* sample B after the 16x-to-1x step (cycle 52). The gate moves only while the
* clock is low, so it cuts whole pulses.
.param stretch = 20u
vpulses pulses 0 pulse(0 {vdd} 0.5u 2n 2n 0.498u 1u)
vgate   gate   0 pwl(0 1
+ 24.1u 1 24.102u 0 {24.1u + stretch} 0 {24.102u + stretch} 1
+ {28.1u + stretch} 1 {28.102u + stretch} 0 {28.1u + 2 * stretch} 0 {28.102u + 2 * stretch} 1
+ {56.1u + 2 * stretch} 1 {56.102u + 2 * stretch} 0 {56.1u + 3 * stretch} 0 {56.102u + 3 * stretch} 1)
bclock  clock_source 0 v = v(pulses) * v(gate)
rclock  clock_source clk 100

.include $ROOT/bench/sensor_harness.spice
.include $ROOT/bench/cosim_controller.spice

.control
set num_threads=1
save v(xcore.sense) v(high) v(top_a) v(enable)
tran 100n 135u

* first sample and both current steps; the settled values are taken at the
* end of the stretched cycle that follows each
meas tran sample_a1 when v(top_a)=0.5 fall=1
meas tran step_up   when v(high)=0.5 rise=1
meas tran step_down when v(high)=0.5 fall=1
let warm_final = sample_a1 + 20.4u
let up_check   = step_up + 4u
let up_final   = step_up + 23.4u
let down_check = step_down + 4u
let down_final = step_down + 23.4u

meas tran sense_warm_v       find v(xcore.sense) at=sample_a1
meas tran sense_warm_final_v find v(xcore.sense) at=warm_final
meas tran sense_up_v         find v(xcore.sense) at=up_check
meas tran sense_high_final_v find v(xcore.sense) at=up_final
meas tran sense_down_v       find v(xcore.sense) at=down_check
meas tran sense_unit_final_v find v(xcore.sense) at=down_final

* print, not echo, for all ten digits
print sense_warm_v sense_warm_final_v sense_up_v sense_high_final_v sense_down_v sense_unit_final_v
.endc
.end
