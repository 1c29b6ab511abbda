# ============================================================================
# corner_timing.tcl    routed controller timed at one corner
# ============================================================================

# Each corner is loaded alone, so that a generated clock's latency never
# mixes the slow and the fast corner.
read_db $::env(RESULTS_DIR)/6_final.odb
read_liberty $::env(CORNER_LIB)
read_spef $::env(RESULTS_DIR)/6_final.spef

set ::clock_tree_built 1
source $::env(CONTROLLER_SDC)

# ---------------------------------------------------------------- report
set report [open $::env(CORNER_REPORT) w]
puts $report "corner $::env(CORNER)"
puts $report "liberty $::env(CORNER_LIB)"
puts $report "parasitics $::env(RESULTS_DIR)/6_final.spef"
close $report

proc section {name command} {
    set report [open $::env(CORNER_REPORT) a]
    puts $report "== $name"
    close $report
    sta::redirect_file_append_begin $::env(CORNER_REPORT)
    {*}$command
    sta::redirect_file_end
}

section check_setup {check_setup -verbose}
section setup {report_checks -path_delay max -format end -endpoint_path_count 1 -group_path_count 100000 -digits 4}
section hold  {report_checks -path_delay min -format end -endpoint_path_count 1 -group_path_count 100000 -digits 4}
section electrical {report_check_types -max_slew -max_capacitance -max_fanout -violators}

set report [open $::env(CORNER_REPORT) a]
puts $report "== end"
close $report
