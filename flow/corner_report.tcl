# Worst slack of each corner on the extracted routing, and the derate that
# the session applies, measured on the worst setup path of the slow corner.
set report [open $::env(REPORTS_DIR)/6_corner_slack.rpt w]
foreach corner $::env(CORNERS) {
    foreach {check side} {setup max hold min} {
        puts $report [format "slack %s %s %.4f" $corner $check [sta::worst_slack -corner $corner -$side]]
    }
}

# derate read back
# The derate stays removed for the rest of the session, in which only the
# report's pictures are drawn.
proc path_delays {corner args} {
    set ends [find_timing_paths -path_delay max -sort_by_slack -corner $corner {*}$args]
    if {![llength $ends]} { error "no setup path at corner $corner" }
    set end [lindex $ends 0]
    set path [$end path]
    set start [$path start_path]
    return [list [$start pin] [$end pin] \
        [expr {[$end data_arrival_time] - [$start arrival]}] [$end target_clk_delay]]
}
set corner [lindex $::env(CORNERS) 0]
lassign [path_delays $corner] start_pin end_pin data_derated clock_derated
unset_timing_derate
lassign [path_delays $corner -through $start_pin -to $end_pin] - - data_plain clock_plain
puts $report [format "path %s %s" [get_full_name $start_pin] [get_full_name $end_pin]]
puts $report [format "derate late %.4f" [expr {100.0 * ($data_derated / $data_plain - 1.0)}]]
puts $report [format "derate early %.4f" [expr {100.0 * (1.0 - $clock_derated / $clock_plain)}]]
close $report

# unconstrained endpoints and other gaps, for the script to refuse
check_setup -verbose > $::env(REPORTS_DIR)/6_check_setup.rpt
