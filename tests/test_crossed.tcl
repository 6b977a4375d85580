source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $root tcl crossed.tcl]

test parse-records {every row line of a run gives its value, limit and status} -body {
    crossed::parse [slurp [file join $cases crossed_output.txt]] sf_1v62_m40
} -result {{sf_1v62_m40 pump_net_current 53.90554 uA max 75 {3sigma of 30 samples} met} {sf_1v62_m40 powerdown_current -0.0608707 uA max 10 {} met} {sf_1v62_m40 input_noise 53.0466 nV/rtHz max 40 {} missed} {sf_1v62_m40 ota_phase_margin 88.847 deg min 45 {} met} {sf_1v62_m40 buffer_phase_margin 72.6004 deg min 45 {} met} {sf_1v62_m40 replica_phase_margin 74.7457 deg min 45 {} met} {sf_1v62_m40 dump_phase_margin 55.1236 deg min 45 {} met}}

test parse-missed {a missed row keeps its figure and is marked missed} -body {
    crossed::parse "row input_noise, missed on the schematic: 53.8763 nV/rtHz (at most 40) at sf_1v62_m40" sf_1v62_m40
} -result {{sf_1v62_m40 input_noise 53.8763 nV/rtHz max 40 {} missed}}

test parse-samples {a mismatch row keeps its statistic} -body {
    crossed::parse "row pump_net_current, met on the schematic: 29.65756 uA (at most 75) at fs_1v62_m40, 3sigma of 30 samples; 2 values from -3.0869 to 29.658" fs_1v62_m40
} -result {{fs_1v62_m40 pump_net_current 29.65756 uA max 75 {3sigma of 30 samples} met}}

test parse-not-measured {a row with no figure is recorded as not measured} -body {
    crossed::parse "row powerdown_current, not measured: the run of standby failed" sf_1v62_m40
} -result {{sf_1v62_m40 powerdown_current none {} {} {} {} {not measured}}}

test parse-garbled {a garbled figure fails} -body {
    crossed::parse [slurp [file join $cases crossed_garbled.txt]] sf_1v62_m40
} -returnCodes error -match glob -result {*'4.1.2' is not a number*}

test parse-other-corner {a row judged at another corner fails} -body {
    crossed::parse "row ota_phase_margin, met on the schematic: 64.8 deg (at least 45) at tt_1v80_27" sf_1v62_m40
} -returnCodes error -match glob -result {*not at sf_1v62_m40*}

test parse-extracted {a row judged on another netlist than the schematic fails} -body {
    crossed::parse "row pump_net_current, met: 30.1 uA (at most 75) at sf_1v62_m40, 3sigma of 30 samples" sf_1v62_m40
} -returnCodes error -match glob -result {*not judged on the schematic*}

test parse-nothing {an output without rows fails} -body {
    crossed::parse "SIGNOFF ERROR: there is no corner sf_1v62_m40" sf_1v62_m40
} -returnCodes error -match glob -result {*no rows at sf_1v62_m40*}

test complete-missing {a row that the run left out is added as no row} -body {
    set records {}
    foreach row $crossed::rows {
        if {$row ne "buffer_phase_margin"} {
            lappend records [list fs_1v62_m40 $row 50 deg min 45 {} met]
        }
    }
    lindex [crossed::complete $records fs_1v62_m40] end
} -result {fs_1v62_m40 buffer_phase_margin none {} {} {} {} {no row}}

test worst-max {the greater value is the worse under a maximum} -body {
    crossed::worst {{sf_1v62_m40 input_noise 31.2 nV/rtHz max 40 {} met} {fs_1v62_m40 input_noise 38.5 nV/rtHz max 40 {} met}} input_noise
} -result {fs_1v62_m40 input_noise 38.5 nV/rtHz max 40 {} met}

test worst-max-swapped {the same with the values in the other order} -body {
    crossed::worst {{sf_1v62_m40 input_noise 38.5 nV/rtHz max 40 {} met} {fs_1v62_m40 input_noise 31.2 nV/rtHz max 40 {} met}} input_noise
} -result {sf_1v62_m40 input_noise 38.5 nV/rtHz max 40 {} met}

test worst-min {the smaller value is the worse under a minimum} -body {
    crossed::worst {{sf_1v62_m40 ota_phase_margin 61.0 deg min 45 {} met} {fs_1v62_m40 ota_phase_margin 48.5 deg min 45 {} met}} ota_phase_margin
} -result {fs_1v62_m40 ota_phase_margin 48.5 deg min 45 {} met}

test worst-min-swapped {the same with the values in the other order} -body {
    crossed::worst {{sf_1v62_m40 ota_phase_margin 48.5 deg min 45 {} met} {fs_1v62_m40 ota_phase_margin 61.0 deg min 45 {} met}} ota_phase_margin
} -result {sf_1v62_m40 ota_phase_margin 48.5 deg min 45 {} met}

test worst-other-rows {records of other rows are not compared} -body {
    crossed::worst {{sf_1v62_m40 input_noise 45.0 nV/rtHz max 40 {} missed} {fs_1v62_m40 ota_phase_margin 61.0 deg min 45 {} met}} ota_phase_margin
} -result {fs_1v62_m40 ota_phase_margin 61.0 deg min 45 {} met}

test worst-no-figure {a row with no figure is the worst of all} -body {
    crossed::worst {{sf_1v62_m40 pump_net_current 80.0 uA max 75 {} missed} {fs_1v62_m40 pump_net_current none {} {} {} {} {not measured}}} pump_net_current
} -result {fs_1v62_m40 pump_net_current none {} {} {} {} {not measured}}

test worst-absent {a row with no records fails} -body {
    crossed::worst {{sf_1v62_m40 input_noise 31.2 nV/rtHz max 40 {} met}} dump_phase_margin
} -returnCodes error -match glob -result {*no records of dump_phase_margin*}

test write-record {the record names its generator and the extracted core, and each crossing's conditions} -body {
    set path [file join [temporaryDirectory] crossed_written.csv]
    crossed::write $path {{ss_1v62_m40_rclow input_noise 33.1 nV/rtHz max 40 {} met}}
    split [string trim [slurp $path]] \n
} -cleanup {
    file delete $path
} -result [list \
    "# written by tcl/crossed.tcl (make crossed) from pump, stability, noise, standby runs with the pump core extracted, fingers merged" \
    $crossed::header \
    "ss_1v62_m40_rclow,ss,1.62,-40,low,input_noise,33.1,nV/rtHz,max,40,,met"]

test write-unknown-corner {a record at a corner that is no crossing fails} -body {
    crossed::write [file join [temporaryDirectory] crossed_unknown.csv] {{tt_1v80_27 input_noise 30.9 nV/rtHz max 40 {} met}}
} -returnCodes error -match glob -result {*tt_1v80_27 is not a crossing*}

test config-corners {the configuration includes the project's and adds each crossing with its res and cap} -body {
    set path [file join [temporaryDirectory] crossed.toml]
    crossed::config $path signoff/loopfilter.toml
    set text [slurp $path]
    list [string match {include = "signoff/loopfilter.toml"*} $text] \
        [regexp -all {\[\[corner\]\]} $text] \
        [regexp {name = "ff_1v62_85_rchigh"\nprocess = "ff"\nvdd = 1.62\ntemp = 85\nres = "high"\ncap = "high"} $text] \
        [regexp {name = "sf_1v62_m40"\nprocess = "sf"\nvdd = 1.62\ntemp = -40\n\n} $text]
} -cleanup {
    file delete $path
} -result {1 6 1 1}

cleanupTests
