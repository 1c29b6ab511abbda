* ============================================================================
* sensor_harness.spice    sensor, controller and bench sources for a reading
* ============================================================================
* Included by the reading, temperature and settling decks after their own
* clock source (node clk) and the parameters bias_current, ramp, reset_time
* and start_time.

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
* The bench's own supply feeds the bias generator, so that vsupply carries the
* IP's current alone. The sink NMOS stops conducting once the IP lets go.
vbench   bench_supply  0      pwl(0 0 {ramp} {vdd})
ibias    bench_supply  bias_gate {bias_current}
xbias1   bias_gate bias_gate vss vss sg13_lv_nmos w=4u l=4u
xbias2   ibias     bias_gate vss vss sg13_lv_nmos w=4u l=4u

* ---------------------------------------------------------------- reset and start
vreset   reset_source  0      pwl(0 0 {reset_time} 0 {reset_time + 2n} {vdd})
rreset   reset_source  rst_n  1k
vstart   start_source  0      pwl(0 0 {start_time} 0 {start_time + 2n} {vdd} {start_time + 1.5u} {vdd} {start_time + 1.502u} 0)
rstart   start_source  start  1k

* ---------------------------------------------------------------- controller
.model controller_model d_cosim simulation="$ROOT/build/cosim/sensor_controller_cosim.so"
.model to_logic  adc_bridge in_low=0.45 in_high=0.55
.model to_analog dac_bridge out_low=0 out_high={vdd} out_undef=0 t_rise=1n t_fall=1n

xdecision decision_buffered decision vdd vss sg13g2_buf_1
ainputs  [clk rst_n start decision_buffered] [clk_d rst_n_d start_d decision_d] to_logic
acontroller [clk_d rst_n_d start_d decision_d]
+ [enable_d high_d preamp_on_d top_a_d top_b_d sample_a_d sample_b_d connect_a_d connect_b_d short_d
+  mid9_d mid8_d mid7_d mid6_d mid5_d mid4_d mid3_d mid2_d mid1_d mid0_d
+  up8_d up7_d up6_d up5_d up4_d up3_d up2_d up1_d up0_d
+  down8_d down7_d down6_d down5_d down4_d down3_d down2_d down1_d
+  down0_d strobe_d result10_d result9_d result8_d result7_d result6_d result5_d result4_d result3_d
+  result2_d result1_d result0_d valid_d error_d busy_d]
+ controller_model

aswitches [enable_d high_d preamp_on_d top_a_d top_b_d sample_a_d sample_b_d connect_a_d connect_b_d short_d
+  mid9_d mid8_d mid7_d mid6_d mid5_d mid4_d mid3_d mid2_d mid1_d mid0_d
+  up8_d up7_d up6_d up5_d up4_d up3_d up2_d up1_d up0_d
+  down8_d down7_d down6_d down5_d down4_d down3_d down2_d down1_d down0_d strobe_d]
+ [enable_l high_l preamp_on_l top_a_l top_b_l sample_a_l sample_b_l connect_a_l connect_b_l short_l
+  mid9_l mid8_l mid7_l mid6_l mid5_l mid4_l mid3_l mid2_l mid1_l mid0_l
+  up8_l up7_l up6_l up5_l up4_l up3_l up2_l up1_l up0_l
+  down8_l down7_l down6_l down5_l down4_l down3_l down2_l down1_l down0_l strobe_l]
+ to_analog
aresult [result10_d result9_d result8_d result7_d result6_d result5_d result4_d result3_d
+  result2_d result1_d result0_d valid_d error_d busy_d]
+ [result10 result9 result8 result7 result6 result5 result4 result3 result2 result1 result0
+  valid error busy]
+ to_analog

* ---------------------------------------------------------------- buffers and core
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
+ strobe decision
+ tsense_core
