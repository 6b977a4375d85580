source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $root tcl chirp_figures.tcl]

# per-period means of an exact triangle from the 0.5 V apex at 100 ns: 1 us up to 1.3 V, 1 us down
proc triangle {period} {
    set averages {}
    for {set t [expr {100e-9 + $period}]} {$t < 2.1e-6} {set t [expr {$t + $period}]} {
        set u [expr {($t - 100e-9) / 1e-6}]
        lappend averages [list $t [expr {$u < 1 ? 0.5 + 0.8 * $u : 1.3 - 0.8 * ($u - 1)}]]
    }
    return $averages
}

test ramps-straight {a straight triangle deviates by nothing on either ramp} -body {
    lassign [chirp::ramp_deviations [triangle 2.19e-9] 100e-9 1e-6] rising falling
    expr {$rising < 1e-9 && $falling < 1e-9}
} -result 1

# one mean 8 mV high at the centre of the falling ramp: its residual against the least-squares line is
# 8 mV (1 - 1/n) of the n means in the window, and the rising ramp is untouched
test ramps-one-mean {one mean off the line reads on its own ramp only} -body {
    set averages [triangle 2.19e-9]
    set window {}
    set index 0
    foreach pair $averages {
        set t [lindex $pair 0]
        if {$t >= 1.2e-6 && $t <= 2.0e-6} {
            lappend window $index
        }
        incr index
    }
    set n [llength $window]
    set centre [lindex $window [expr {$n / 2}]]
    lset averages $centre 1 [expr {[lindex $averages $centre 1] + 8e-3}]
    set sxx 0.0
    set ts [lmap i $window {lindex $averages $i 0}]
    set mean_t [expr {[tcl::mathop::+ {*}$ts] / $n}]
    foreach t $ts {
        set sxx [expr {$sxx + ($t - $mean_t) ** 2}]
    }
    set tc [lindex $averages $centre 0]
    set expected [expr {8e-3 * (1 - 1.0 / $n - ($tc - $mean_t) ** 2 / $sxx) / 0.8 * 100}]
    lassign [chirp::ramp_deviations $averages 100e-9 1e-6] rising falling
    list [expr {$rising < 1e-9}] [near $falling $expected 1e-6]
} -result {1 1}

test logged-time {the deck's apex time in seconds} -body {
    near [chirp::logged "note\napex_ns = 600\nramp_ns = 1000\n" apex_ns] 6e-7 1e-18
} -result 1

test logged-missing {a log without the apex fails} -body {
    chirp::logged "ramp_ns = 1000\n" apex_ns
} -returnCodes error -result {chirp: no apex_ns in the log}

# the whole script on a record and log as the deck writes them: a square reference of 2.2 ns and an exact
# triangle sampled four times a period
test main-figures {a straight triangle reads no deviation on either ramp} -setup {
    set directory [file join [temporaryDirectory] chirp_main]
    file mkdir $directory
    set channel [open [file join $directory chirp_vtune.txt] w]
    puts $channel " time v(ref) v(vtune)"
    set period 2.2e-9
    for {set k 0} {$k < 960} {incr k} {
        foreach phase {0.0 0.49 0.5 0.99} level {0.0 0.0 1.8 1.8} {
            set t [expr {($k + $phase) * $period}]
            set u [expr {($t - 100e-9) / 1e-6}]
            set v [expr {$u < 0 ? 0.5 : ($u < 1 ? 0.5 + 0.8 * $u : 1.3 - 0.8 * ($u - 1))}]
            puts $channel [format "%.9e %.6f %.9f" $t $level $v]
        }
    }
    close $channel
    set channel [open [file join $directory run.log] w]
    puts $channel "apex_ns = 100\nramp_ns = 1000"
    close $channel
} -body {
    chirp::main $directory 1.8
} -cleanup {
    file delete -force $directory
} -output "rise_dev_pct = 0.000\nfall_dev_pct = 0.000\ndev_pct = 0.000\n"

test main-no-log {a record without the deck's log fails} -setup {
    set directory [makeDirectory chirp_empty]
    makeFile " time v(ref) v(vtune)\n 0 0 0.5\n 1e-9 1.8 0.5\n" chirp_vtune.txt $directory
} -body {
    chirp::main $directory 1.8
} -cleanup {
    removeDirectory chirp_empty
} -returnCodes error -match glob -result {*run.log*}

cleanupTests
