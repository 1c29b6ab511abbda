* ============================================================================
* sensor_front.spice    bias reference and check, mirror units, QS and QD
* ============================================================================

.subckt sensor_front vdd vss ibias enable high sense bias_p bias_ok

* ---------------------------------------------------------------- bias reference
* same 7/4.5 um as every unit, so the 1x current follows ibias
XMREF    bias_p    bias_p    vdd     vdd    sg13_lv_pmos  w=7u    l=4.5u
* NMOS pass device, since bias_p sits at 0.60 V at ss, 1.08 V and -40 C
XMEN     bias_p    enable    ibias   vss    sg13_lv_nmos  w=2u    l=0.13u
* long channel, its off leakage only adds to the reference current
XMPU     bias_p    enable    vdd     vdd    sg13_lv_pmos  w=0.3u  l=4u

* ---------------------------------------------------------------- bias-present check
XCHECK   vdd  vss  bias_p  enable  bias_ok  bias_check

* ---------------------------------------------------------------- steering gates
* minimum inverters, the largest load is 15 switch gates of 0.3/0.13 um
XMENP    enable_b  enable    vdd     vdd    sg13_lv_pmos  w=1u    l=0.13u
XMENN    enable_b  enable    vss     vss    sg13_lv_nmos  w=0.5u  l=0.13u
XMHIP    high_b    high      vdd     vdd    sg13_lv_pmos  w=1u    l=0.13u
XMHIN    high_b    high      vss     vss    sg13_lv_nmos  w=0.5u  l=0.13u
XMHBP    high_d    high_b    vdd     vdd    sg13_lv_pmos  w=1u    l=0.13u
XMHBN    high_d    high_b    vss     vss    sg13_lv_nmos  w=0.5u  l=0.13u

* ---------------------------------------------------------------- mirror units
* Unit 0 never steers to QD, so its dummy switch gate is tied to vdd.
XU0      vdd  bias_p  sense  dummy  enable_b  vdd     mirror_unit
XU1      vdd  bias_p  sense  dummy  high_b    high_d  mirror_unit
XU2      vdd  bias_p  sense  dummy  high_b    high_d  mirror_unit
XU3      vdd  bias_p  sense  dummy  high_b    high_d  mirror_unit
XU4      vdd  bias_p  sense  dummy  high_b    high_d  mirror_unit
XU5      vdd  bias_p  sense  dummy  high_b    high_d  mirror_unit
XU6      vdd  bias_p  sense  dummy  high_b    high_d  mirror_unit
XU7      vdd  bias_p  sense  dummy  high_b    high_d  mirror_unit
XU8      vdd  bias_p  sense  dummy  high_b    high_d  mirror_unit
XU9      vdd  bias_p  sense  dummy  high_b    high_d  mirror_unit
XU10     vdd  bias_p  sense  dummy  high_b    high_d  mirror_unit
XU11     vdd  bias_p  sense  dummy  high_b    high_d  mirror_unit
XU12     vdd  bias_p  sense  dummy  high_b    high_d  mirror_unit
XU13     vdd  bias_p  sense  dummy  high_b    high_d  mirror_unit
XU14     vdd  bias_p  sense  dummy  high_b    high_d  mirror_unit
XU15     vdd  bias_p  sense  dummy  high_b    high_d  mirror_unit

* ---------------------------------------------------------------- diodes
* Nx = 4 keeps VBE at 8 uA near 0.78 V at ss and -40 C. Self-heating is off
* because the kit's thermal node stalls at zero current and in the cold, which
* leaves out about 0.02 K.
XQS      sense  sense  vss  vss  npn13G2  Nx=4  selft=0
XQD      dummy  dummy  vss  vss  npn13G2  Nx=4  selft=0

.ends sensor_front
