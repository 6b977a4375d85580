source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $root tcl flow_figures.tcl]

test slack-setup {the setup slack at the slow corner} -body {
    flow::slack [slurp [file join $cases flow_corner_slack.rpt]] setup slow
} -result 0.0940

test slack-hold {the hold slack at the fast corner, not the setup one} -body {
    flow::slack [slurp [file join $cases flow_corner_slack.rpt]] hold fast
} -result 0.2066

test slack-negative {a negative slack keeps its sign} -body {
    flow::slack "setup slack slow -0.1370 ns at count\[1\]\$_DFFE_PP0P_/D\nhold slack fast 0.2038 ns at x/D" setup slow
} -result -0.1370

test slack-other-corner {a check at a corner that the report does not give fails} -body {
    flow::slack [slurp [file join $cases flow_corner_slack.rpt]] setup fast
} -returnCodes error -result {flow: 0 lines of setup slack at the fast corner}

test slack-garbled {a garbled figure fails} -body {
    flow::slack "setup slack slow 0.09.40 ns at preset_due/D" setup slow
} -returnCodes error -result {flow: unparsed line 'setup slack slow 0.09.40 ns at preset_due/D'}

test slack-twice {two lines for one check fail} -body {
    flow::slack "setup slack slow 0.0940 ns at a/D\nsetup slack slow 0.1200 ns at b/D" setup slow
} -returnCodes error -result {flow: 2 lines of setup slack at the slow corner}

test route-last-pass {the violations of the last pass, with an empty DRC report} -body {
    flow::route_violations [slurp [file join $cases flow_route.log]] ""
} -result 0

test route-first-pass {four violations left by the first pass, each listed in the DRC report} -body {
    flow::route_violations [slurp [file join $cases flow_route_first_pass.log]] \
        [slurp [file join $cases flow_route_drc_first_pass.rpt]]
} -result 4

test route-disagree {a DRC report that lists other violations than the log fails} -body {
    flow::route_violations [slurp [file join $cases flow_route.log]] \
        [slurp [file join $cases flow_route_drc_first_pass.rpt]]
} -returnCodes error -result {flow: the route log gives 0 violations and the DRC report lists 4}

test route-no-count {a route log without a number of violations fails} -body {
    flow::route_violations "\[INFO DRT-0194\] Start detail routing.\n" ""
} -returnCodes error -result {flow: the route log gives no number of violations}

test main-figures {the three figures from a flow's folders} -setup {
    set reports [makeDirectory reports]
    set logs [makeDirectory logs]
    file copy -force [file join $cases flow_corner_slack.rpt] [file join $reports 6_corner_slack.rpt]
    makeFile "" 5_route_drc.rpt $reports
    file copy -force [file join $cases flow_route.log] [file join $logs 5_2_route.log]
} -body {
    flow::main $reports $logs
} -cleanup {
    removeDirectory reports
    removeDirectory logs
} -output "setup_slack_ns = 0.0940\nhold_slack_ns = 0.2066\nroute_violations = 0\n"

test main-missing {a missing report fails} -setup {
    set reports [makeDirectory reports]
    set logs [makeDirectory logs]
    file copy -force [file join $cases flow_corner_slack.rpt] [file join $reports 6_corner_slack.rpt]
    file copy -force [file join $cases flow_route.log] [file join $logs 5_2_route.log]
} -body {
    flow::main $reports $logs
} -cleanup {
    removeDirectory reports
    removeDirectory logs
} -returnCodes error -match glob -result {flow: cannot read */5_route_drc.rpt}

cleanupTests
