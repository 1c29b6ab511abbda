# ============================================================================
# controller_power.tcl    power of the kit-cell controller from its activity
# ============================================================================

read_liberty $::env(LIBERTY)
read_verilog $::env(NETLIST)
link_design sensor_controller
create_clock -name clk -period 1000 [get_ports clk]

# Each output drives the input of one kit sg13g2_buf_2.
set buffer_pin [get_lib_pins */sg13g2_buf_2/A]
set_load [get_property $buffer_pin capacitance] [all_outputs]

read_vcd -scope controller_activity/dut $::env(VCD)
puts "output_load_pf = [get_property $buffer_pin capacitance]"
report_power
