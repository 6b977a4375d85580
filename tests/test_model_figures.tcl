source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $root tcl model_figures.tcl]

# type-2 loop k (1 + s / wz) / s^2 crossing at fc with margin atan(fc / fz), as gain lines
proc second_order {fref fc margin} {
    set wc [expr {2 * acos(-1) * $fc}]
    set wz [expr {$wc / tan($margin * acos(-1) / 180.0)}]
    set k [expr {$wc ** 2 / hypot(1.0, $wc / $wz)}]
    set lines {}
    for {set n 0} {$n <= 240} {incr n} {
        set f [expr {1e5 * 10.0 ** ($n / 60.0)}]
        set w [expr {2 * acos(-1) * $f}]
        # k (1 + j w / wz) / (-w^2)
        set re [expr {-$k / $w ** 2}]
        set im [expr {-$k / $w ** 2 * $w / $wz}]
        lappend lines [format "gain %.6e %.6e %.9e %.9e" $fref $f $re $im]
    }
    return [join $lines \n]
}

# closed-loop -3 dB frequency of that loop: wn sqrt(1 + 2 zeta^2 + sqrt((1 + 2 zeta^2)^2 + 1))
proc second_order_bandwidth {fc margin} {
    set wc [expr {2 * acos(-1) * $fc}]
    set wz [expr {$wc / tan($margin * acos(-1) / 180.0)}]
    set k [expr {$wc ** 2 / hypot(1.0, $wc / $wz)}]
    set wn [expr {sqrt($k)}]
    set zeta [expr {$k / $wz / (2 * $wn)}]
    set a [expr {1 + 2 * $zeta ** 2}]
    return [expr {$wn * sqrt($a + sqrt($a ** 2 + 1)) / (2 * acos(-1))}]
}

proc write_trace {name averages period} {
    set path [file join [temporaryDirectory] $name]
    set channel [open $path w]
    set t 1e-9
    puts $channel [format "%.9e %.9e" $t 0.0]
    foreach v $averages {
        set t [expr {$t + $period}]
        puts $channel [format "%.9e %.9e" $t [expr {$v * $period}]]
    }
    close $channel
    return $path
}

test loop-second-order {margin and bandwidth of a loop known in closed form} -body {
    lassign [model::loop_figures [dict get [model::read_gain [second_order 450e6 10e6 60.0]] 4.500000e+08]] \
        bandwidth margin
    list [near $margin 60.0 0.3] [near $bandwidth [second_order_bandwidth 10e6 60.0] 0.05e6] \
        [near $bandwidth 13.72e6 0.05e6]
} -result {1 1 1}

test loop-margin-low {a lower margin reads lower, not its complement} -body {
    lassign [model::loop_figures [dict get [model::read_gain [second_order 450e6 10e6 35.0]] 4.500000e+08]] \
        bandwidth margin
    near $margin 35.0 0.3
} -result 1

test loop-worst {the lower bandwidth and margin over both ends, in either order} -body {
    set one "[second_order 450e6 10e6 60.0]\n[second_order 462.5e6 14e6 50.0]"
    set other "[second_order 462.5e6 14e6 50.0]\n[second_order 450e6 10e6 60.0]"
    set results {}
    foreach text [list $one $other] {
        lassign [model::worst_loop [model::read_gain $text]] bandwidth bandwidth_at margin margin_at
        lappend results [near $bandwidth 13.72e6 0.05e6] $bandwidth_at [near $margin 50.0 0.3] $margin_at
    }
    set results
} -result {1 4.500000e+08 1 4.625000e+08 1 4.500000e+08 1 4.625000e+08}

test loop-no-crossover {a loop that never reaches 0 dB fails} -body {
    model::loop_figures {{1e6 0.1 0.0} {2e6 0.05 0.0}}
} -returnCodes error -match glob -result {*never falls through 0 dB*}

test gain-garbled {a garbled gain line fails} -body {
    model::read_gain "gain 4.5e8 1e6 x.5 0.1"
} -returnCodes error -match glob -result {*not a number*}

test gain-missing {no gain lines fail} -body {
    model::read_gain "release_ns = 20.025"
} -returnCodes error -match glob -result {*no gain lines*}

test noise-value {the noise line's value} -body {
    model::read_value "gain 1 2 3 4\nnoise 1.000000e+05 2.5e-11\n" noise
} -result 2.5e-11

test noise-missing {a missing noise line fails} -body {
    model::read_value "gain 1 2 3 4\n" noise
} -returnCodes error -match glob -result {*no noise line*}

test lock-step {lock at the end of the last period outside 2 mV, from release} -body {
    # 451.25 MHz: target 0.58 V; 100 periods at 0.59 V, then 60 at 0.5815 V, then 80 on target
    set period [expr {1.0 / 451.25e6}]
    set values [concat [lrepeat 100 0.59] [lrepeat 60 0.5815] [lrepeat 80 0.58]]
    set averages [model::read_trace [write_trace step.txt $values $period]]
    set expected [expr {(1e-9 + 100 * $period - 20e-9) * 1e9}]
    near [model::lock_ns $averages 451.25e6 20e-9] $expected 1e-6
} -result 1

test lock-short-record {a lock too near the end of the record fails} -body {
    set period [expr {1.0 / 451.25e6}]
    set values [concat [lrepeat 100 0.59] [lrepeat 20 0.58]]
    model::lock_ns [model::read_trace [write_trace short.txt $values $period]] 451.25e6 20e-9
} -returnCodes error -match glob -result {*locked for only*}

test trace-garbled {a garbled trace line fails} -body {
    set path [file join [temporaryDirectory] garbled.txt]
    set channel [open $path w]
    puts $channel "1e-9 0\n3.2e-9 1.3e-9\n5.4e-9 oops"
    close $channel
    model::read_trace $path
} -returnCodes error -match glob -result {*not a number*}

test trace-missing {a missing trace fails} -body {
    model::read_trace [file join [temporaryDirectory] none.txt]
} -returnCodes error -match glob -result {*cannot read*}

test chirp-bow {a parabolic bow of 1.2 mV across the central 80 % reads 2/3 of it against the span} -body {
    set averages {}
    set start 1e-6
    set ramp 1e-6
    for {set n 0} {$n <= 2000} {incr n} {
        set t [expr {$start + $n * 1e-9}]
        set u [expr {(($t - $start) / $ramp - 0.5) / 0.4}]
        lappend averages [list $t [expr {0.5 + 0.8 * ($t - $start) / $ramp + 1.2e-3 * $u ** 2}]]
    }
    near [model::chirp_dev_pct $averages $start $ramp 1] [expr {2.0 / 3.0 * 1.2e-3 / 0.8 * 100}] 0.002
} -result 1

test chirp-straight {straight ramps up and down deviate by nothing} -body {
    set averages {}
    for {set n 0} {$n <= 2000} {incr n} {
        set t [expr {1e-6 + $n * 1e-9}]
        set v [expr {$n <= 1000 ? 0.5 + 0.8e-3 * $n : 1.3 - 0.8e-3 * ($n - 1000)}]
        lappend averages [list $t $v]
    }
    expr {[model::chirp_dev_pct $averages 1e-6 1e-6 2] < 1e-9}
} -result 1

test chirp-flat {a loop stuck at a rail fails instead of reading no deviation} -body {
    set averages {}
    for {set n 0} {$n <= 2000} {incr n} {
        lappend averages [list [expr {1e-6 + $n * 1e-9}] 0.024]
    }
    model::chirp_dev_pct $averages 1e-6 1e-6 2
} -returnCodes error -match glob -result {*ramp 0 covers 0.00 of the span*}

test chirp-wrong-way {a ramp that falls where the chirp rises fails} -body {
    set averages {}
    for {set n 0} {$n <= 1000} {incr n} {
        lappend averages [list [expr {1e-6 + $n * 1e-9}] [expr {1.3 - 0.8e-3 * $n}]]
    }
    model::chirp_dev_pct $averages 1e-6 1e-6 1
} -returnCodes error -match glob -result {*ramp 0 covers -1.00 of the span*}

test chirp-short {a ramp with too few periods fails} -body {
    model::chirp_dev_pct {{1e-6 0.5} {1.5e-6 0.9}} 1e-6 1e-6 1
} -returnCodes error -match glob -result {*reference periods in ramp 0*}

test error-both-ways {the model early or late by the same time reads the same error} -body {
    list [model::lock_error_pct 330.0 300.0] [model::lock_error_pct 270.0 300.0]
} -result {10.0 10.0}

test error-no-transistor-figure {a transistor lock of zero fails} -body {
    model::lock_error_pct 330.0 0.0
} -returnCodes error -match glob -result {*transistor lock*}

cleanupTests
