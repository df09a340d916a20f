# Routed controller timing and antennas

set results $::env(CTRL_RESULTS)

read_db $results/6_final.odb
define_corners slow fast
read_liberty -corner slow $::env(CTRL_SLOW_LIB)
read_liberty -corner fast $::env(CTRL_FAST_LIB)
read_sdc $::env(CTRL_SDC)
read_spef $results/6_final.spef
set_propagated_clock [all_clocks]

# Report the worst slack of each corner, recovery and removal included
foreach corner {slow fast} {
    set scene [sta::find_scene $corner]
    foreach {check side} {setup max hold min} {
        puts "worst $check $corner [sta::format_time [sta::worst_slack_scene $scene $side] 4]"
    }
}
report_checks -path_delay max -scenes slow -format full_clock_expanded
report_checks -path_delay min -scenes fast -format full_clock_expanded
report_check_types -max_slew -max_capacitance -max_fanout -violators

# Count antenna violations on the final database
puts "antenna nets [check_antennas]"
