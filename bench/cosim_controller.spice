* ============================================================================
* cosim_controller.spice    controller in d_cosim with its logic bridges
* ============================================================================

* ---------------------------------------------------------------- thermal monitor settings
* Logic levels at the controller's setting inputs, from whole-number
* parameters; bit k of value is floor(value / 2^k) less twice the bit above.
* The reading decks run with the monitor off.
.param periodic = 0 persist = 0 average = 0 hysteresis = 0 warn_level = 0 shutdown_level = 0

.subckt setting_bits b10 b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 value=0 high=1.2
v10 b10 0 {high * (floor(value / 1024) - 2 * floor(value / 2048))}
v9  b9  0 {high * (floor(value / 512)  - 2 * floor(value / 1024))}
v8  b8  0 {high * (floor(value / 256)  - 2 * floor(value / 512))}
v7  b7  0 {high * (floor(value / 128)  - 2 * floor(value / 256))}
v6  b6  0 {high * (floor(value / 64)   - 2 * floor(value / 128))}
v5  b5  0 {high * (floor(value / 32)   - 2 * floor(value / 64))}
v4  b4  0 {high * (floor(value / 16)   - 2 * floor(value / 32))}
v3  b3  0 {high * (floor(value / 8)    - 2 * floor(value / 16))}
v2  b2  0 {high * (floor(value / 4)    - 2 * floor(value / 8))}
v1  b1  0 {high * (floor(value / 2)    - 2 * floor(value / 4))}
v0  b0  0 {high * (floor(value)        - 2 * floor(value / 2))}
.ends

xwarn_level     warn_level10 warn_level9 warn_level8 warn_level7 warn_level6 warn_level5
+               warn_level4 warn_level3 warn_level2 warn_level1 warn_level0
+               setting_bits value={warn_level} high={vdd}
xshutdown_level shutdown_level10 shutdown_level9 shutdown_level8 shutdown_level7 shutdown_level6
+               shutdown_level5 shutdown_level4 shutdown_level3 shutdown_level2 shutdown_level1
+               shutdown_level0 setting_bits value={shutdown_level} high={vdd}
xhysteresis     hysteresis_spare5 hysteresis_spare4 hysteresis_spare3 hysteresis_spare2 hysteresis_spare1
+               hysteresis_spare0 hysteresis4 hysteresis3 hysteresis2 hysteresis1 hysteresis0
+               setting_bits value={hysteresis} high={vdd}
xmodes          modes_spare5 modes_spare4 modes_spare3 modes_spare2 modes_spare1 modes_spare0
+               persist1 persist0 average1 average0 periodic
+               setting_bits value={periodic + 2 * average + 8 * persist} high={vdd}

* ---------------------------------------------------------------- controller
* The controller runs in Verilator; bridges with 1 ns edges feed the kit
* buffers, so that no bridge drives a switch directly.
.model controller_model d_cosim simulation="$ROOT/build/cosim/sensor_controller_cosim.so"
.model to_logic  adc_bridge in_low=0.45 in_high=0.55
.model to_analog dac_bridge out_low=0 out_high={vdd} out_undef=0 t_rise=1n t_fall=1n

ainputs  [clk rst_n start decision_buffered bias_ok_buffered] [clk_d rst_n_d start_d decision_d bias_ok_d] to_logic
asettings [periodic persist1 persist0 average1 average0 hysteresis4 hysteresis3 hysteresis2 hysteresis1 hysteresis0
+ warn_level10 warn_level9 warn_level8 warn_level7 warn_level6 warn_level5 warn_level4
+  warn_level3 warn_level2 warn_level1 warn_level0
+ shutdown_level10 shutdown_level9 shutdown_level8 shutdown_level7 shutdown_level6
+  shutdown_level5 shutdown_level4 shutdown_level3 shutdown_level2 shutdown_level1
+  shutdown_level0]
+ [periodic_d persist1_d persist0_d average1_d average0_d hysteresis4_d hysteresis3_d
+  hysteresis2_d hysteresis1_d hysteresis0_d
+ warn_level10_d warn_level9_d warn_level8_d warn_level7_d warn_level6_d warn_level5_d
+  warn_level4_d warn_level3_d warn_level2_d warn_level1_d warn_level0_d
+ shutdown_level10_d shutdown_level9_d shutdown_level8_d shutdown_level7_d shutdown_level6_d
+  shutdown_level5_d shutdown_level4_d shutdown_level3_d shutdown_level2_d shutdown_level1_d
+  shutdown_level0_d] to_logic
acontroller [clk_d rst_n_d start_d decision_d bias_ok_d
+ periodic_d persist1_d persist0_d average1_d average0_d hysteresis4_d hysteresis3_d
+  hysteresis2_d hysteresis1_d hysteresis0_d
+ warn_level10_d warn_level9_d warn_level8_d warn_level7_d warn_level6_d warn_level5_d
+  warn_level4_d warn_level3_d warn_level2_d warn_level1_d warn_level0_d
+ shutdown_level10_d shutdown_level9_d shutdown_level8_d shutdown_level7_d shutdown_level6_d
+  shutdown_level5_d shutdown_level4_d shutdown_level3_d shutdown_level2_d shutdown_level1_d
+  shutdown_level0_d]
+ [enable_d high_d preamp_on_d top_a_d top_b_d sample_a_d sample_b_d connect_a_d connect_b_d short_d
+  mid9_d mid8_d mid7_d mid6_d mid5_d mid4_d mid3_d mid2_d mid1_d mid0_d
+  up8_d up7_d up6_d up5_d up4_d up3_d up2_d up1_d up0_d
+  down8_d down7_d down6_d down5_d down4_d down3_d down2_d down1_d
+  down0_d strobe_d result10_d result9_d result8_d result7_d result6_d result5_d result4_d result3_d
+  result2_d result1_d result0_d valid_d error_d busy_d
+ warn_d shutdown_d fault_d result_fine14_d result_fine13_d result_fine12_d result_fine11_d
+  result_fine10_d result_fine9_d result_fine8_d result_fine7_d result_fine6_d result_fine5_d
+  result_fine4_d result_fine3_d result_fine2_d result_fine1_d result_fine0_d fine_valid_d]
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
amonitor [warn_d shutdown_d fault_d fine_valid_d] [warn shutdown fault fine_valid] to_analog

