source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $root tcl pfd_figures.tcl]

# piecewise-linear levels with a 50 ps ramp centred on each edge, edges as {time rise|fall}
proc levels {times edges vdd} {
    set result {}
    set level 0.0
    set index 0
    set count [llength $edges]
    foreach t $times {
        while {$index < $count && [lindex $edges $index 0] + 25e-12 <= $t} {
            set level [expr {[lindex $edges $index 1] eq "rise" ? $vdd : 0.0}]
            incr index
        }
        set value $level
        if {$index < $count && [lindex $edges $index 0] - 25e-12 < $t} {
            set fraction [expr {($t - [lindex $edges $index 0] + 25e-12) / 50e-12}]
            if {[lindex $edges $index 1] eq "rise"} {
                set value [expr {$vdd * $fraction}]
            } else {
                set value [expr {$vdd * (1.0 - $fraction)}]
            }
        }
        lappend result $value
    }
    return $result
}

proc shifted {edges delay} {
    lmap edge $edges {list [expr {[lindex $edge 0] + $delay}] [lindex $edge 1]}
}

# an ideal detector: each line rises 100 ps after its input edge and both fall 190 ps after the later rise.
# The main pump sources 550 uA on DN and sinks 450 uA on UP; the assist pump sources 300 uA into FILT on
# UP and sinks 260 uA on DN. UPB switches 5 ps after UP and DNB 10 ps before DN. Every edge lies on the
# 5 ps grid, so the integrals are exact. A gain other than 1 moves the DN edges by that many times the offset.
proc detector {windows {gain 1.0}} {
    set vdd 1.8
    set period 2.2e-9
    set delay 100e-12
    set width 190e-12
    set inputs {}
    set k 0
    foreach window $windows {
        lassign $window kind offset count
        for {set i 0} {$i < $count} {incr i} {
            set start [expr {1e-9 + $k * $period}]
            if {$kind ne "dn"} {
                lappend inputs [list $start ref]
            }
            if {$kind ne "up"} {
                lappend inputs [list [expr {$start + $offset}] fb [expr {($gain - 1.0) * $offset}]]
            }
            incr k
        }
    }
    set inputs [lsort -real -index 0 $inputs]
    set stop [expr {1e-9 + ($k + 0.5) * $period}]

    # detector state
    set up {}
    set dn {}
    set up_high 0
    set dn_high 0
    set reset ""
    foreach input $inputs {
        lassign $input t which shift
        if {$reset ne "" && $reset <= $t + $delay} {
            lappend up [list $reset fall]
            lappend dn [list $reset fall]
            set up_high 0
            set dn_high 0
            set reset ""
        }
        if {$which eq "ref" && !$up_high} {
            lappend up [list [expr {$t + $delay}] rise]
            set up_high 1
        }
        if {$which eq "fb" && !$dn_high} {
            set t [expr {$t + $shift}]
            lappend dn [list [expr {$t + $delay}] rise]
            set dn_high 1
        }
        if {$up_high && $dn_high && $reset eq ""} {
            set reset [expr {max([lindex $up end 0], [lindex $dn end 0]) + $width}]
        }
    }
    if {$reset ne ""} {
        lappend up [list $reset fall]
        lappend dn [list $reset fall]
    }

    set times {}
    for {set n 0} {$n * 5e-12 <= $stop} {incr n} {
        lappend times [expr {$n * 5e-12}]
    }
    set references {}
    set feedbacks {}
    foreach input $inputs {
        lassign $input t which
        set pair [list [list $t rise] [list [expr {$t + 0.5 * $period}] fall]]
        if {$which eq "ref"} {
            lappend references {*}$pair
        } else {
            lappend feedbacks {*}$pair
        }
    }
    set table [dict create time $times]
    dict set table v(ref) [levels $times $references $vdd]
    dict set table v(fb) [levels $times $feedbacks $vdd]
    dict set table v(up) [levels $times $up $vdd]
    dict set table v(dn) [levels $times $dn $vdd]
    dict set table v(upb) [lmap v [levels $times [shifted $up 5e-12] $vdd] {expr {$vdd - $v}}]
    dict set table v(dnb) [lmap v [levels $times [shifted $dn -10e-12] $vdd] {expr {$vdd - $v}}]
    dict set table i(vx) [lmap u [dict get $table v(up)] d [dict get $table v(dn)] {expr {(550e-6 * $d - 450e-6 * $u) / $vdd}}]
    dict set table i(vf) [lmap u [dict get $table v(up)] d [dict get $table v(dn)] {expr {(300e-6 * $u - 260e-6 * $d) / $vdd}}]
    return $table
}

set schedule {{offset -40e-12 10} {offset -20e-12 6} {offset 0 6} {offset 20e-12 6} {offset 40e-12 6} {up 0 6} {dn 0 6}}
set bench [detector $schedule]

proc write_table {table path} {
    set channel [open $path w]
    puts $channel [join [dict keys $table] "   "]
    set columns [dict values $table]
    set rows [llength [lindex $columns 0]]
    for {set n 0} {$n < $rows} {incr n} {
        puts $channel [join [lmap column $columns {format %.15e [lindex $column $n]}] "   "]
    }
    close $channel
}

test windows-found {each offset and both held states give one window} -body {
    lmap window [pfd::settled $bench 1.8] {
        list [lindex $window 0] [format %.1f [expr {[lindex $window 1] * 1e12}]] [lindex $window 4]
    }
} -result {{offset -40.0 3} {offset -20.0 3} {offset 0.0 3} {offset 20.0 3} {offset 40.0 3} {up 0.0 3} {dn 0.0 3}}

test charge-late-feedback {at 40 ps the main pump sinks 230 ps and sources 190 ps: 1.0 fC into x} -body {
    lassign [lindex [pfd::charges $bench 1.8] end] offset x filt
    list [format %.1f [expr {$offset * 1e12}]] [format %.3f [expr {$x * 1e15}]] [format %.3f [expr {$filt * 1e15}]]
} -result {40.0 1.000 19.600}

test gain-main {the gain from x is the mean of sink and source current, 0.5 fC/ps} -body {
    near [lindex [pfd::gains $bench 1.8] 0] 0.5 0.002
} -result 1

test gain-assist {the gain from filt follows the assist pump, 0.28 fC/ps} -body {
    near [lindex [pfd::gains $bench 1.8] 2] 0.28 0.002
} -result 1

test balance {the fitted charge is zero at 40.4 ps on x and -28.86 ps on filt} -body {
    lassign [pfd::gains $bench 1.8] gain balance gain_filt balance_filt
    list [near $balance 40.4 0.05] [near $balance_filt -28.857 0.05]
} -result {1 1}

test held-currents {the held states give the sink and source currents} -body {
    set held [pfd::held $bench 1.8]
    list [format %.1f [expr {[dict get $held up i(vx)] * 1e6}]] [format %.1f [expr {[dict get $held dn i(vx)] * 1e6}]] \
        [format %.1f [expr {[dict get $held up i(vf)] * 1e6}]] [format %.1f [expr {[dict get $held dn i(vf)] * 1e6}]]
} -result {-450.0 550.0 300.0 -260.0}

test width-gain {the difference of the line widths follows the offset one to one} -body {
    near [pfd::width_gain $bench 1.8] 1.0 0.002
} -result 1

test width-gain-doubled {lines that move twice as far as the inputs give 2 and twice the charge} -body {
    set doubled [detector $schedule 2.0]
    list [near [pfd::width_gain $doubled 1.8] 2.0 0.002] [near [lindex [pfd::gains $doubled 1.8] 0] 1.0 0.004]
} -result {1 1}

test reset-width {both lines are high 190 ps a period} -body {
    near [pfd::reset_ps $bench 1.8] 190 0.1
} -result 1

test skew-worst {DNB 10 ps early outweighs UPB 5 ps late} -body {
    near [pfd::skew_ps $bench 1.8] -10 0.1
} -result 1

test gain-swapped-lines {a pump that sources on UP gives a negative gain} -body {
    set swapped $bench
    dict set swapped i(vx) [lmap i [dict get $bench i(vx)] {expr {-$i}}]
    expr {[lindex [pfd::gains $swapped 1.8] 0] < -0.45}
} -result 1

test main-figures {the post script prints every figure} -setup {
    set directory [makeDirectory pfd_run]
    write_table $bench [file join $directory pfd_lines.txt]
    set env(SIGNOFF_DIR) $directory
    set env(SIGNOFF_VDD) 1.8
} -body {
    set printed [dict create]
    set channel [open "|[list [info nameofexecutable] [file join $root tcl pfd_figures.tcl]] 2>@1" r]
    fconfigure $channel -translation auto
    set output [read $channel]
    close $channel
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set printed $name $value
        }
    }
    list [dict keys $printed] [dict get $printed gain_fc_per_ps] [dict get $printed gain_ratio] \
        [dict get $printed pump_sink_ua] [dict get $printed pump_source_ua] [dict get $printed gain_to_current] \
        [dict get $printed reset_ps] [dict get $printed skew_ps]
} -cleanup {
    unset env(SIGNOFF_DIR) env(SIGNOFF_VDD)
    removeDirectory pfd_run
} -result {{gain_fc_per_ps gain_filt_fc_per_ps gain_ratio pump_sink_ua pump_source_ua gain_to_current balance_ps balance_filt_ps width_gain reset_ps skew_ps} 0.5000 1.000 450.0 550.0 1.000 190.0 -10.0}

test main-missing-file {a run that wrote no table fails} -body {
    pfd::main [file join [temporaryDirectory] no_such_run] 1.8
} -returnCodes error -match glob -result {*cannot read*}

test main-garbled-file {a garbled table fails} -setup {
    set directory [makeDirectory pfd_garbled]
    makeFile " time v(ref)\n 0.0 0.0\n 1.0e-9 1.#8\n 2.0e-9 0.0\n" pfd_lines.txt $directory
} -body {
    pfd::main $directory 1.8
} -cleanup {
    removeDirectory pfd_garbled
} -returnCodes error -match glob -result {*not a number*}

test missing-complement {a table without DNB fails} -body {
    set partial [dict remove $bench v(dnb)]
    pfd::skew_ps $partial 1.8
} -returnCodes error -match glob -result {*no column v(dnb)*}

test stuck-complement {a complement that never switches fails} -body {
    set stuck $bench
    dict set stuck v(upb) [lmap v [dict get $bench v(upb)] {expr {1.8}}]
    pfd::skew_ps $stuck 1.8
} -returnCodes error -match glob -result {*does not follow*}

test short-window {a window too short to settle fails} -body {
    pfd::settled [detector {{offset -40e-12 10} {offset 0 4} {offset 40e-12 6} {up 0 6} {dn 0 6}}] 1.8
} -returnCodes error -match glob -result {*holds only 4 periods*}

test no-dn-held {a run without the held dn state fails} -body {
    pfd::held [detector {{offset -40e-12 10} {offset 0 6} {offset 40e-12 6} {up 0 6}}] 1.8
} -returnCodes error -match glob -result {*no window with dn held*}

test too-few-offsets {two offsets do not give a gain} -body {
    pfd::gains [detector {{offset -40e-12 10} {offset 40e-12 6} {up 0 6} {dn 0 6}}] 1.8
} -returnCodes error -match glob -result {*only 2 phase offsets*}

cleanupTests
