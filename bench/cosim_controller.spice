* ============================================================================
* cosim_controller.spice    controller in d_cosim with its logic bridges
* ============================================================================

* ---------------------------------------------------------------- controller
* The controller runs in Verilator; bridges with 1 ns edges feed the kit
* buffers, so that no bridge drives a switch directly.
.model controller_model d_cosim simulation="$ROOT/build/cosim/sensor_controller_cosim.so"
.model to_logic  adc_bridge in_low=0.45 in_high=0.55
.model to_analog dac_bridge out_low=0 out_high={vdd} out_undef=0 t_rise=1n t_fall=1n

ainputs  [clk rst_n start decision_buffered bias_ok_buffered] [clk_d rst_n_d start_d decision_d bias_ok_d] to_logic
acontroller [clk_d rst_n_d start_d decision_d bias_ok_d]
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

