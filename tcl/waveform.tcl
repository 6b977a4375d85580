namespace eval waveform {
    namespace export read_table crossings period_averages lock_time settle_time tune_target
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
