source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $root tcl wake_step.tcl]

set output [slurp [file join $cases step_output.txt]]

test parse-locked {the -5 MHz run's lock, wander, rows and record} -body {
    step::parse $output tt_1v80_27 -5e6
} -result {324.49 0.817 1.983 41002 460.05}

test parse-no-lock {the +5 MHz run that gave no lock figure reads none for its missing figures} -body {
    step::parse $output tt_1v80_27 5e6
} -result {none none none 59092 680.0}

test parse-other-corner {a corner that did not run fails} -body {
    step::parse $output ss_1v62_m40 -5e6
} -returnCodes error -match glob -result {*no wake run at ss_1v62_m40*}

test parse-garbled {a garbled figure fails} -body {
    step::parse [string map {lock_ns=324.49 lock_ns=3x4} $output] tt_1v80_27 -5e6
} -returnCodes error -match glob -result {*'3x4' is not a number*}

test cpu-sum {user and system seconds add up} -body {
    set path [file join [temporaryDirectory] cpu.txt]
    set channel [open $path w]
    puts $channel "412.50 7.25"
    close $channel
    step::read_cpu $path
} -result 419.75

test cpu-missing {a run without its time file fails} -body {
    step::read_cpu [file join [temporaryDirectory] none.txt]
} -returnCodes error -match glob -result {*cannot read*}

test cpu-garbled {a time file that holds an error message fails} -body {
    set path [file join [temporaryDirectory] cpu_bad.txt]
    set channel [open $path w]
    puts $channel "Command exited with non-zero status 1"
    close $channel
    step::read_cpu $path
} -returnCodes error -match glob -result {*holds no cpu time*}

set records {
    {aaaaaaa cap_10ps 1e-3 10 tt_1v80_27 -5e6 313.41 0.9 1.9 75148 680 640}
    {aaaaaaa reltol_1e-4 1e-4 50 tt_1v80_27 -5e6 322.28 0.5 1.2 89580 680 1009}
    {aaaaaaa reltol_3e-4 3e-4 50 tt_1v80_27 -5e6 324.49 0.6 1.5 61550 680 688}
    {aaaaaaa reltol_3e-4 3e-4 50 tt_1v80_27 5e6 295.36 0.6 1.5 61550 680 688}
    {bbbbbbb reltol_3e-4 3e-4 50 tt_1v80_27 -5e6 330.00 0.6 1.5 61550 680 688}
}

test reference-distance {each lock against the reference run of its own commit, corner and offset, early negative} -body {
    lmap record [step::against_reference $records] {lindex $record 7}
} -result {-8.87 0.00 2.21 none none}

test reference-order {the same records in the other order give the same distances} -body {
    lmap record [step::against_reference [lreverse $records]] {lindex $record 7}
} -result {none none 2.21 0.00 -8.87}

test reference-finest {the finest reference setting of a commit, corner and offset wins, in either order} -body {
    set finer [concat $records {{aaaaaaa reltol_5e-5 5e-5 50 tt_1v80_27 -5e6 320.00 0.5 1.2 99000 680 1500}}]
    list [lmap record [step::against_reference $finer] {lindex $record 7}] \
        [lmap record [step::against_reference [lreverse $finer]] {lindex $record 7}]
} -result {{-6.59 2.28 4.49 none none 0.00} {0.00 none none 4.49 2.28 -6.59}}

test reference-no-figure {a reference run without a lock figure gives way to the next reference} -body {
    set finer [concat $records {{aaaaaaa reltol_5e-5 5e-5 50 tt_1v80_27 -5e6 none none none 99000 680 1500}}]
    lmap record [step::against_reference $finer] {lindex $record 7}
} -result {-8.87 0.00 2.21 none none none}

test merge-replaces {a new run replaces the old one of its commit, setting, corner and offset only} -body {
    set fresh {{aaaaaaa reltol_3e-4 3e-4 50 tt_1v80_27 -5000000.0 325.00 0.6 1.5 61000 680 700}}
    lmap record [step::merge $records $fresh] {lindex $record 6}
} -result {313.41 322.28 295.36 330.00 325.00}

test csv-round-trip {a written record reads back without its distance column} -body {
    set path [file join [temporaryDirectory] step.csv]
    step::write $path $records
    expr {[step::read_csv $path] eq [lrange $records 0 end]}
} -result 1

test csv-garbled {a record with a missing field fails} -body {
    set path [file join [temporaryDirectory] step_bad.csv]
    set channel [open $path w]
    puts $channel "# comment"
    puts $channel $step::header
    puts $channel "aaaaaaa,reltol_1e-4,1e-4,50,tt_1v80_27,-5e6,322.28"
    close $channel
    step::read_csv $path
} -returnCodes error -match glob -result {*has 7 fields*}

test deck-phase {the wake deck's own start phase} -body {
    step::deck_phase [file join $root benches wake.sp]
} -result 0.375

test deck-phase-missing {a deck without a start phase fails} -body {
    set path [file join [temporaryDirectory] no_phase.sp]
    set channel [open $path w]
    puts $channel "wake\n.param ref_offset=5e6\n.end"
    close $channel
    step::deck_phase $path
} -cleanup {
    file delete $path
} -returnCodes error -match glob -result {*sets no start phase*}

cleanupTests
