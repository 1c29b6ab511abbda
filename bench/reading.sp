* reading.sp    one reading from idle on transistors, controller in d_cosim

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/spice/sensor_front.spice
.include $ROOT/spice/comparator.spice
.include $ROOT/spice/tsense_core.spice
.include $ROOT/spice/control_buffers.spice

.param bias_current = 0.5u
* A 0.5 us ramp stalled QS at ss_cold on 0.5 uA, 0.35 us into the ramp,
* with the mirror still off and QS at almost no current.
.param ramp         = 0.6u
.param reset_time   = 1u
.param start_time   = 1.3u

* ---------------------------------------------------------------- clock
* 1 MHz, rising edges at 0.5 us + k us, through the chip's clock driver impedance
vclock  clock_source 0 pulse(0 {vdd} 0.5u 2n 2n 0.498u 1u)
rclock  clock_source clk 100

.include $ROOT/bench/sensor_harness.spice
.include $ROOT/bench/cosim_controller.spice

.control
set num_threads=1
save v(clk) v(xcore.sense) v(top_a) v(top_b) v(result10) v(result9) v(result8) v(result7)
+ v(result6) v(result5) v(result4) v(result3) v(result2) v(result1) v(result0)
+ v(valid) v(error) v(busy) i(vsupply) i(vibias) v(bias_ok)
+ v(strobe) v(decision) v(xcore.plate_a) v(xcore.plate_b)
tran 100n 72.5u

* sampling instants: a top-plate switch opening
meas tran sample_a1 when v(top_a)=0.5 fall=1
meas tran sample_b1 when v(top_b)=0.5 fall=1
meas tran sample_a2 when v(top_a)=0.5 fall=2
meas tran sample_b2 when v(top_b)=0.5 fall=2
meas tran sense_a1 find v(xcore.sense) at=sample_a1
meas tran sense_b1 find v(xcore.sense) at=sample_b1
meas tran sense_a2 find v(xcore.sense) at=sample_a2
meas tran sense_b2 find v(xcore.sense) at=sample_b2

* Bias current at the pin during the first sample. bias_present is 1 if the
* check's output rose above 0.5 V at any time from then to the end of the
* reading, so that a missing bias shows only if the check never asserted it.
meas tran pin_current find i(vibias) at=sample_a1
meas tran done when v(busy)=0.5 fall=1
meas tran bias_ok_high max v(bias_ok) from=$&sample_a1 to=$&done

* result after the reading
let finish = done + 0.5u
meas tran bit10 find v(result10) at=finish
meas tran bit9  find v(result9)  at=finish
meas tran bit8  find v(result8)  at=finish
meas tran bit7  find v(result7)  at=finish
meas tran bit6  find v(result6)  at=finish
meas tran bit5  find v(result5)  at=finish
meas tran bit4  find v(result4)  at=finish
meas tran bit3  find v(result3)  at=finish
meas tran bit2  find v(result2)  at=finish
meas tran bit1  find v(result1)  at=finish
meas tran bit0  find v(result0)  at=finish
meas tran valid_level find v(valid) at=finish
meas tran error_level find v(error) at=finish

let code = 1024 * (bit10 gt 0.5) + 512 * (bit9 gt 0.5) + 256 * (bit8 gt 0.5) + 128 * (bit7 gt 0.5)
+ + 64 * (bit6 gt 0.5) + 32 * (bit5 gt 0.5) + 16 * (bit4 gt 0.5) + 8 * (bit3 gt 0.5)
+ + 4 * (bit2 gt 0.5) + 2 * (bit1 gt 0.5) + (bit0 gt 0.5)
let lsb = (0.264 - 0.136) / 512
let sensed_1 = sense_b1 - sense_a1
let sensed_2 = sense_a2 - sense_b2
let sensed = (sensed_1 + sensed_2) / 2
let reading_lsb = code / 2
let error_lsb = reading_lsb - sensed / lsb
let valid_flag = valid_level gt 0.5
let error_flag = error_level gt 0.5
let bias_ua = 1e6 * pin_current
let bias_present = bias_ok_high gt 0.5
let sensed_1_mv = 1000 * sensed_1
let sensed_2_mv = 1000 * sensed_2
let sensed_mv = 1000 * sensed

echo "bias_ua = $&bias_ua"
echo "bias_present = $&bias_present"
echo "result_code = $&code"
echo "reading_lsb = $&reading_lsb"
echo "valid = $&valid_flag"
echo "error_flag = $&error_flag"
echo "dvbe_conversion1_mv = $&sensed_1_mv"
echo "dvbe_conversion2_mv = $&sensed_2_mv"
echo "dvbe_sensed_mv = $&sensed_mv"
echo "conversion_error_lsb = $&error_lsb"

* ---------------------------------------------------------------- bit cycles
* Plate differential 5 ns before each strobe rises, the residue that the
* strobe decides, and the decision 20 ns before the strobe falls.
let strobes = 20
let n = 1
while n <= strobes
  meas tran strobe_rise when v(strobe)=0.5 rise=$&n
  meas tran strobe_fall when v(strobe)=0.5 fall=$&n
  let at_rise = strobe_rise - 5n
  let at_fall = strobe_fall - 20n
  meas tran rise_a find v(xcore.plate_a) at=$&at_rise
  meas tran rise_b find v(xcore.plate_b) at=$&at_rise
  meas tran decided find v(decision) at=$&at_fall
  let plate_uv = 1e6 * (rise_a - rise_b)
  let decided_bit = decided gt 0.5
  echo "plate_uv_$&n = $&plate_uv"
  echo "decision_$&n = $&decided_bit"
  let n = n + 1
end
rusage time
.endc
.end
