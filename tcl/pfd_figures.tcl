# detector gain, pump current, reset width and line skew from the file that benches/pfd.sp writes
source [file join [file dirname [info script]] waveform.tcl]

namespace eval pfd {
    variable measured_periods 3
    variable settle_periods 2
    variable offset_tolerance 2e-12
    variable nominal_current 500e-6
}

# nearest element of a sorted list to t, or empty when none lies within reach
proc pfd::nearest {edges t reach} {
    set best ""
    foreach edge $edges {
        if {abs($edge - $t) <= $reach && ($best eq "" || abs($edge - $t) < abs($best - $t))} {
            set best $edge
        }
    }
    return $best
}

# trapezoidal integral of v from start to stop
proc pfd::integral {times values start stop} {
    if {$stop <= $start} {
        error "pfd: empty window from [format %.4g $start] to [format %.4g $stop] s"
    }
    if {$start < [lindex $times 0] || $stop > [lindex $times end]} {
        error "pfd: window [format %.4g $start] to [format %.4g $stop] s outside the record"
    }
    set area 0.0
    set previous_t [lindex $times 0]
    set previous_v [lindex $values 0]
    foreach t [lrange $times 1 end] v [lrange $values 1 end] {
        if {$t > $start && $previous_t < $stop} {
            set slope [expr {($v - $previous_v) / ($t - $previous_t)}]
            set a [expr {max($previous_t, $start)}]
            set b [expr {min($t, $stop)}]
            set va [expr {$previous_v + $slope * ($a - $previous_t)}]
            set vb [expr {$previous_v + $slope * ($b - $previous_t)}]
            set area [expr {$area + 0.5 * ($va + $vb) * ($b - $a)}]
        }
        set previous_t $t
        set previous_v $v
    }
    return $area
}

# one record a clock period: {kind offset start stop}, kind offset for fb late by offset, up where fb has
# stopped and dn where ref has stopped
proc pfd::periods {table vdd} {
    set times [waveform::column $table time]
    set half [expr {0.5 * $vdd}]
    set references [waveform::crossings $times [waveform::column $table v(ref)] $half rise]
    set feedbacks [waveform::crossings $times [waveform::column $table v(fb)] $half rise]
    if {[llength $references] < 2} {
        error "pfd: only [llength $references] reference edges"
    }
    set period [expr {[lindex $references 1] - [lindex $references 0]}]
    set reach [expr {0.25 * $period}]
    set result {}
    foreach start [lrange $references 0 end-1] stop [lrange $references 1 end] {
        set feedback [nearest $feedbacks $start $reach]
        if {$feedback eq ""} {
            lappend result [list up 0.0 $start $stop]
        } else {
            lappend result [list offset [expr {$feedback - $start}] $start $stop]
        }
    }
    set last [lindex $references end]
    set alone {}
    foreach edge $feedbacks {
        if {$edge > $last + $reach} {
            lappend alone $edge
        }
    }
    foreach start [lrange $alone 0 end-1] stop [lrange $alone 1 end] {
        lappend result [list dn 0.0 $start $stop]
    }
    return $result
}

# runs of periods of one kind and offset, each as the list of its periods
proc pfd::windows {periods} {
    variable offset_tolerance
    set result {}
    set run {}
    foreach record $periods {
        lassign $record kind offset
        if {[llength $run]} {
            lassign [lindex $run 0] first_kind first_offset
            if {$kind ne $first_kind || abs($offset - $first_offset) > $offset_tolerance} {
                lappend result $run
                set run {}
            }
        }
        lappend run $record
    }
    if {[llength $run]} {
        lappend result $run
    }
    return $result
}

# the settled tail of each window: {kind offset start stop count}
proc pfd::settled {table vdd} {
    variable measured_periods
    variable settle_periods
    set result {}
    foreach run [windows [periods $table $vdd]] {
        lassign [lindex $run 0] kind offset
        if {[llength $run] < $measured_periods + $settle_periods} {
            error [format "pfd: window of kind %s at %.1f ps holds only %d periods" $kind [expr {$offset * 1e12}] [llength $run]]
        }
        set tail [lrange $run end-[expr {$measured_periods - 1}] end]
        set mean 0.0
        foreach record $tail {
            set mean [expr {$mean + [lindex $record 1] / $measured_periods}]
        }
        lappend result [list $kind $mean [lindex $tail 0 2] [lindex $tail end 3] $measured_periods]
    }
    return $result
}

# charge per period into the x and filt sources at each offset: {offset charge_x charge_filt}, in s and C
proc pfd::charges {table vdd} {
    set times [waveform::column $table time]
    set currents [list [waveform::column $table i(vx)] [waveform::column $table i(vf)]]
    set result {}
    foreach window [settled $table $vdd] {
        lassign $window kind offset start stop count
        if {$kind ne "offset"} {
            continue
        }
        set record [list $offset]
        foreach current $currents {
            lappend record [expr {[integral $times $current $start $stop] / $count}]
        }
        lappend result $record
    }
    if {[llength $result] < 3} {
        error "pfd: only [llength $result] phase offsets"
    }
    return $result
}

# least-squares slope and intercept of y on x
proc pfd::fit {xs ys} {
    set count [llength $xs]
    if {$count < 2 || $count != [llength $ys]} {
        error "pfd: cannot fit $count points"
    }
    set mean_x 0.0
    set mean_y 0.0
    foreach x $xs y $ys {
        set mean_x [expr {$mean_x + $x / $count}]
        set mean_y [expr {$mean_y + $y / $count}]
    }
    set sxy 0.0
    set sxx 0.0
    foreach x $xs y $ys {
        set sxy [expr {$sxy + ($x - $mean_x) * ($y - $mean_y)}]
        set sxx [expr {$sxx + ($x - $mean_x) ** 2}]
    }
    if {$sxx == 0} {
        error "pfd: every offset is the same"
    }
    set slope [expr {$sxy / $sxx}]
    return [list $slope [expr {$mean_y - $slope * $mean_x}]]
}

# detector gain in fC/ps and the offset at which no net charge flows in ps, each for x and filt. A late fb
# calls for a higher tuning voltage: the main pump then sinks from x and the assist pump sources into filt,
# so the charge into the x source is counted negative.
proc pfd::gains {table vdd} {
    set records [charges $table $vdd]
    set offsets [lmap record $records {lindex $record 0}]
    set result {}
    foreach column {1 2} sign {-1 1} {
        lassign [fit $offsets [lmap record $records {expr {$sign * [lindex $record $column]}}]] slope intercept
        lappend result [expr {$slope * 1e3}] [expr {-$intercept / $slope * 1e12}]
    }
    return $result
}

# mean currents into the x and filt sources with up held and with dn held, in A
proc pfd::held {table vdd} {
    set times [waveform::column $table time]
    set result [dict create]
    foreach window [settled $table $vdd] {
        lassign $window kind offset start stop
        if {$kind eq "offset"} {
            continue
        }
        foreach name {i(vx) i(vf)} {
            set current [expr {[integral $times [waveform::column $table $name] $start $stop] / ($stop - $start)}]
            dict set result $kind $name $current
        }
    }
    foreach kind {up dn} {
        if {![dict exists $result $kind]} {
            error "pfd: no window with $kind held"
        }
    }
    return $result
}

# slope of the difference between the UP and DN high times per period against offset: 1 for a detector whose
# lines follow its inputs
proc pfd::width_gain {table vdd} {
    set times [waveform::column $table time]
    set half [expr {0.5 * $vdd}]
    set up [waveform::column $table v(up)]
    set dn [waveform::column $table v(dn)]
    set offsets {}
    set differences {}
    foreach window [settled $table $vdd] {
        lassign $window kind offset start stop count
        if {$kind ne "offset"} {
            continue
        }
        set up_time [waveform::both_high_time $times $up $up $half $start $stop]
        set dn_time [waveform::both_high_time $times $dn $dn $half $start $stop]
        lappend offsets $offset
        lappend differences [expr {($up_time - $dn_time) / $count}]
    }
    return [lindex [fit $offsets $differences] 0]
}

# mean time per period during which UP and DN are both high, over every settled offset window
proc pfd::reset_ps {table vdd} {
    set times [waveform::column $table time]
    set half [expr {0.5 * $vdd}]
    set up [waveform::column $table v(up)]
    set dn [waveform::column $table v(dn)]
    set total 0.0
    set periods 0
    foreach window [settled $table $vdd] {
        lassign $window kind offset start stop count
        if {$kind ne "offset"} {
            continue
        }
        set total [expr {$total + [waveform::both_high_time $times $up $dn $half $start $stop]}]
        incr periods $count
    }
    if {$total == 0} {
        error "pfd: UP and DN are never high together"
    }
    return [expr {$total / $periods * 1e12}]
}

# largest mean offset, over the settled offset windows, between an edge of a pump line and the opposite edge of
# its complement, positive where the complement is late
proc pfd::skew_ps {table vdd} {
    set times [waveform::column $table time]
    set half [expr {0.5 * $vdd}]
    set windows [lsearch -all -inline -index 0 [settled $table $vdd] offset]
    set worst 0.0
    foreach {line complement} {v(up) v(upb) v(dn) v(dnb)} {
        set values [waveform::column $table $line]
        set inverse [waveform::column $table $complement]
        foreach {direction opposite} {rise fall fall rise} {
            set edges [waveform::crossings $times $values $half $direction]
            set others [waveform::crossings $times $inverse $half $opposite]
            set lags {}
            set expected 0
            foreach window $windows {
                lassign $window kind offset start stop periods
                incr expected $periods
                if {[catch {waveform::edge_lags $edges $others $start $stop [expr {($stop - $start) / $periods / 4}]} found]} {
                    error "pfd: $complement does not follow every $direction of $line: $found"
                }
                lappend lags {*}$found
            }
            set count [llength $lags]
            if {$count != $expected} {
                error "pfd: $line has $count edges of kind $direction in $expected settled periods"
            }
            set mean [expr {[tcl::mathop::+ {*}$lags] / $count * 1e12}]
            if {abs($mean) > abs($worst)} {
                set worst $mean
            }
        }
    }
    return $worst
}

proc pfd::main {directory vdd} {
    variable nominal_current
    set table [waveform::read_table [file join $directory pfd_lines.txt]]
    foreach record [charges $table $vdd] {
        lassign $record offset x filt
        puts [format "offset %6.1f ps: %8.3f fC into x, %8.3f fC into filt" [expr {$offset * 1e12}] [expr {$x * 1e15}] [expr {$filt * 1e15}]]
    }
    lassign [gains $table $vdd] gain balance gain_filt balance_filt
    set held [held $table $vdd]
    set sink [expr {-[dict get $held up i(vx)]}]
    set source [dict get $held dn i(vx)]
    set current [expr {0.5 * ($sink + $source)}]
    puts [format "gain_fc_per_ps = %.4f" $gain]
    puts [format "gain_filt_fc_per_ps = %.4f" $gain_filt]
    puts [format "gain_ratio = %.3f" [expr {$gain / ($nominal_current * 1e3)}]]
    puts [format "pump_sink_ua = %.1f" [expr {$sink * 1e6}]]
    puts [format "pump_source_ua = %.1f" [expr {$source * 1e6}]]
    puts [format "gain_to_current = %.3f" [expr {$gain / ($current * 1e3)}]]
    puts [format "balance_ps = %.2f" $balance]
    puts [format "balance_filt_ps = %.2f" $balance_filt]
    puts [format "width_gain = %.3f" [width_gain $table $vdd]]
    puts [format "reset_ps = %.1f" [reset_ps $table $vdd]]
    puts [format "skew_ps = %.1f" [skew_ps $table $vdd]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    waveform::post pfd pfd::main
}
