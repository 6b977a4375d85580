source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $root tcl wake_figures.tcl]

# reference, power-down and vtune sampled every 20 ps for 1 us
proc wake_table {fref release shape} {
    set pi [expr {acos(-1)}]
    set target [waveform::tune_target $fref]
    set table [dict create time {} v(ref) {} v(pd) {} v(vtune) {}]
    for {set k 0} {$k <= 50000} {incr k} {
        set t [expr {$k * 20e-12}]
        dict lappend table time $t
        dict lappend table v(ref) [expr {0.9 + 0.9 * sin(2 * $pi * $fref * $t)}]
        dict lappend table v(pd) [expr {$t < $release ? 1.8 : 0.0}]
        set ripple [expr {0.05 * sin(2 * $pi * $fref * $t)}]
        dict lappend table v(vtune) [expr {$target + $ripple + [apply $shape [expr {$t - $release}]]}]
    }
    return $table
}

set decay {{t} {expr {$t < 50e-9 ? 0.1 : 0.1 * exp(-($t - 50e-9) / 40e-9)}}}
set rise {{t} {expr {$t < 50e-9 ? -0.1 : -0.1 * exp(-($t - 50e-9) / 40e-9)}}}
set never {{t} {expr {0.01}}}
set expected_lock [expr {50 + 40 * log(0.1 / 0.002)}]

test target-plan {the frequency plan: 450, 456.25 and 462.5 MHz give 0.5, 0.9 and 1.3 V} -body {
    list [format %.4f [waveform::tune_target 450e6]] [format %.4f [waveform::tune_target 456.25e6]] \
        [format %.4f [waveform::tune_target 462.5e6]] [format %.4f [waveform::tune_target 461.25e6]]
} -result {0.5000 0.9000 1.3000 1.2200}

test lock-from-above {decay from above locks 206.5 ns after release} -body {
    near [wake::lock_ns [wake_table 461.25e6 20e-9 $decay] 1.8] $expected_lock 2.5
} -result 1

test lock-from-below {the same decay from below gives the same lock time} -body {
    near [wake::lock_ns [wake_table 451.25e6 20e-9 $rise] 1.8] $expected_lock 2.5
} -result 1

test lock-counts-from-release {a later release shortens the lock time by the same amount} -body {
    set early [wake::lock_ns [wake_table 461.25e6 20e-9 $decay] 1.8]
    set late [wake::lock_ns [wake_table 461.25e6 60e-9 $decay] 1.8]
    near $late $early 2.5
} -result 1

test lock-never {a run that never comes within 2 mV fails} -body {
    wake::lock_ns [wake_table 461.25e6 20e-9 $never] 1.8
} -returnCodes error -match glob -result {*not locked*}

test crossing-edges {rising and falling crossings of a ramp are told apart} -body {
    set t {0 1 2 3 4}
    set v {0 1 2 1 0}
    list [waveform::crossings $t $v 1.5 rise] [waveform::crossings $t $v 1.5 fall]
} -result {1.5 2.5}

test period-average {mean of a ramp over each period is its midpoint} -body {
    set t {0 1 2 3 4}
    set v {0 1 2 3 4}
    waveform::period_averages $t $v {0 2 4}
} -result {{2 1.0} {4 3.0}}

# preset falls at 100 ns; each signal settles exponentially from its start time
proc start_table {tau_m tau_a} {
    set table [dict create]
    foreach name {time v(xdut.preset) v(xdut.xcore.pg_m) v(xdut.xcore.pg_a) v(xdut.xcore.nb) v(xdut.xcore.nc) v(xdut.xcore.dmp_m) v(vmid) v(xdut.xcore.dmp_a) v(xdut.xcore.filt)} {
        dict set table $name {}
    }
    for {set k 0} {$k <= 1500} {incr k} {
        set t [expr {$k * 0.1e-9}]
        dict lappend table time $t
        dict lappend table v(xdut.preset) [expr {$t < 100e-9 ? 1.8 : 0.0}]
        dict lappend table v(xdut.xcore.pg_m) [expr {0.7 + 1.0 * exp(-$t / $tau_m)}]
        dict lappend table v(xdut.xcore.pg_a) [expr {0.7 + 1.0 * exp(-$t / $tau_a)}]
        dict lappend table v(xdut.xcore.nb) 0.75
        dict lappend table v(xdut.xcore.nc) 0.95
        dict lappend table v(xdut.xcore.dmp_m) 0.9
        dict lappend table v(vmid) 0.9
        dict lappend table v(xdut.xcore.dmp_a) 0.9
        dict lappend table v(xdut.xcore.filt) 0.9
    }
    return $table
}

# 1 V settling to 5 mV takes ln(200) tau: 10.6 ns at tau 2 ns, 42.4 ns at tau 8 ns
set margin_slow [expr {100 - 0.5 - 8 * log(200) - 10}]

test margin-worst-main {the later of the two replica loops sets the margin} -body {
    near [wake::bias_margin_ns [start_table 8e-9 2e-9] 1.8] $margin_slow 0.3
} -result 1

test margin-worst-assist {the same with the two loops swapped} -body {
    near [wake::bias_margin_ns [start_table 2e-9 8e-9] 1.8] $margin_slow 0.3
} -result 1

test margin-negative {a loop still moving at the preset release gives a negative margin} -body {
    expr {[wake::bias_margin_ns [start_table 2e-9 60e-9] 1.8] < 0}
} -result 1

test margin-dump-difference {a dump node is judged against its own input, not against ground} -body {
    set table [start_table 2e-9 2e-9]
    set times [dict get $table time]
    dict set table v(xdut.xcore.dmp_a) [lmap t $times {expr {0.9 + 1.0 * exp(-$t / 8e-9)}}]
    dict set table v(xdut.xcore.filt) [lmap t $times {expr {0.9}}]
    near [wake::bias_margin_ns $table 1.8] $margin_slow 0.3
} -result 1

test margin-follows-input {a dump node that tracks a moving input is settled} -body {
    set table [start_table 2e-9 2e-9]
    set times [dict get $table time]
    dict set table v(xdut.xcore.dmp_m) [lmap t $times {expr {0.9 + 0.3 * exp(-$t / 8e-9)}}]
    dict set table v(vmid) [lmap t $times {expr {0.9 + 0.3 * exp(-$t / 8e-9)}}]
    dict set table v(xdut.xcore.filt) [lmap t $times {expr {0.9 + 0.3 * exp(-$t / 8e-9)}}]
    dict set table v(xdut.xcore.dmp_a) [lmap t $times {expr {0.9 + 0.3 * exp(-$t / 8e-9)}}]
    near [wake::bias_margin_ns $table 1.8] [expr {100 - 0.5 - 2 * log(200) - 10}] 0.3
} -result 1

test margin-release-step {a step that the preset switch puts on FILT just before PRESET crosses mid-supply is not counted} -body {
    set table [start_table 8e-9 2e-9]
    set times [dict get $table time]
    dict set table v(xdut.xcore.filt) [lmap t $times {expr {$t < 99.8e-9 ? 0.9 : 0.88}}]
    near [wake::bias_margin_ns $table 1.8] $margin_slow 0.3
} -result 1

test read-good {a wrdata table reads by column name} -body {
    set table [waveform::read_table [file join $cases wrdata_good.txt]]
    list [dict keys $table] [waveform::column $table v(b)]
} -result {{time v(a) v(b)} {0.000000000000000e+00 5.000000000000000e-01 1.000000000000000e+00}}

test read-missing-file {a missing file fails} -body {
    waveform::read_table [file join $cases no_such_file.txt]
} -returnCodes error -match glob -result {*cannot read*}

test read-garbled {a garbled number fails} -body {
    waveform::read_table [file join $cases wrdata_garbled.txt]
} -returnCodes error -match glob -result {*not a number*}

test read-short-row {a short row fails} -body {
    waveform::read_table [file join $cases wrdata_short_row.txt]
} -returnCodes error -match glob -result {*fields*}

test read-missing-column {a missing column fails} -body {
    waveform::column [waveform::read_table [file join $cases wrdata_good.txt]] v(vtune)
} -returnCodes error -match glob -result {*no column*}

test main-missing-start {the post script fails when the start-up file is missing} -body {
    wake::main $cases 1.8
} -returnCodes error -match glob -result {*cannot read*}

test edge-lags {each edge in the window against its nearest neighbour, late positive} -body {
    lmap lag [waveform::edge_lags {1.0 2.0 3.0 4.0} {1.1 1.95 3.2 9.0} 1.5 3.5 0.25] {format %.2f $lag}
} -result {-0.05 0.20}

test edge-lags-out-of-reach {an edge with no neighbour within reach fails} -body {
    waveform::edge_lags {1.0 2.0} {1.1 2.5} 0.0 3.0 0.25
} -returnCodes error -match glob -result {*no edge within 0.25 s of the edge at 2 s*}

cleanupTests
