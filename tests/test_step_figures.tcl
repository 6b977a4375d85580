source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $root tcl step_figures.tcl]

# a known loop l(s) = k (1 + s/wz) e^(-s tau) / (s^2 (1 + s/wp)), its closed-loop step integrated in time and
# read as per-period means, as the deck's record is
proc known_loop {k fz fp tau period periods} {
    set pi [expr {acos(-1)}]
    set wz [expr {2 * $pi * $fz}]
    set wp [expr {2 * $pi * $fp}]
    set dt 1e-12
    set per [expr {int(round($period / $dt))}]
    set lag [expr {int(round($tau / $dt))}]
    set delayed [lrepeat $lag 0.0]
    set head 0
    set p 0.0
    set r 0.0
    set y 0.0
    set response [list [expr {$per * $dt}]]
    for {set n 0} {$n < $periods} {incr n} {
        set area 0.0
        for {set i 0} {$i < $per} {incr i} {
            set e [expr {1.0 - $y}]
            set d [lindex $delayed $head]
            lset delayed $head $e
            set head [expr {($head + 1) % $lag}]
            set p [expr {$p + $k * $d * $dt}]
            set q [expr {$p + $k / $wz * $d}]
            set r [expr {$r + $wp * ($q - $r) * $dt}]
            set y [expr {$y + $r * $dt}]
            set area [expr {$area + $y}]
        }
        lappend response [expr {$area / $per}]
    }
    return $response
}

# crossover and margin of the same loop from its formula
proc known_margin {k fz fp tau} {
    set pi [expr {acos(-1)}]
    set low 1e5
    set high 1e9
    for {set i 0} {$i < 100} {incr i} {
        set f [expr {sqrt($low * $high)}]
        set w [expr {2 * $pi * $f}]
        set gain [expr {$k * hypot(1, $w / (2 * $pi * $fz)) / ($w * $w * hypot(1, $w / (2 * $pi * $fp)))}]
        if {$gain > 1} {set low $f} else {set high $f}
    }
    set w [expr {2 * $pi * $f}]
    set phase [expr {-180 + (atan($w / (2 * $pi * $fz)) - atan($w / (2 * $pi * $fp)) - $w * $tau) * 180 / $pi}]
    return [list $f [expr {180 + $phase}]]
}

# 21 MHz crossover with about 46 deg, sampled at 462.5 MHz for 260 ns
set loop {2.16e15 2.4e6 50e6 2e-9}
set known [known_loop {*}$loop 2.1622e-9 120]
lassign [known_margin {*}$loop] known_f known_pm

test margin-known-loop {the margin of a known loop read from its per-period step means} -body {
    lassign [loopgain::margin $known] f pm peak
    list [near [expr {$f / 1e6}] [expr {$known_f / 1e6}] 0.3] [near $pm $known_pm 0.2] [expr {$peak > 1.5}]
} -result {1 1 1}

# closed-loop -3 dB point of the same loop from its formula
proc known_bandwidth {k fz fp tau} {
    set pi [expr {acos(-1)}]
    set f 1e5
    while {$f < 1e9} {
        set w [expr {2 * $pi * $f}]
        set mag [expr {$k * hypot(1, $w / (2 * $pi * $fz)) / ($w * $w * hypot(1, $w / (2 * $pi * $fp)))}]
        set phase [expr {-$pi + atan($w / (2 * $pi * $fz)) - atan($w / (2 * $pi * $fp)) - $w * $tau}]
        set lr [expr {$mag * cos($phase)}]
        set li [expr {$mag * sin($phase)}]
        if {hypot($lr, $li) / hypot(1 + $lr, $li) < sqrt(0.5)} {
            return $f
        }
        set f [expr {$f + 1e4}]
    }
}

test bandwidth-known-loop {the closed-loop bandwidth of the known loop} -body {
    near [loopgain::bandwidth $known] [known_bandwidth {*}$loop] 0.2e6
} -result 1

test margin-short-record {the same loop read from 200 ns} -body {
    lassign [loopgain::margin [lrange $known 0 92]] f pm
    near $pm $known_pm 0.2
} -result 1

test margin-never-crosses {a response that never gets under unity loop gain fails} -body {
    loopgain::margin [concat 2e-9 [lrepeat 100 1.0]]
} -returnCodes error -match glob -result {*does not fall through one*}

# edges of a 462.1 MHz reference stepping to 462.5 MHz at edge 60, with means that step by 25.6 mV at once
proc stepped_record {drift} {
    set edges {}
    set t 1.025e-9
    for {set i 0} {$i < 200} {incr i} {
        lappend edges $t
        set t [expr {$t + ($i < 60 ? 1 / 462.1e6 : 1 / 462.5e6)}]
    }
    set averages {}
    set i 0
    foreach stop [lrange $edges 1 end] {
        set base [expr {1.3 - 0.0256 + $drift * $i}]
        lappend averages [list $stop [expr {$i >= 60 ? $base + 0.0256 : $base}]]
        incr i
    }
    return [list $edges $averages [expr {1e-9 + 60 / 462.1e6}]]
}

test response-ideal {an immediate step reads as ones from the step on} -body {
    set response [loopgain::response {*}[stepped_record 0]]
    list [llength $response] [near [lindex $response 1] 1 1e-3] [near [lindex $response end] 1 1e-3]
} -result {140 1 1}

test response-drift {means that drift before the step fail} -body {
    loopgain::response {*}[stepped_record 1e-4]
} -returnCodes error -match glob -result {*drift by*}

test response-no-edge {a step time between the edges fails} -body {
    lassign [stepped_record 0] edges averages at
    loopgain::response $edges $averages [expr {$at + 1.1e-9}]
} -returnCodes error -match glob -result {*no reference edge at the step*}

test step-at-log {the step time from the deck's log} -body {
    near [loopgain::step_at "data_rows = 5\nstep_ns = 347.25\n"] 347.25e-9 1e-15
} -result 1

test step-at-missing {a log without the step time fails} -body {
    loopgain::step_at "data_rows = 5\n"
} -returnCodes error -match glob -result {*no step_ns*}

cleanupTests
