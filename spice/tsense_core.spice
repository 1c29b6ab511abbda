* ============================================================================
* tsense_core.spice    analog top of the temperature sensor
* ============================================================================

.subckt tsense_core vdd vss ibias vcm vmid vrefp vrefn
+ enable high preamp_on top_a top_b sample_a sample_b connect_a connect_b short
+ mid9 mid8 mid7 mid6 mid5 mid4 mid3 mid2 mid1 mid0
+ up8 up7 up6 up5 up4 up3 up2 up1 up0
+ down8 down7 down6 down5 down4 down3 down2 down1 down0
+ strobe decision bias_ok

xfront vdd vss ibias enable high sense bias_p bias_ok sensor_front

xdac plate_a plate_b sense vrefp vrefn vmid sample_a sample_b connect_a connect_b short
+ mid9 mid8 mid7 mid6 mid5 mid4 mid3 mid2 mid1 mid0
+ up8 up7 up6 up5 up4 up3 up2 up1 up0
+ down8 down7 down6 down5 down4 down3 down2 down1 down0
+ vdd vss capacitor_dac

xcomparator plate_a plate_b vcm top_a top_b preamp_on strobe decision bias_p vdd vss comparator

* ---------------------------------------------------------------- wire load estimates
* Estimates of the wires between the three blocks, until the core is drawn
* estimate, sensing node from the front to the DAC's bus switches
CWSENSE    sense    vss  100f
* estimate, gate line from the reference to the preamp tail
CWBIAS     bias_p   vss  100f
* estimate, each top plate from the DAC to the comparator's switches
CWPLATE_A  plate_a  vss  10f
CWPLATE_B  plate_b  vss  10f

.ends tsense_core
