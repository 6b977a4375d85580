source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $root tcl step_sweep.tcl]

set output [slurp [file join $cases step_sweep_output.txt]]

test parse-runs {each run's figures, none for the run that gave none} -body {
    stepsweep::parse $output
} -result {{ss_1v62_85 -5850000.0 21.40 45.80 2.80 55.95} {ss_1v62_85 5850000.0 20.80 47.20 2.60 51.13} {tt_1v80_27 5850000.0 none none none none}}

test worst-failed {a run without a figure is the worst} -body {
    stepsweep::worst [stepsweep::parse $output]
} -result {tt_1v80_27 5850000.0 -Inf}

test worst-margin {the lowest margin} -body {
    stepsweep::worst [lrange [stepsweep::parse $output] 0 1]
} -result {ss_1v62_85 -5850000.0 45.8}

test parse-garbled {a garbled figure fails} -body {
    stepsweep::parse [string map {margin_deg=45.80 margin_deg=4x8} $output]
} -returnCodes error -match glob -result {*'4x8' is not a number*}

test parse-empty {output without step runs fails} -body {
    stepsweep::parse "Not a sign-off.\n"
} -returnCodes error -match glob -result {*no step runs*}

test write-sorted {the record file is sorted by corner and offset} -body {
    set path [file join [temporaryDirectory] step.csv]
    stepsweep::write $path [lreverse [stepsweep::parse $output]]
    lrange [split [string trim [slurp $path]] \n] 1 end
} -result {corner,ref_offset_hz,crossover_mhz,margin_deg,peaking_db,bandwidth_mhz ss_1v62_85,-5850000.0,21.40,45.80,2.80,55.95 ss_1v62_85,5850000.0,20.80,47.20,2.60,51.13 tt_1v80_27,5850000.0,none,none,none,none}

cleanupTests
