# =============================================================================
# final_timing.tcl    Slack and antenna check on the routed edern_ctrl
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
