# setup and hold slack and detailed-route violations from the reports of the sequencer's flow
namespace eval flow {}

proc flow::read_file {path} {
    if {![file readable $path]} {
        error "flow: cannot read $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# slack in ns of the one line "CHECK slack CORNER X ns at PIN" of the corner slack report
proc flow::slack {text check corner} {
    set found {}
    foreach line [split $text \n] {
        if {[string match "$check slack $corner *" $line]} {
            if {![regexp "^$check slack $corner (-?\[0-9\]+\\.\[0-9\]+) ns at \\S+$" $line -> value]} {
                error "flow: unparsed line '$line'"
            }
            lappend found $value
        }
    }
    if {[llength $found] != 1} {
        error "flow: [llength $found] lines of $check slack at the $corner corner"
    }
    return [lindex $found 0]
}

# violations of the last detailed-route pass, which its log and its DRC report must agree on
proc flow::route_violations {log drc} {
    set counts [regexp -all -inline -line {^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.$} $log]
    if {[llength $counts] == 0} {
        error "flow: the route log gives no number of violations"
    }
    set count [lindex $counts end]
    set listed [regexp -all -line {^violation type: } $drc]
    if {$listed != $count} {
        error "flow: the route log gives $count violations and the DRC report lists $listed"
    }
    return $count
}

proc flow::main {reports logs} {
    set slack [read_file [file join $reports 6_corner_slack.rpt]]
    set drc [read_file [file join $reports 5_route_drc.rpt]]
    set log [read_file [file join $logs 5_2_route.log]]
    puts "setup_slack_ns = [slack $slack setup slow]"
    puts "hold_slack_ns = [slack $slack hold fast]"
    puts "route_violations = [route_violations $log $drc]"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh tcl/flow_figures.tcl REPORTS LOGS"
        exit 1
    }
    if {[catch {flow::main {*}$argv} message]} {
        puts stderr $message
        exit 1
    }
}
