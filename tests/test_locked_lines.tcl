source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $root tcl wake_figures.tcl]

# level of a pump line at time tau within a period: high from on to off, 40 ps ramps centred on both
proc line_level {tau on off} {
    set ramp 40e-12
    set rise [expr {min(max(($tau - $on) / $ramp + 0.5, 0.0), 1.0)}]
    set fall [expr {min(max(($off - $tau) / $ramp + 0.5, 0.0), 1.0)}]
    return [expr {1.8 * min($rise, $fall)}]
}

# 500 ns at 20 ps: reference, power-down released at 20 ns, vtune settling onto its target with a 50 mV
# ripple, and pump lines that switch from the acquisition pulses to the locked pulses at 200 ns, each with
# its complement delayed by skew
proc locked_table {locked_up locked_dn {skew 0.0}} {
    set lines {v(xdut.xcore.up) v(xdut.xcore.dn)}
    set complements {v(xdut.xcore.upb) v(xdut.xcore.dnb)}
    set fref 461.25e6
    set pi [expr {acos(-1)}]
    set target [waveform::tune_target $fref]
    set table [dict create time {} v(ref) {} v(pd) {} v(vtune) {}]
    foreach name [concat $lines $complements] {
        dict set table $name {}
    }
    for {set k 0} {$k <= 25000} {incr k} {
        set t [expr {$k * 20e-12}]
        set tau [expr {fmod($t, 1.0 / $fref)}]
        dict lappend table time $t
        dict lappend table v(ref) [expr {0.9 + 0.9 * sin(2 * $pi * $fref * $t)}]
        dict lappend table v(pd) [expr {$t < 20e-9 ? 1.8 : 0.0}]
        set since [expr {$t - 20e-9}]
        set offset [expr {$since < 50e-9 ? 0.1 : 0.1 * exp(-($since - 50e-9) / 40e-9)}]
        dict lappend table v(vtune) [expr {$target + $offset + 0.05 * sin(2 * $pi * $fref * $t)}]
        if {$t < 200e-9} {
            set up {0.1e-9 1.0e-9}
            set dn {0.6e-9 1.0e-9}
        } else {
            set up $locked_up
            set dn $locked_dn
        }
        foreach name $lines complement $complements pulse [list $up $dn] {
            lassign $pulse on off
            dict lappend table $name [line_level $tau $on $off]
            dict lappend table $complement [expr {1.8 - [line_level $tau [expr {$on + $skew}] [expr {$off + $skew}]]}]
        }
    }
    return $table
}

test both-high-overlap {two pulses overlap from the later rise to the earlier fall} -body {
    set t {0 1 2 3 4 5 6 7 8 9 10}
    set a {0 0 1 1 1 1 1 0 0 0 0}
    set b {0 0 0 0 1 1 1 1 1 0 0}
    list [waveform::both_high_time $t $a $b 0.5 0 10] [waveform::both_high_time $t $b $a 0.5 0 10] \
        [waveform::both_high_time $t $a $b 0.5 5 20]
} -result {3.0 3.0 1.5}

test both-high-empty-window {a window that ends before it starts fails} -body {
    waveform::both_high_time {0 1 2} {0 1 0} {0 1 0} 0.5 2 1
} -returnCodes error -match glob -result {*empty window*}

test peak-to-peak-window {only samples inside the window count} -body {
    waveform::peak_to_peak {0 1 2 3 4} {5 1 2 4 -3} 1 3
} -result 3

test peak-to-peak-empty {a window without samples fails} -body {
    waveform::peak_to_peak {0 1 2} {0 1 0} 5 6
} -returnCodes error -match glob -result {*no samples*}

set base [locked_table {0.1e-9 0.5e-9} {0.25e-9 0.5e-9}]

test reset-up-leads {UP 400 ps from 0.1 ns, DN from 0.25 ns to the same fall: 250 ps together} -body {
    near [wake::reset_ps $base 1.8] 250 2
} -result 1

test reset-dn-leads {DN leading by 250 ps of a 400 ps pulse leaves 150 ps together} -body {
    near [wake::reset_ps [locked_table {0.35e-9 0.5e-9} {0.1e-9 0.5e-9}] 1.8] 150 2
} -result 1

test reset-flat-line {a pump line that never rises in lock fails} -body {
    wake::reset_ps [locked_table {0.1e-9 0.5e-9} {3e-9 4e-9}] 1.8
} -returnCodes error -match glob -result {*DN rises 0 times*}

test reset-missing-line {a record without the DN line fails} -body {
    wake::reset_ps [dict remove $base v(xdut.xcore.dn)] 1.8
} -returnCodes error -match glob -result {*no column v(xdut.xcore.dn)*}

test skew-aligned {complements that switch with their lines read no skew} -body {
    near [wake::skew_ps $base 1.8] 0 0.5
} -result 1

test skew-late {complements 15 ps late read 15 ps} -body {
    near [wake::skew_ps [locked_table {0.1e-9 0.5e-9} {0.25e-9 0.5e-9} 15e-12] 1.8] 15 0.5
} -result 1

test skew-early {complements 20 ps early read -20 ps} -body {
    near [wake::skew_ps [locked_table {0.1e-9 0.5e-9} {0.25e-9 0.5e-9} -20e-12] 1.8] -20 0.5
} -result 1

test skew-stuck-complement {a complement that never switches fails} -body {
    set table $base
    dict set table v(xdut.xcore.dnb) [lrepeat [llength [dict get $base time]] 1.8]
    wake::skew_ps $table 1.8
} -returnCodes error -match glob -result {*DNB never switches*}

test skew-missing-complement {a record without UPB fails} -body {
    wake::skew_ps [dict remove $base v(xdut.xcore.upb)] 1.8
} -returnCodes error -match glob -result {*no column v(xdut.xcore.upb)*}

# the locked periods start at 226.5 ns, where the settling term is 2 mV
test ripple-locked {50 mV of ripple in lock reads 100 mV peak to peak plus the last 2 mV of settling} -body {
    set ripple [wake::ripple_mv $base 1.8]
    expr {$ripple > 100.0 && $ripple < 102.5}
} -result 1

test lock-late {a lock less than 100 ns before the end of the record fails} -body {
    set times [dict get $base time]
    set target [waveform::tune_target 461.25e6]
    set table $base
    dict set table v(pd) [lmap t $times {expr {$t < 250e-9 ? 1.8 : 0.0}}]
    dict set table v(vtune) [lmap t $times {
        set since [expr {$t - 250e-9}]
        expr {$target + ($since < 50e-9 ? 0.1 : 0.1 * exp(-($since - 50e-9) / 40e-9))}
    }]
    wake::lock_ns $table 1.8
} -returnCodes error -match glob -result {*locked for only*}

# vtune 10 mV off its target until 150 ns, then offset from it, with the 50 mV ripple throughout
proc offset_table {offset} {
    set times [dict get $::base time]
    set target [waveform::tune_target 461.25e6]
    set pi [expr {acos(-1)}]
    set table $::base
    dict set table v(vtune) [lmap t $times {
        expr {$target + ($t < 150e-9 ? 0.01 : $offset) + 0.05 * sin(2 * $pi * 461.25e6 * $t)}
    }]
    return $table
}

test wander-offset {a 1.5 mV offset after lock reads 1.5 mV rms and largest} -body {
    lassign [wake::wander_mv [offset_table 1.5e-3] 1.8] rms largest
    list [near $rms 1.5 0.05] [near $largest 1.5 0.05]
} -result {1 1}

test wander-below {the same offset below the target reads the same} -body {
    lassign [wake::wander_mv [offset_table -1.5e-3] 1.8] rms largest
    list [near $rms 1.5 0.05] [near $largest 1.5 0.05]
} -result {1 1}

test wander-settling {the settling tail after lock reads its largest at the lock, 2 mV, and less in rms} -body {
    lassign [wake::wander_mv $base 1.8] rms largest
    list [near $largest 2.0 0.1] [expr {$rms > 0.3 && $rms < 1.0}]
} -result {1 1}

cleanupTests
