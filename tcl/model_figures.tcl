# bandwidth, phase margin, chirp deviation, lock time and agreement from the outputs of the model's benches
source [file join [file dirname [info script]] waveform.tcl]

namespace eval model {
    variable lock_tolerance 0.002
    variable locked_record 100e-9
    variable span 0.8
}

proc model::number {value line} {
    if {![string is double -strict $value]} {
        error "model: '$value' is not a number in '$line'"
    }
    return $value
}

# open-loop points of the gain bench: a dict from each reference frequency to its {f re im} list
proc model::read_gain {text} {
    set points [dict create]
    foreach line [split $text \n] {
        if {[lindex $line 0] ne "gain"} {
            continue
        }
        if {[llength $line] != 5} {
            error "model: '$line' is not a gain line"
        }
        lassign $line - fref f re im
        foreach value [list $fref $f $re $im] {
            number $value $line
        }
        dict lappend points $fref [list $f $re $im]
    }
    if {[dict size $points] == 0} {
        error "model: no gain lines"
    }
    return $points
}

# the value printed on the line that starts with key, as a number
proc model::read_value {text key} {
    foreach line [split $text \n] {
        if {[lindex $line 0] eq $key} {
            if {[llength $line] != 3} {
                error "model: '$line' is not a $key line"
            }
            return [number [lindex $line 2] $line]
        }
    }
    error "model: no $key line"
}

# frequency at which y crosses level going down, interpolated in log frequency
proc model::falls_below {fs ys level} {
    foreach f0 [lrange $fs 0 end-1] f1 [lrange $fs 1 end] y0 [lrange $ys 0 end-1] y1 [lrange $ys 1 end] {
        if {$y0 >= $level && $y1 < $level} {
            set share [expr {($y0 - $level) / ($y0 - $y1)}]
            return [expr {exp(log($f0) + $share * (log($f1) - log($f0)))}]
        }
    }
    return ""
}

# gain in dB, phase in degrees unwrapped from the lowest frequency, and closed-loop gain in dB of one
# open-loop sweep, as {f gain phase closed} points in order of frequency
proc model::bode {points} {
    set result {}
    set unwrapped ""
    foreach point [lsort -real -index 0 $points] {
        lassign $point f re im
        set phase [expr {atan2($im, $re) * 180.0 / acos(-1)}]
        if {$unwrapped ne ""} {
            while {$phase - $unwrapped > 180.0} {
                set phase [expr {$phase - 360.0}]
            }
            while {$phase - $unwrapped < -180.0} {
                set phase [expr {$phase + 360.0}]
            }
        }
        set unwrapped $phase
        set closed [expr {20.0 * log10(hypot($re, $im) / hypot(1.0 + $re, $im))}]
        lappend result [list $f [expr {20.0 * log10(hypot($re, $im))}] $phase $closed]
    }
    return $result
}

# crossover phase margin and closed-loop -3 dB bandwidth of one open-loop sweep, {bandwidth_hz margin_deg}
proc model::loop_figures {points} {
    set fs {}
    set gains {}
    set phases {}
    set closed {}
    foreach point [bode $points] {
        lassign $point f gain phase loop
        lappend fs $f
        lappend gains $gain
        lappend phases $phase
        lappend closed $loop
    }
    set crossover [falls_below $fs $gains 0.0]
    if {$crossover eq ""} {
        error "model: the loop gain never falls through 0 dB"
    }
    set bandwidth [falls_below $fs $closed -3.0]
    if {$bandwidth eq ""} {
        error "model: the closed loop never falls through -3 dB"
    }
    foreach f0 [lrange $fs 0 end-1] f1 [lrange $fs 1 end] p0 [lrange $phases 0 end-1] p1 [lrange $phases 1 end] {
        if {$f0 <= $crossover && $crossover <= $f1} {
            set share [expr {(log($crossover) - log($f0)) / (log($f1) - log($f0))}]
            set margin [expr {180.0 + $p0 + $share * ($p1 - $p0)}]
            break
        }
    }
    return [list $bandwidth $margin]
}

# lowest bandwidth and lowest margin over the sweeps, each with the reference frequency where it falls
proc model::worst_loop {sweeps} {
    set bandwidth ""
    set margin ""
    dict for {fref points} $sweeps {
        lassign [loop_figures $points] b m
        if {$bandwidth eq "" || $b < $bandwidth} {
            set bandwidth $b
            set bandwidth_at $fref
        }
        if {$margin eq "" || $m < $margin} {
            set margin $m
            set margin_at $fref
        }
    }
    return [list $bandwidth $bandwidth_at $margin $margin_at]
}

# per-period means of vtune from the model's trace: lines of a reference edge and the integral since the last
proc model::read_trace {path} {
    if {![file readable $path]} {
        error "model: cannot read $path"
    }
    set channel [open $path r]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    if {[llength $lines] < 3} {
        error "model: $path holds no trace"
    }
    set averages {}
    set previous ""
    foreach line $lines {
        if {[llength $line] != 2} {
            error "model: '$line' in $path is not an edge and an integral"
        }
        lassign $line t area
        number $t $line
        number $area $line
        if {$previous ne ""} {
            lappend averages [list $t [expr {$area / ($t - $previous)}]]
        }
        set previous $t
    }
    return $averages
}

# lock after release, with the wake bench's bound and record: every mean within 2 mV of the target after it,
# and at least 100 ns of record after it
proc model::lock_ns {averages fref release} {
    variable lock_tolerance
    variable locked_record
    set locked [waveform::lock_time $averages [waveform::tune_target $fref] $lock_tolerance]
    set held [expr {[lindex $averages end 0] - $locked}]
    if {$held < $locked_record} {
        error [format "model: locked for only %.1f ns at the end of the record" [expr {$held * 1e9}]]
    }
    return [expr {($locked - $release) * 1e9}]
}

# the means over the central 80 % of each ramp with their deviation from that ramp's straight line, in % of
# the span: {t v deviation} points
proc model::chirp_points {averages start ramp count} {
    variable span
    set result {}
    for {set k 0} {$k < $count} {incr k} {
        set from [expr {$start + ($k + 0.1) * $ramp}]
        set to [expr {$start + ($k + 0.9) * $ramp}]
        set ts {}
        set vs {}
        foreach pair $averages {
            lassign $pair t v
            if {$t >= $from && $t <= $to} {
                lappend ts $t
                lappend vs $v
            }
        }
        set n [llength $ts]
        if {$n < 10} {
            error "model: only $n reference periods in ramp $k"
        }
        set mean_t [expr {[tcl::mathop::+ {*}$ts] / $n}]
        set mean_v [expr {[tcl::mathop::+ {*}$vs] / $n}]
        set sxy 0.0
        set sxx 0.0
        foreach t $ts v $vs {
            set sxy [expr {$sxy + ($t - $mean_t) * ($v - $mean_v)}]
            set sxx [expr {$sxx + ($t - $mean_t) ** 2}]
        }
        set slope [expr {$sxy / $sxx}]
        # a loop stuck at a rail gives a flat line with no deviation, so each ramp must cover its span, rising
        # first
        set covered [expr {$slope * $ramp / $span * ($k % 2 ? -1 : 1)}]
        if {abs($covered - 1.0) > 0.2} {
            error [format "model: ramp %d covers %.2f of the span" $k $covered]
        }
        foreach t $ts v $vs {
            lappend result [list $t $v [expr {($v - $mean_v - $slope * ($t - $mean_t)) / $span * 100.0}]]
        }
    }
    return $result
}

# largest deviation of the means from a straight line over the central 80 % of each ramp, in % of the span
proc model::chirp_dev_pct {averages start ramp count} {
    set worst 0.0
    foreach point [chirp_points $averages $start $ramp $count] {
        set worst [expr {max($worst, abs([lindex $point 2]))}]
    }
    return $worst
}

# model against transistors, in % of the transistors' figure
proc model::lock_error_pct {model transistors} {
    if {$transistors <= 0} {
        error "model: a transistor lock of $transistors ns"
    }
    return [expr {abs($model - $transistors) / $transistors * 100.0}]
}
