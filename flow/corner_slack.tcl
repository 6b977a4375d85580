# worst setup path at the slow corner and worst hold path at the fast corner, slack in ns
set report [file join $::env(REPORTS_DIR) 6_corner_slack.rpt]
set channel [open $report w]
foreach {check delay scene} {setup max slow hold min fast} {
    set path [lindex [find_timing_paths -path_delay $delay -scenes $scene -sort_by_slack] 0]
    if {$path ne ""} {
        puts $channel [format "%s slack %s %.4f ns at %s" $check $scene [expr {[$path slack] * 1e9}] \
            [get_full_name [$path pin]]]
    }
}
close $channel

report_checks -path_delay max -scenes slow -format full_clock_expanded >> $report
report_checks -path_delay min -scenes fast -format full_clock_expanded >> $report
