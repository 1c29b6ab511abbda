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

# ---------------------------------------------------------------- periodic timer
# The ripple divider's stages are found by fan-out from the clk port. Each
# stage is the register whose output clocks the next one through buffers and
# inverters, so only ports and leaf pins are named and the inverters that
# synthesis put in front of each stage give its active edge.
proc clock_loads {driver} {
    set found {}
    set pending [list [list $driver 0]]
    while {[llength $pending]} {
        set pending [lassign $pending item]
        lassign $item from inversions
        foreach pin [get_fanout -from $from -flat -pin_levels 1] {
            if {$pin eq $from || [get_property $pin direction] ne "input"} continue
            if {[get_property $pin is_register_clock]} {
                lappend found [list $pin $inversions]
                continue
            }
            set cell [get_cells -of_objects $pin]
            set master [get_lib_cells -of_objects $cell]
            if {[get_property $master is_buffer]} {
                set step 0
            } elseif {[get_property $master is_inverter]} {
                set step 1
            } else {
                continue
            }
            set output [get_pins -of_objects $cell -filter "direction == output"]
            lappend pending [list $output [expr {($inversions + $step) % 2}]]
        }
    }
    return $found
}

proc ripple_stages {} {
    set stages {}
    set sizes {}
    set driver [sta::get_port_pin [get_ports clk]]
    while 1 {
        set loads [clock_loads $driver]
        set heads {}
        foreach load $loads {
            lassign $load clock_pin inversions
            foreach output [get_pins -of_objects [get_cells -of_objects $clock_pin] -filter "direction == output"] {
                if {[llength [clock_loads $output]]} { lappend heads [list $output $inversions] }
            }
        }
        if {[llength $stages]} { lappend sizes [llength $loads] }
        if {![llength $heads]} break
        if {[llength $heads] > 1} { error "more than one register clocks the next ripple stage" }
        lappend stages [lindex $heads 0]
        set driver [lindex $heads 0 0]
    }
    if {$sizes ne {1 1 3 3 3}} { error "ripple stages of $sizes registers, not 1 1 3 3 3" }
    return $stages
}

# The tree builder crashes on a generated clock at a register's output, so
# the ripple clocks are created once the tree is built. Until then only the
# timer's first register is timed. A binary stage divides by 2, and bit 2 of
# a count of five is high for one period of its clock in five. A stage
# behind an odd number of inverters moves on its source's falls, one edge
# later than the edges listed.
set ripple_clocks {timer_binary0 timer_binary1 timer_binary2 timer_eighths timer_fortieths}
set ripple_edges  {{1 3 5}       {1 3 5}       {1 3 5}       {1 3 11}      {1 3 11}}

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set master [get_ports clk]
    foreach stage [ripple_stages] name $ripple_clocks edges $ripple_edges {
        lassign $stage output inversions
        create_generated_clock -name $name -source $master \
            -edges [lmap edge $edges {expr {$edge + $inversions}}] $output
        set master $output
    }
    set_propagated_clock [all_clocks]
}

# ---------------------------------------------------------------- derates
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ---------------------------------------------------------------- drivers and loads
# Each output drives one kit sg13g2_buf_2 in the sensor core.
set data_inputs [get_ports {rst_n start decision bias_ok periodic}]
set settings    [get_ports {warn_level* shutdown_level* hysteresis* persist* average*}]

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports clk]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X $data_inputs
set_driving_cell -lib_cell sg13g2_buf_4 -pin X $settings
set_load [get_property [lindex [get_lib_pins */sg13g2_buf_2/A] 0] capacitance] [all_outputs]
set_max_fanout 8 [current_design]

# ---------------------------------------------------------------- port budgets
# The chip's logic launches rst_n, start, periodic and the monitor's
# thresholds and settings on clk, and bias_ok moves only when the bias fails.
# Switch lines and results leave 300 ns of each cycle to the sensor core and
# the chip. The strobe is a clock at its port, so its own budget times no
# path and only keeps the port from being unconstrained.
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]
set launched [get_ports {rst_n start bias_ok periodic warn_level* shutdown_level* hysteresis* persist* average*}]

set_input_delay  {*}$outside -max 300 $launched
set_input_delay  {*}$outside -min 0   $launched
set_output_delay {*}$outside -max 300 [all_outputs]
set_output_delay {*}$outside -min 0   [all_outputs]

# The comparator decides after the strobe rises at its port.
set_input_delay -clock strobe -reference_pin [get_ports strobe] -max 250 [get_ports decision]
set_input_delay -clock strobe -reference_pin [get_ports strobe] -min 0   [get_ports decision]
