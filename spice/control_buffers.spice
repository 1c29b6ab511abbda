* ============================================================================
* control_buffers.spice    kit buffers from controller to sensor core
* ============================================================================

* One sg13g2_buf_2 per control line, so that every switch gate sees the edge
* of a kit cell and not that of a logic bridge.
.subckt control_buffers vdd vss
+ enable_in high_in preamp_on_in top_a_in top_b_in sample_a_in sample_b_in
+ connect_a_in connect_b_in short_in
+ mid9_in mid8_in mid7_in mid6_in mid5_in mid4_in mid3_in mid2_in mid1_in mid0_in
+ up8_in up7_in up6_in up5_in up4_in up3_in up2_in up1_in up0_in
+ down8_in down7_in down6_in down5_in down4_in down3_in down2_in down1_in down0_in
+ strobe_in
+ enable high preamp_on top_a top_b sample_a sample_b connect_a connect_b short
+ mid9 mid8 mid7 mid6 mid5 mid4 mid3 mid2 mid1 mid0
+ up8 up7 up6 up5 up4 up3 up2 up1 up0
+ down8 down7 down6 down5 down4 down3 down2 down1 down0
+ strobe
xenable    enable    enable_in    vdd vss sg13g2_buf_2
xhigh      high      high_in      vdd vss sg13g2_buf_2
xpreamp_on preamp_on preamp_on_in vdd vss sg13g2_buf_2
xtop_a     top_a     top_a_in     vdd vss sg13g2_buf_2
xtop_b     top_b     top_b_in     vdd vss sg13g2_buf_2
xsample_a  sample_a  sample_a_in  vdd vss sg13g2_buf_2
xsample_b  sample_b  sample_b_in  vdd vss sg13g2_buf_2
xconnect_a connect_a connect_a_in vdd vss sg13g2_buf_2
xconnect_b connect_b connect_b_in vdd vss sg13g2_buf_2
xshort     short     short_in     vdd vss sg13g2_buf_2
xmid9      mid9      mid9_in      vdd vss sg13g2_buf_2
xmid8      mid8      mid8_in      vdd vss sg13g2_buf_2
xmid7      mid7      mid7_in      vdd vss sg13g2_buf_2
xmid6      mid6      mid6_in      vdd vss sg13g2_buf_2
xmid5      mid5      mid5_in      vdd vss sg13g2_buf_2
xmid4      mid4      mid4_in      vdd vss sg13g2_buf_2
xmid3      mid3      mid3_in      vdd vss sg13g2_buf_2
xmid2      mid2      mid2_in      vdd vss sg13g2_buf_2
xmid1      mid1      mid1_in      vdd vss sg13g2_buf_2
xmid0      mid0      mid0_in      vdd vss sg13g2_buf_2
xup8       up8       up8_in       vdd vss sg13g2_buf_2
xup7       up7       up7_in       vdd vss sg13g2_buf_2
xup6       up6       up6_in       vdd vss sg13g2_buf_2
xup5       up5       up5_in       vdd vss sg13g2_buf_2
xup4       up4       up4_in       vdd vss sg13g2_buf_2
xup3       up3       up3_in       vdd vss sg13g2_buf_2
xup2       up2       up2_in       vdd vss sg13g2_buf_2
xup1       up1       up1_in       vdd vss sg13g2_buf_2
xup0       up0       up0_in       vdd vss sg13g2_buf_2
xdown8     down8     down8_in     vdd vss sg13g2_buf_2
xdown7     down7     down7_in     vdd vss sg13g2_buf_2
xdown6     down6     down6_in     vdd vss sg13g2_buf_2
xdown5     down5     down5_in     vdd vss sg13g2_buf_2
xdown4     down4     down4_in     vdd vss sg13g2_buf_2
xdown3     down3     down3_in     vdd vss sg13g2_buf_2
xdown2     down2     down2_in     vdd vss sg13g2_buf_2
xdown1     down1     down1_in     vdd vss sg13g2_buf_2
xdown0     down0     down0_in     vdd vss sg13g2_buf_2
xstrobe    strobe    strobe_in    vdd vss sg13g2_buf_2
.ends control_buffers
