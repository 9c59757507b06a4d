# ------------------------------------------------------------------------------
# corner_slack.tcl  worst slack of each path group and corner after routing
# ------------------------------------------------------------------------------

set report [open $::env(REPORTS_DIR)/6_corner_slack.rpt w]
foreach corner $::env(CORNERS) {
    foreach {check side} {setup max hold min} {
        foreach path_end [find_timing_paths -scenes $corner -path_delay $side -group_path_count 1] {
            set role [string map {" " _} [$path_end check_role]]
            set endpoint [get_full_name [$path_end pin]]
            puts $report "$corner $check [sta::format_time [$path_end slack] 4] $role $endpoint"
        }
    }
}
close $report
