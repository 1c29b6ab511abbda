# ============================================================================
# sensor_controller.sdc    timing constraints of the conversion controller
# ============================================================================

# ---------------------------------------------------------------- clock
create_clock -name clk -period 1000 [get_ports clk]

# The strobe gate is the first cell behind the strobe port's buffers. It is
# found from the port, so that only ports and leaf pins are named.
proc strobe_gate_output {} {
    set seen {}
    for {set level 1} {$level <= 8} {incr level} {
        set gates {}
        foreach cell [get_fanin -to [get_ports strobe] -flat -only_cells -levels $level] {
            set name [get_full_name $cell]
            if {$name eq "" || $name in $seen} continue
            lappend seen $name
            set master [get_property $cell ref_name]
            if {![string match sg13g2_buf_* $master] && ![string match sg13g2_dly* $master]} {
                lappend gates $cell
            }
        }
        if {[llength $gates] > 1} { error "more than one gate drives the strobe port" }
        if {[llength $gates] == 1} {
            return [get_pins -of_objects [lindex $gates 0] -filter "direction == output"]
        }
    }
    error "no gate drives the strobe port"
}

# OpenSTA otherwise traces the gate's late latency through the register of
# its enable. The gate's output becomes a clock of its own, and the strobe
# port is forwarded from it. The strobe is high in the second half of each
# cycle, hence -invert.
set strobe_gate [strobe_gate_output]
create_generated_clock -name strobe_gate -combinational -invert \
    -source [get_ports clk] $strobe_gate
create_generated_clock -name strobe -combinational \
    -source $strobe_gate -master_clock strobe_gate [get_ports strobe]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# ---------------------------------------------------------------- derates
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ---------------------------------------------------------------- drivers and loads
# Each output drives one kit sg13g2_buf_2 in the sensor core.
set data_inputs [get_ports {rst_n start decision bias_ok}]

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports clk]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X $data_inputs
set_load [get_property [lindex [get_lib_pins */sg13g2_buf_2/A] 0] capacitance] [all_outputs]
set_max_fanout 8 [current_design]

# ---------------------------------------------------------------- port budgets
# The chip's logic launches rst_n and start on clk, and bias_ok moves only
# when the bias fails. Switch lines and results leave 300 ns of each cycle to
# the sensor core and the chip. The strobe is a clock at its port, so its own
# budget times no path and only keeps the port from being unconstrained.
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]

set_input_delay  {*}$outside -max 300 [get_ports {rst_n start bias_ok}]
set_input_delay  {*}$outside -min 0   [get_ports {rst_n start bias_ok}]
set_output_delay {*}$outside -max 300 [all_outputs]
set_output_delay {*}$outside -min 0   [all_outputs]

# The comparator decides after the strobe rises at its port.
set_input_delay -clock strobe -reference_pin [get_ports strobe] -max 250 [get_ports decision]
set_input_delay -clock strobe -reference_pin [get_ports strobe] -min 0   [get_ports decision]
