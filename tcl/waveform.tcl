namespace eval waveform {
    namespace export read_table crossings edge_lags period_averages lock_time settle_time tune_target both_high_time peak_to_peak
}

# columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames
proc waveform::read_table {path} {
    if {![file readable $path]} {
        error "waveform: cannot read $path"
    }
    set channel [open $path r]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    if {[llength $lines] < 3} {
        error "waveform: $path holds no data"
    }
    set names [lindex $lines 0]
    set columns [dict create]
    foreach name $names {
        dict set columns $name {}
    }
    set width [llength $names]
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        if {[llength $line] != $width} {
            error "waveform: $path line $number has [llength $line] fields, expected $width"
        }
        foreach name $names value $line {
            if {![string is double -strict $value]} {
                error "waveform: $path line $number: '$value' is not a number"
            }
            dict lappend columns $name $value
        }
    }
    return $columns
}

proc waveform::column {table name} {
    if {![dict exists $table $name]} {
        error "waveform: no column $name (have [dict keys $table])"
    }
    return [dict get $table $name]
}

# interpolated times where v crosses level in the given direction (rise or fall)
proc waveform::crossings {times values level direction} {
    set result {}
    set previous_t [lindex $times 0]
    set previous_v [lindex $values 0]
    foreach t [lrange $times 1 end] v [lrange $values 1 end] {
        if {$direction eq "rise"} {
            set hit [expr {$previous_v < $level && $v >= $level}]
        } elseif {$direction eq "fall"} {
            set hit [expr {$previous_v > $level && $v <= $level}]
        } else {
            error "waveform: direction must be rise or fall"
        }
        if {$hit} {
            lappend result [expr {$previous_t + ($level - $previous_v) * ($t - $previous_t) / ($v - $previous_v)}]
        }
        set previous_t $t
        set previous_v $v
    }
    return $result
}

# time from each edge in [start, stop) to the nearest of others, which must lie within reach
proc waveform::edge_lags {edges others start stop reach} {
    set lags {}
    foreach t $edges {
        if {$t < $start || $t >= $stop} {
            continue
        }
        set best ""
        foreach other $others {
            if {abs($other - $t) <= $reach && ($best eq "" || abs($other - $t) < abs($best - $t))} {
                set best $other
            }
        }
        if {$best eq ""} {
            error [format "waveform: no edge within %.3g s of the edge at %.4g s" $reach $t]
        }
        lappend lags [expr {$best - $t}]
    }
    return $lags
}

# trapezoidal mean of v between consecutive edges: a list of {end_time mean}
proc waveform::period_averages {times values edges} {
    set result {}
    set index 0
    set count [llength $times]
    foreach start [lrange $edges 0 end-1] stop [lrange $edges 1 end] {
        while {$index < $count - 1 && [lindex $times [expr {$index + 1}]] <= $start} {
            incr index
        }
        set area 0.0
        set i $index
        while {$i < $count - 1} {
            set t0 [lindex $times $i]
            set t1 [lindex $times [expr {$i + 1}]]
            if {$t0 >= $stop} {
                break
            }
            set a [expr {max($t0, $start)}]
            set b [expr {min($t1, $stop)}]
            if {$b > $a} {
                set v0 [lindex $values $i]
                set v1 [lindex $values [expr {$i + 1}]]
                set slope [expr {($v1 - $v0) / ($t1 - $t0)}]
                set va [expr {$v0 + $slope * ($a - $t0)}]
                set vb [expr {$v0 + $slope * ($b - $t0)}]
                set area [expr {$area + 0.5 * ($va + $vb) * ($b - $a)}]
            }
            incr i
        }
        lappend result [list $stop [expr {$area / ($stop - $start)}]]
    }
    return $result
}

# vtune that puts 16 fref on the array: 7.2 GHz at 0.5 V, 250 MHz/V
proc waveform::tune_target {fref} {
    return [expr {0.5 + (16.0 * $fref - 7.2e9) / 250e6}]
}

# first time after which every period average stays within tolerance of target
proc waveform::lock_time {averages target tolerance} {
    if {[llength $averages] == 0} {
        error "waveform: no period averages"
    }
    set last [lindex $averages end 1]
    if {abs($last - $target) > $tolerance} {
        error "waveform: not locked at the end of the run ([format %.4f $last] V against [format %.4f $target] V)"
    }
    set locked [lindex $averages 0 0]
    set previous_end ""
    foreach pair $averages {
        lassign $pair end value
        if {abs($value - $target) > $tolerance} {
            set locked $end
        }
    }
    return $locked
}

# last time before stop at which v left a band of tolerance around its value at stop
proc waveform::settle_time {times values stop tolerance} {
    set final ""
    foreach t $times v $values {
        if {$t > $stop} {
            break
        }
        set final $v
    }
    if {$final eq ""} {
        error "waveform: no samples before [format %.3g $stop] s"
    }
    set settled [lindex $times 0]
    foreach t $times v $values {
        if {$t > $stop} {
            break
        }
        if {abs($v - $final) > $tolerance} {
            set settled $t
        }
    }
    return $settled
}

# part of a linear segment from t0 to t1 where v is above level, as {from to}, or empty
proc waveform::above {t0 t1 v0 v1 level} {
    if {$v0 > $level && $v1 > $level} {
        return [list $t0 $t1]
    }
    if {$v0 <= $level && $v1 <= $level} {
        return {}
    }
    set crossing [expr {$t0 + ($level - $v0) * ($t1 - $t0) / ($v1 - $v0)}]
    if {$v0 > $level} {
        return [list $t0 $crossing]
    }
    return [list $crossing $t1]
}

# time between start and stop during which a and b are both above level, on linear interpolation
proc waveform::both_high_time {times a b level start stop} {
    if {$stop <= $start} {
        error "waveform: empty window from [format %.4g $start] to [format %.4g $stop] s"
    }
    set total 0.0
    set previous_t [lindex $times 0]
    set previous_a [lindex $a 0]
    set previous_b [lindex $b 0]
    foreach t [lrange $times 1 end] va [lrange $a 1 end] vb [lrange $b 1 end] {
        if {$t > $start && $previous_t < $stop} {
            set first [above $previous_t $t $previous_a $va $level]
            set second [above $previous_t $t $previous_b $vb $level]
            if {[llength $first] && [llength $second]} {
                set from [expr {max([lindex $first 0], [lindex $second 0], $start)}]
                set to [expr {min([lindex $first 1], [lindex $second 1], $stop)}]
                if {$to > $from} {
                    set total [expr {$total + $to - $from}]
                }
            }
        }
        set previous_t $t
        set previous_a $va
        set previous_b $vb
    }
    return $total
}

# largest less smallest sample of v between start and stop
proc waveform::peak_to_peak {times values start stop} {
    set low ""
    set high ""
    foreach t $times v $values {
        if {$t < $start} {
            continue
        }
        if {$t > $stop} {
            break
        }
        if {$low eq "" || $v < $low} {
            set low $v
        }
        if {$high eq "" || $v > $high} {
            set high $v
        }
    }
    if {$low eq ""} {
        error "waveform: no samples from [format %.4g $start] to [format %.4g $stop] s"
    }
    return [expr {$high - $low}]
}

# a locked-loop deck's record in a run folder, read as per-period means of vtune between rising crossings of ref
# at half the supply: {log edges averages}, where log is the run's log
proc waveform::record_means {directory record vdd} {
    set table [read_table [file join $directory $record]]
    set channel [open [file join $directory run.log]]
    set log [read $channel]
    close $channel
    set times [column $table time]
    set edges [crossings $times [column $table v(ref)] [expr {0.5 * $vdd}] rise]
    return [list $log $edges [period_averages $times [column $table v(vtune)] $edges]]
}

# entry of a post script: main runs on the run folder and supply that signoff gives, and any error fails the run
proc waveform::post {name main} {
    if {![info exists ::env(SIGNOFF_DIR)] || ![info exists ::env(SIGNOFF_VDD)]} {
        puts stderr "$name: SIGNOFF_DIR and SIGNOFF_VDD must be set"
        exit 1
    }
    if {[catch {$main $::env(SIGNOFF_DIR) $::env(SIGNOFF_VDD)} message]} {
        puts stderr $message
        exit 1
    }
}
