# =============================================================================
# final_timing.tcl    Slack, antennas and power of the routed edern_ctrl
# =============================================================================

# Corners
define_corners slow fast
read_liberty -corner slow $::env(SLOW_LIB_FILES)
read_liberty -corner fast $::env(FAST_LIB_FILES)

# Routed design
read_db $::env(FLOW_RESULTS)/6_final.odb
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(FLOW_RESULTS)/6_final.spef

# Constraints
check_setup -verbose

# Slack
foreach corner {slow fast} {
    foreach side {max min} {
        puts "slack $corner $side [sta::format_time [sta::worst_slack_scene [sta::find_scene $corner] $side] 4]"
    }
}
report_checks -path_delay max -group_path_count 1 -format full_clock_expanded
report_checks -path_delay min -group_path_count 1 -format full_clock_expanded

# Antennas
puts "antenna_nets [check_antennas]"

# Power
# Every input but the clock is given 0.1 transitions a clock period, which
# OpenSTA propagates through the logic. Each corner's report is preceded by
# its Liberty supply, so that power converts to current.
proc nominal_voltage {path} {
    set file [open $path]
    set text [read $file]
    close $file
    if {![regexp {nom_voltage\s*:\s*([0-9.]+)} $text -> volts]} {
        error "no nom_voltage in $path"
    }
    return $volts
}

set_power_activity -input -activity 0.1 -duty 0.5
foreach corner {slow fast} lib [list $::env(SLOW_LIB_FILES) $::env(FAST_LIB_FILES)] {
    puts "power $corner supply [nominal_voltage $lib]"
    report_power -corner $corner
}
