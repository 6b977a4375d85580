source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $root tcl phase_sweep.tcl]
set channel [open [file join $root tests cases sweep_output.txt]]
set output [read $channel]
close $channel

test parse-records {each wake line gives its phase, offset and lock time} -body {
    sweep::parse $output tt_1v80_27
} -result {{0.0 -5000000.0 410.2} {0.0 5000000.0 388.0} {0.5 -5000000.0 402.0} {0.5 5000000.0 455.5}}

test parse-other-corner {lines of another corner are not taken} -body {
    sweep::parse $output ss_1v62_m40
} -returnCodes error -match glob -result {*no wake runs*}

test worst-phase {the slowest lock picks the phase} -body {
    sweep::worst {{0.0 -5e6 410.2} {0.5 5e6 455.5}}
} -result 0.5

test worst-phase-swapped {the same with the values in the other order} -body {
    sweep::worst {{0.0 -5e6 455.5} {0.5 5e6 410.2}}
} -result 0.0

test worst-no-figure {a run that never locked is the worst} -body {
    sweep::worst {{0.0 -5e6 455.5} {0.25 5e6 none} {0.5 5e6 410.2}}
} -result 0.25

test parse-temperature {only the runs at the asked temperature are taken} -body {
    sweep::parse [join {
        "wake ff_1v98_85 ref_offset=5000000.0 start_phase=0.625 temp=-40.0: lock_ns=611.9"
        "wake ff_1v98_85 ref_offset=5000000.0 start_phase=0.625 temp=85.0: lock_ns=402.0"
        "wake ff_1v98_85 ref_offset=-5000000.0 start_phase=0.625 temp=-40.0: lock_ns=579.3"
    } \n] ff_1v98_85 -40
} -result {{0.625 5000000.0 611.9} {0.625 -5000000.0 579.3}}

test parse-temperature-other {the same lines at the other temperature} -body {
    sweep::parse [join {
        "wake ff_1v98_85 ref_offset=5000000.0 start_phase=0.625 temp=-40.0: lock_ns=611.9"
        "wake ff_1v98_85 ref_offset=5000000.0 start_phase=0.625 temp=85.0: lock_ns=402.0"
    } \n] ff_1v98_85 85
} -result {{0.625 5000000.0 402.0}}

test parse-temperature-missing {a line without its temperature fails where one is asked} -body {
    sweep::parse "wake ff_1v98_85 ref_offset=5e6 start_phase=0.625: lock_ns=400" ff_1v98_85 -40
} -returnCodes error -match glob -result {*no temperature*}

test corner-temperature {each corner's temperature from the included limits} -body {
    set config [file join $root signoff loopfilter.toml]
    list [sweep::corner_temp $config ss_1v62_m40] [sweep::corner_temp $config ff_1v98_85] \
        [sweep::corner_temp $config tt_1v80_27]
} -result {-40 85 27}

test corner-temperature-unknown {a corner that the limits lack fails} -body {
    sweep::corner_temp [file join $root signoff loopfilter.toml] nokit_corner
} -returnCodes error -match glob -result {*no corner nokit_corner*}

test corner-temperature-no-include {a configuration that includes no limits file fails} -body {
    set path [file join [temporaryDirectory] no_include.toml]
    set channel [open $path w]
    puts $channel {[library]}
    close $channel
    sweep::corner_temp $path tt_1v80_27
} -cleanup {
    file delete $path
} -returnCodes error -match glob -result {*includes no limits file*}

test parse-failed-run {a run with no lock figure is kept as none} -body {
    sweep::parse "wake tt_1v80_27 start_phase=0.25 ref_offset=5e6: no value (wake: not locked)" tt_1v80_27
} -result {{0.25 5e6 none}}

test parse-garbled {a garbled lock figure fails} -body {
    sweep::parse "wake tt_1v80_27 start_phase=0.25 ref_offset=5e6: lock_ns=4.1.2" tt_1v80_27
} -returnCodes error -match glob -result {*not a number*}

test parse-no-phase {a line without its start phase fails} -body {
    sweep::parse "wake tt_1v80_27 ref_offset=5e6: lock_ns=400" tt_1v80_27
} -returnCodes error -match glob -result {*no start phase*}

test read-record {a recorded sweep gives its runs back} -body {
    sweep::read_csv [file join $root tests cases sweep_record.csv]
} -result {{0.0 -5000000.0 260.2} {0.0 5000000.0 267.1} {0.5 -5000000.0 none} {0.5 5000000.0 301.9}}

test read-and-write {a written sweep reads back the same} -body {
    set path [file join [temporaryDirectory] sweep_written.csv]
    sweep::write $path ff_1v98_85 pex {{0.5 5e6 300.5} {0.0 -5e6 290.1}}
    sweep::read_csv $path
} -cleanup {
    file delete $path
} -result {{0.0 -5e6 290.1} {0.5 5e6 300.5}}

test write-temperature {a sweep away from the corner's temperature names it} -body {
    set path [file join [temporaryDirectory] sweep_cold.csv]
    sweep::write $path ff_1v98_85 pex {{0.625 5e6 611.9}} -40
    list [string match "*extracted core at -40 C" [lindex [split [slurp $path] \n] 0]] [sweep::read_csv $path]
} -cleanup {
    file delete $path
} -result {1 {{0.625 5e6 611.9}}}

test read-garbled {a garbled recorded lock time fails} -body {
    sweep::read_csv [file join $root tests cases sweep_record_garbled.csv]
} -returnCodes error -match glob -result {*not a number*}

test read-missing {a missing record fails} -body {
    sweep::read_csv [file join $root tests cases no_such_sweep.csv]
} -returnCodes error -match glob -result {*cannot read*}

test write-unknown-view {a view other than pex or schematic fails} -body {
    sweep::write [file join [temporaryDirectory] sweep_view.csv] tt_1v80_27 layout {{0.0 5e6 300}}
} -returnCodes error -match glob -result {*layout*}

cleanupTests
