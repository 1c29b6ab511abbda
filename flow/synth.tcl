# ============================================================================
# synth.tcl    controller onto sg13g2_stdcell for the supply bench
# ============================================================================

yosys read_liberty -lib $::env(LIBERTY)
yosys read_slang -D SYNTHESIS rtl/clock_gate.sv rtl/periodic_timer.sv rtl/thermal_monitor.sv \
    rtl/sensor_controller.sv --top sensor_controller
yosys hierarchy -check -top sensor_controller
yosys synth -top sensor_controller -flatten
yosys dfflibmap -liberty $::env(LIBERTY)
yosys abc -liberty $::env(LIBERTY)
yosys hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO

# ---------------------------------------------------------------- plain net list
# Two outputs can share one driver (enable and busy are the same register).
# Every remaining alias gets a kit buffer, so that each output port has a cell
# of its own to drive it.
yosys splitnets
yosys opt_clean -purge
yosys insbuf -buf sg13g2_buf_1 A X
yosys check -assert
yosys stat -liberty $::env(LIBERTY)
yosys write_verilog -noattr -noexpr build/synth/sensor_controller.v
