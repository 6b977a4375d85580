# loop gain of the locked loop from the closed-loop step that benches/step.sp writes: the per-period means of
# vtune after a reference step give the closed loop h, and l = h / (1 - h)
source [file join [file dirname [info script]] waveform.tcl]

namespace eval loopgain {
    # periods before the step for the baseline, and the largest drift of their means against the step
    variable base_periods 20
    variable drift_limit 0.02
    # periods at the end of the record whose decay extends it
    variable tail_periods 30
    variable scan_step 0.05e6
}

# the step time that the deck prints in its log, in seconds
proc loopgain::step_at {log} {
    if {![regexp -line {^step_ns = ([-+0-9.eE]+)\s*$} $log -> value] || ![string is double -strict $value]} {
        error "step: no step_ns in the log"
    }
    return [expr {$value * 1e-9}]
}

# normalised step response: {period s0 s1 ...} from per-period means, the edges and the step time
proc loopgain::response {edges averages step_at} {
    variable base_periods
    variable drift_limit
    set first -1
    set index 0
    foreach edge [lrange $edges 0 end-1] {
        if {abs($edge - $step_at) < 0.25 * ([lindex $edges 1] - [lindex $edges 0])} {
            set first $index
            break
        }
        incr index
    }
    if {$first < 0} {
        error "step: no reference edge at the step"
    }
    if {$first < 2 * $base_periods} {
        error "step: only $first periods before the step"
    }
    set means [lmap entry $averages {lindex $entry 1}]
    set before [lrange $means [expr {$first - $base_periods}] [expr {$first - 1}]]
    set earlier [lrange $means [expr {$first - 2 * $base_periods}] [expr {$first - $base_periods - 1}]]
    set base [mean $before]

    set pre [lrange $edges 0 $first]
    set post [lrange $edges $first end]
    if {[llength $post] < 40} {
        error "step: only [expr {[llength $post] - 1}] periods after the step"
    }
    set f1 [expr {([llength $pre] - 1) / ([lindex $pre end] - [lindex $pre 0])}]
    set f2 [expr {([llength $post] - 1) / ([lindex $post end] - [lindex $post 0])}]
    set size [expr {[waveform::tune_target $f2] - [waveform::tune_target $f1]}]
    if {abs($size) < 1e-3} {
        error "step: the reference does not step"
    }
    set drift [expr {abs($base - [mean $earlier]) / abs($size)}]
    if {$drift > $drift_limit} {
        error [format "step: the means drift by %.1f %% of the step before it" [expr {100 * $drift}]]
    }
    set response [list [expr {1.0 / $f2}]]
    foreach value [lrange $means $first end] {
        lappend response [expr {($value - $base) / $size}]
    }
    return $response
}

proc loopgain::mean {values} {
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + $value}]
    }
    return [expr {$sum / [llength $values]}]
}

# ratio of the remaining error from one period to the next over the end of the record, 0 where it does not decay
proc loopgain::tail_ratio {samples} {
    variable tail_periods
    set errors [lmap s [lrange $samples end-$tail_periods end] {expr {1.0 - $s}}]
    set num 0.0
    set den 0.0
    foreach a [lrange $errors 0 end-1] b [lrange $errors 1 end] {
        set num [expr {$num + $a * $b}]
        set den [expr {$den + $a * $a}]
    }
    if {$den <= 0} {
        return 0.0
    }
    return [expr {max(0.0, min(0.98, $num / $den))}]
}

# closed loop at f: the transform of the differenced means, with the remainder as a geometric tail and the
# squared sinc of the period means divided out
proc loopgain::closed_loop {response f} {
    set period [lindex $response 0]
    set samples [lrange $response 1 end]
    set w [expr {2 * acos(-1) * $f * $period}]
    set re 0.0
    set im 0.0
    set last 0.0
    set n 0
    foreach s $samples {
        set d [expr {$s - $last}]
        set re [expr {$re + $d * cos($n * $w)}]
        set im [expr {$im - $d * sin($n * $w)}]
        set last $s
        incr n
    }
    # remainder r spread as r (1 - q) q^k from sample n on
    set q [tail_ratio $samples]
    set r [expr {1.0 - $last}]
    set dre [expr {1 - $q * cos($w)}]
    set dim [expr {$q * sin($w)}]
    set mag [expr {$dre * $dre + $dim * $dim}]
    set tre [expr {$r * (1 - $q) * $dre / $mag}]
    set tim [expr {-$r * (1 - $q) * $dim / $mag}]
    set cre [expr {cos($n * $w)}]
    set cim [expr {-sin($n * $w)}]
    set re [expr {$re + $tre * $cre - $tim * $cim}]
    set im [expr {$im + $tre * $cim + $tim * $cre}]
    set x [expr {$w / 2}]
    set sinc [expr {$x == 0 ? 1.0 : (sin($x) / $x) ** 2}]
    return [list [expr {$re / $sinc}] [expr {$im / $sinc}]]
}

# {crossover_hz margin_deg peaking_db}: l = h / (1 - h) scanned from low frequency to where |l| first falls
# through one
proc loopgain::margin {response} {
    variable scan_step
    set period [lindex $response 0]
    set top [expr {0.25 / $period}]
    set previous ""
    set peak 0.0
    for {set f $scan_step} {$f < $top} {set f [expr {$f + $scan_step}]} {
        lassign [closed_loop $response $f] hr hi
        set dr [expr {1 - $hr}]
        set di [expr {-$hi}]
        set den [expr {$dr * $dr + $di * $di}]
        set lr [expr {($hr * $dr + $hi * $di) / $den}]
        set li [expr {($hi * $dr - $hr * $di) / $den}]
        set gain [expr {hypot($lr, $li)}]
        set peak [expr {max($peak, 20 * log10(hypot($hr, $hi)))}]
        set phase [expr {atan2($li, $lr) * 180 / acos(-1)}]
        if {$previous ne "" && [lindex $previous 1] >= 1 && $gain < 1} {
            lassign $previous f0 g0 p0
            set a [expr {log($g0) / (log($g0) - log($gain))}]
            # the phase is unwrapped across the step of the scan
            if {$phase - $p0 > 180} {
                set phase [expr {$phase - 360}]
            } elseif {$p0 - $phase > 180} {
                set phase [expr {$phase + 360}]
            }
            set crossing [expr {$f0 + $a * ($f - $f0)}]
            set angle [expr {$p0 + $a * ($phase - $p0)}]
            set margin [expr {180 + $angle}]
            while {$margin > 180} {
                set margin [expr {$margin - 360}]
            }
            while {$margin <= -180} {
                set margin [expr {$margin + 360}]
            }
            # the peak of the closed loop lies above the crossover for a margin under 60 deg
            for {set g $f} {$g < $top} {set g [expr {$g + $scan_step}]} {
                lassign [closed_loop $response $g] hr hi
                set peak [expr {max($peak, 20 * log10(hypot($hr, $hi)))}]
            }
            return [list $crossing $margin $peak]
        }
        set previous [list $f $gain $phase]
    }
    error "step: the loop gain does not fall through one below [format %.1f [expr {$top / 1e6}]] MHz"
}

# closed-loop bandwidth: where |h| first falls through 1/sqrt(2)
proc loopgain::bandwidth {response} {
    variable scan_step
    set top [expr {0.25 / [lindex $response 0]}]
    set level [expr {sqrt(0.5)}]
    set previous ""
    for {set f $scan_step} {$f < $top} {set f [expr {$f + $scan_step}]} {
        lassign [closed_loop $response $f] hr hi
        set gain [expr {hypot($hr, $hi)}]
        if {$previous ne "" && [lindex $previous 1] >= $level && $gain < $level} {
            lassign $previous f0 g0
            return [expr {$f0 + ($g0 - $level) / ($g0 - $gain) * ($f - $f0)}]
        }
        set previous [list $f $gain]
    }
    error "step: the closed loop does not fall through -3 dB below [format %.1f [expr {$top / 1e6}]] MHz"
}

proc loopgain::main {directory vdd} {
    lassign [waveform::record_means $directory step_vtune.txt $vdd] log edges averages
    set response [response $edges $averages [step_at $log]]
    lassign [margin $response] crossing margin peak
    puts [format "crossover_mhz = %.2f" [expr {$crossing / 1e6}]]
    puts [format "margin_deg = %.2f" $margin]
    puts [format "peaking_db = %.2f" $peak]
    puts [format "bandwidth_mhz = %.2f" [expr {[bandwidth $response] / 1e6}]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    waveform::post step loopgain::main
}
