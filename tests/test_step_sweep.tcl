source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $root tcl step_sweep.tcl]

set output [slurp [file join $cases step_sweep_output.txt]]

test parse-runs {each run's figures, none for the run that gave none} -body {
    stepsweep::parse step $output
} -result {{ss_1v62_85 -5850000.0 21.40 45.80 2.80 55.95} {ss_1v62_85 5850000.0 20.80 47.20 2.60 51.13} {tt_1v80_27 5850000.0 none none none none}}

test worst-failed {a run without a figure is the worst} -body {
    stepsweep::worst step [stepsweep::parse step $output]
} -result {tt_1v80_27 5850000.0 none}

test worst-margin {the lowest margin} -body {
    stepsweep::worst step [lrange [stepsweep::parse step $output] 0 1]
} -result {ss_1v62_85 -5850000.0 45.8}

test parse-garbled {a garbled figure fails} -body {
    stepsweep::parse step [string map {margin_deg=45.80 margin_deg=4x8} $output]
} -returnCodes error -match glob -result {*'4x8' is not a number*}

test parse-empty {output without step runs fails} -body {
    stepsweep::parse step "Not a sign-off.\n"
} -returnCodes error -match glob -result {*no step runs*}

test write-sorted {the record file names its commit and is sorted by corner and offset} -body {
    set path [file join [temporaryDirectory] step.csv]
    stepsweep::write step $path [lreverse [stepsweep::parse step $output]] {commit 0000000}
    split [string trim [slurp $path]] \n
} -cleanup {
    file delete $path
} -result {{# written by tcl/step_sweep.tcl (make step-sweep) on commit 0000000 from step runs on the extracted core} corner,ref_offset_hz,crossover_mhz,margin_deg,peaking_db,bandwidth_mhz ss_1v62_85,-5850000.0,21.40,45.80,2.80,55.95 ss_1v62_85,5850000.0,20.80,47.20,2.60,51.13 tt_1v80_27,5850000.0,none,none,none,none}

set chirp [slurp [file join $cases chirp_sweep_output.txt]]

test chirp-parse {each chirp run's figures by corner alone, none for the run that gave none} -body {
    stepsweep::parse chirp $chirp
} -result {{ff_1v98_85 1.166 1.027 1.166} {tt_1v80_27 0.975 0.838 0.975} {ss_1v62_85 none none none}}

test chirp-worst {the largest deviation, a run without a figure being worse} -body {
    list [stepsweep::worst chirp [stepsweep::parse chirp $chirp]] \
        [stepsweep::worst chirp [lrange [stepsweep::parse chirp $chirp] 0 1]]
} -result {{ss_1v62_85 none} {ff_1v98_85 1.166}}

test chirp-write {the chirp record has no offset column and is sorted by corner} -body {
    set path [file join [temporaryDirectory] chirp.csv]
    stepsweep::write chirp $path [stepsweep::parse chirp $chirp] {commit 0000000 with uncommitted changes}
    split [string trim [slurp $path]] \n
} -cleanup {
    file delete $path
} -result {{# written by tcl/step_sweep.tcl (make chirp-sweep) on commit 0000000 with uncommitted changes from chirp runs on the extracted core} corner,rise_dev_pct,fall_dev_pct,dev_pct ff_1v98_85,1.166,1.027,1.166 ss_1v62_85,none,none,none tt_1v80_27,0.975,0.838,0.975}

test sweep-other-bench {a bench without a sweep fails} -body {
    stepsweep::parse wake $chirp
} -returnCodes error -result {stepsweep: no sweep of the wake bench}

cleanupTests
