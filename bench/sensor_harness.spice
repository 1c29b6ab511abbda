* ============================================================================
* sensor_harness.spice    sensor, controller and bench sources for a reading
* ============================================================================
* Included by the decks after their own clock source (node clk) and the
* parameters bias_current, ramp, reset_time and start_time. A controller view
* (cosim_controller.spice or the kit-cell netlist) drives the *_l nodes and
* reads decision_buffered and bias_ok_buffered.

* ---------------------------------------------------------------- supplies and references
* Every source ramps up from zero, so that the operating point is the trivial
* unpowered one and the controller's reset, not a guess, sets the switches.
vsupply  supply_source 0      pwl(0 0 {ramp} {vdd})
rsupply  supply_source vdd    0.5
vground  vss           0      0
vvcm     vcm_source    0      pwl(0 0 {ramp} 0.800)
rvcm     vcm_source    vcm    100
vvmid    vmid_source   0      pwl(0 0 {ramp} 0.200)
rvmid    vmid_source   vmid   100
vvrefp   vrefp_source  0      pwl(0 0 {ramp} 0.264)
rvrefp   vrefp_source  vrefp  100
vvrefn   vrefn_source  0      pwl(0 0 {ramp} 0.136)
rvrefn   vrefn_source  vrefn  100

* ---------------------------------------------------------------- bias current from the chip
* The bench's own supply feeds the sink, so that vsupply carries the IP's
* current alone. vibias reads the current at the pin.
.include $ROOT/bench/bias_sink.spice
vbench   bench_supply  0      pwl(0 0 {ramp} {vdd})
vibias   ibias         ibias_sink  0
xsink    bench_supply  ibias_sink  vss  bias_sink  current={bias_current}

* ---------------------------------------------------------------- reset and start
* rst_n rises with the supply and falls 0.1 us after the ramp. Verilator
* applies the asynchronous reset only on a falling edge, and a reset held low
* from time zero would leave every cosimulated register at zero.
vreset   reset_source  0      pwl(0 0 {ramp} {vdd} {ramp + 0.1u} {vdd} {ramp + 0.102u} 0
+                              {reset_time} 0 {reset_time + 2n} {vdd})
rreset   reset_source  rst_n  1k
vstart   start_source  0      pwl(0 0 {start_time} 0 {start_time + 2n} {vdd} {start_time + 1.5u} {vdd} {start_time + 1.502u} 0)
rstart   start_source  start  1k

* ---------------------------------------------------------------- buffers and core
xdecision decision_buffered decision vdd vss sg13g2_buf_1
xbias_ok  bias_ok_buffered  bias_ok  vdd vss sg13g2_buf_1

xbuffers vdd vss
+ enable_l high_l preamp_on_l top_a_l top_b_l sample_a_l sample_b_l connect_a_l connect_b_l short_l
+ mid9_l mid8_l mid7_l mid6_l mid5_l mid4_l mid3_l mid2_l mid1_l mid0_l
+ up8_l up7_l up6_l up5_l up4_l up3_l up2_l up1_l up0_l
+ down8_l down7_l down6_l down5_l down4_l down3_l down2_l down1_l down0_l strobe_l
+ enable high preamp_on top_a top_b sample_a sample_b connect_a connect_b short
+ mid9 mid8 mid7 mid6 mid5 mid4 mid3 mid2 mid1 mid0
+ up8 up7 up6 up5 up4 up3 up2 up1 up0
+ down8 down7 down6 down5 down4 down3 down2 down1 down0 strobe
+ control_buffers

xcore vdd vss ibias vcm vmid vrefp vrefn
+ enable high preamp_on top_a top_b sample_a sample_b connect_a connect_b short
+ mid9 mid8 mid7 mid6 mid5 mid4 mid3 mid2 mid1 mid0
+ up8 up7 up6 up5 up4 up3 up2 up1 up0
+ down8 down7 down6 down5 down4 down3 down2 down1 down0
+ strobe decision bias_ok
+ tsense_core
