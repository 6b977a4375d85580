source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $root tcl model_bench.tcl]

set output {agreement tt_1v80_27: model_lock_ns=346.65, transistor_lock_ns=353.30, lock_error_pct=1.88
agreement ss_1v62_85: the command of bench agreement exited with 1: bench: wake failed
row model_agreement, met on the schematic: 1.88 % (at most 15) at tt_1v80_27}

test agreement-records {each corner's figures, and none where a corner gave none} -body {
    bench::agreement_records $output {tt_1v80_27 ss_1v62_85}
} -result {{tt_1v80_27 346.65 353.30 1.88} {ss_1v62_85 none none none}}

test agreement-garbled {a garbled figure fails} -body {
    bench::agreement_records [string map {353.30 35x.30} $output] {tt_1v80_27}
} -returnCodes error -match glob -result {*not a number*}

test agreement-config {the cut configuration keeps the include, library, cells and spice, and adds the bench} -body {
    set source [file join [temporaryDirectory] source.toml]
    set channel [open $source w]
    puts $channel "include = \"signoff/x.limits.toml\"\n\n\[library\]\ncells = \[\"ota\"\]\n\n\[\[bench\]\]\nname = \"wake\"\n\n\[spice\]\ninit = \[\]"
    close $channel
    set target [file join [temporaryDirectory] cut.toml]
    bench::config $source $target
    set text [slurp $target]
    list [string match {*include = "signoff/x.limits.toml"*} $text] [string match {*name = "wake"*} $text] \
        [string match {*name = "agreement"*} $text] [string match {*init = \[\]*} $text]
} -result {1 0 1 1}

cleanupTests
