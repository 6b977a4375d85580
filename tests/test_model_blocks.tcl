source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $root tcl model_params.tcl]

# the cases hold an ideal network: R1 10 kOhm, C1 10 pF, C2 0.5 pF, 20 fF at X and 50 fF at FILT, at
# 100 rad/s, 1e6 rad/s and 1e7 rad/s, where R1 C1 is 1 and the series branch splits evenly
set blocks::split_frequency [expr {1e7 / (2 * acos(-1))}]
set blocks::capacitance_frequency [expr {1e6 / (2 * acos(-1))}]

proc relative {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

# a complex ac table on a grid of points per decade
proc ac_table {start stop per_decade columns} {
    set table [dict create frequency {}]
    foreach {name function} $columns {
        dict set table $name {}
    }
    set count [expr {int(round(log10($stop / $start) * $per_decade))}]
    for {set k 0} {$k <= $count} {incr k} {
        set f [expr {$start * 10 ** (double($k) / $per_decade)}]
        dict lappend table frequency $f
        foreach {name function} $columns {
            dict lappend table $name [apply $function $f]
        }
    }
    return $table
}

# a single pole as {re im} of value / (1 + j f / pole), times a factor
proc pole {f pole factor} {
    set x [expr {$f / $pole}]
    list [expr {$factor / (1 + $x * $x)}] [expr {-$factor * $x / (1 + $x * $x)}]
}

test deck-includes {the title stays first, the header and netlist follow, cell files drop and ROOT is replaced} -body {
    set text [blocks::deck [file join $cases model_body.sp] /run/header.spice /run/cells.spice]
    set lines [split $text \n]
    list [lrange $lines 0 2] [lindex $lines 3] [expr {[string first spice/ota.spice $text] < 0}]
} -result [list {{divider with the fixtures of the project} {.include /run/header.spice} {.include /run/cells.spice}} \
    ".include [file join $root benches fixtures.spice]" 1]

test deck-override {a parameter of the block run replaces the deck's value, and the other stays} -body {
    set text [blocks::deck [file join $cases model_body_param.sp] h n {holds 0}]
    lrange [split $text \n] 3 4
} -result {{.param holds=0} {.param rest=2}}

test deck-override-missing {a parameter that the deck does not set fails} -body {
    blocks::deck [file join $cases model_body_param.sp] h n {steps 3}
} -returnCodes error -match glob -result {*no line .param steps=VALUE*}

test deck-missing {a missing body fails} -body {
    blocks::deck [file join $cases no_such_body.sp] h n
} -returnCodes error -match glob -result {*cannot read*}

test log-errors {a gmin warning passes, an error or a short step fails} -body {
    blocks::log_errors "Warning: Dynamic gmin stepping failed\nNote: True gmin stepping completed\nError: no such vector v(x)\ndoAnalyses: TRAN:  Timestep too small\nNo. of Data Rows : 12"
} -result {{Error: no such vector v(x)} {doAnalyses: TRAN:  Timestep too small}}

test simulate-runs {an ideal divider runs in ngspice and its log comes back} -setup {
    set directory [makeDirectory model_run]
    makeFile ".param vdd=1.8" header.spice $directory
    makeFile ".subckt half IN OUT\nR1 IN OUT 1k\nR2 OUT 0 1k\n.ends" cells.spice $directory
    makeFile "half of vdd\nVIN IN 0 {vdd}\nXH IN OUT half\n.control\nop\nprint v(out)\n.endc\n.end" body.sp $directory
} -body {
    set log [blocks::simulate $directory divider [file join $directory body.sp] [file join $directory header.spice] \
        [file join $directory cells.spice]]
    regexp {v\(out\) = (\S+)} $log -> half
    near $half 0.9 1e-9
} -cleanup {
    removeDirectory model_run
} -result 1

test simulate-error {a deck that ngspice rejects fails} -setup {
    set directory [makeDirectory model_bad]
    makeFile "" header.spice $directory
    makeFile "" cells.spice $directory
    makeFile "bad deck\nR1 IN 0 1k\n.control\nop\nprint v(nowhere)\n.endc\n.end" body.sp $directory
} -body {
    blocks::simulate $directory bad [file join $directory body.sp] [file join $directory header.spice] \
        [file join $directory cells.spice]
} -cleanup {
    removeDirectory model_bad
} -returnCodes error -match glob -result {*bad.sp*}

test read-ac {real and imaginary parts of each current} -body {
    set table [blocks::read_ac [file join $cases model_network_x.txt]]
    list [dict keys $table] [llength [dict get $table frequency]] [lindex [dict get $table i(vf)] 2]
} -result {{frequency i(vx) i(vf) i(vg)} 3 {5.0000000000e-05 5.5000000000e-05}}

test read-ac-garbled {a garbled number fails} -body {
    blocks::read_ac [file join $cases model_network_garbled.txt]
} -returnCodes error -match glob -result {*line 3*not a number*}

test read-ac-unpaired {a column without its imaginary part fails} -body {
    blocks::read_ac [file join $cases model_ac_unpaired.txt]
} -returnCodes error -match glob -result {*not an ac table*}

test read-ac-missing {a run that wrote no table fails} -body {
    blocks::read_ac [file join $cases no_such_table.txt]
} -returnCodes error -match glob -result {*cannot read*}

set network [blocks::network [blocks::read_ac [file join $cases model_network_x.txt]] \
    [blocks::read_ac [file join $cases model_network_filt.txt]]]

test network-values {R1, C1 and C2 of the ideal network} -body {
    list [relative [dict get $network r1] 1e4 1e-6] [relative [dict get $network c1] 1e-11 1e-6] \
        [relative [dict get $network c2] 5e-13 1e-4]
} -result {1 1 1}

test network-ends {20 fF at X and 50 fF at FILT, not swapped} -body {
    list [relative [dict get $network cx] 2e-14 1e-6] [relative [dict get $network cfilt] 5e-14 1e-6]
} -result {1 1}

test network-off-grid {a table without a row at the split frequency fails} -body {
    set saved $blocks::split_frequency
    set blocks::split_frequency 3e6
    catch {blocks::network [blocks::read_ac [file join $cases model_network_x.txt]] \
        [blocks::read_ac [file join $cases model_network_filt.txt]]} message
    set blocks::split_frequency $saved
    set message
} -match glob -result {*no row at 3e+06 Hz*}

test nodes {250 fF at X and 350 fF at FILT from the currents of the held nodes} -body {
    set nodes [blocks::nodes [blocks::read_ac [file join $cases model_nodes_x.txt]] \
        [blocks::read_ac [file join $cases model_nodes_filt.txt]]]
    list [relative [dict get $nodes cx] 2.5e-13 1e-6] [relative [dict get $nodes cfilt] 3.5e-13 1e-6]
} -result {1 1}

# 2 mS with a 500 MHz pole into 10 uS and 5 pF, of which 4 pF belong to the network: gain 200, first pole
# at 318.3 kHz
set ota_columns {
    i(vf) {{f} {lmap part [pole $f 500e6 2e-3] {expr {-$part}}}}
}
set own_columns {i(vf) {{f} {list -1e-5 [expr {-2 * acos(-1) * $f * 1e-12}]}}}
set network_columns {i(vf) {{f} {list 0.0 [expr {-2 * acos(-1) * $f * 4e-12}]}}}

test ota-poles {transconductance, first pole and the second pole from the phase lag at unity gain} -body {
    set poles [blocks::ota_poles [ac_table 10 10e9 20 $ota_columns] [ac_table 10 10e9 20 $own_columns] \
        [ac_table 10 10e9 20 $network_columns]]
    list [relative [dict get $poles ota_gm] 2e-3 1e-6] [relative [dict get $poles ota_pole] 318.31e3 0.005] \
        [relative [dict get $poles ota_pole2] 500e6 0.01] [relative [dict get $poles unity] 63.2e6 0.01]
} -result {1 1 1 1}

test ota-poles-network-load {without the network's 4 pF the first pole moves up five times} -body {
    set idle {i(vf) {{f} {list 0.0 0.0}}}
    set poles [blocks::ota_poles [ac_table 10 10e9 20 $ota_columns] [ac_table 10 10e9 20 $own_columns] \
        [ac_table 10 10e9 20 $idle]]
    relative [dict get $poles ota_pole] 1.5915e6 0.005
} -result 1

test ota-poles-sign {an output that rises with X fails} -body {
    set wrong {i(vf) {{f} {pole $f 500e6 2e-3}}}
    blocks::ota_poles [ac_table 10 10e9 20 $wrong] [ac_table 10 10e9 20 $own_columns] [ac_table 10 10e9 20 $network_columns]
} -returnCodes error -match glob -result {*does not fall when X rises*}

test ota-poles-grid {tables on different grids fail} -body {
    blocks::ota_poles [ac_table 10 10e9 20 $ota_columns] [ac_table 10 10e9 10 $own_columns] [ac_table 10 10e9 20 $network_columns]
} -returnCodes error -match glob -result {*different frequency grids*}

# pump lines and outputs of the sweep at 1.62 V: a ramp up in up, down in dn and up in both, each held a
# while at the rail. The main pump sinks 400 uA on UP and sources 600 uA on DN, the assist pump sources
# 300 uA on UP and sinks 350 uA on DN; with both lines high they leave 5 and -7 uA.
proc pump_table {vdd} {
    set table [dict create time {} v(x) {} i(vx) {} v(filt) {} i(vf) {} v(up) {} v(dn) {}]
    set t 0
    foreach {state up dn main assist direction} {
        up 1 0 -400e-6 300e-6 1
        dn 0 1 600e-6 -350e-6 -1
        both 1 1 5e-6 -7e-6 1
    } {
        set voltages {}
        for {set k 0} {$k * 0.05 < $vdd} {incr k} {
            lappend voltages [expr {$k * 0.05}]
        }
        lappend voltages $vdd $vdd $vdd
        if {$direction < 0} {
            set voltages [lreverse $voltages]
        }
        set count 0
        foreach v $voltages {
            # held points at the rail settle towards the state's current
            set settle [expr {abs($v - $vdd) < 1e-9 ? 1.0 - 0.1 / [incr count] : 1.0}]
            dict lappend table time [expr {$t * 1e-3}]
            dict lappend table v(x) $v
            dict lappend table v(filt) $v
            dict lappend table i(vx) [expr {$main * $settle * min(1.0, $v / 0.2 + 0.01)}]
            dict lappend table i(vf) [expr {$assist * $settle}]
            dict lappend table v(up) [expr {$up * $vdd}]
            dict lappend table v(dn) [expr {$dn * $vdd}]
            incr t
        }
    }
    return $table
}

test pumps-states {each state and side, 34 points from 0 to 1.62 V} -body {
    set points [blocks::pumps [pump_table 1.62] 1.62]
    set counts {}
    foreach state {up dn both} {
        foreach side {main assist} {
            lappend counts [llength [lsearch -all -inline -regexp $points "^$state $side "]]
        }
    }
    list $counts [lindex $points 0 2] [lindex $points 33 2]
} -result {{34 34 34 34 34 34} 0.0000 1.6200}

test pumps-signs {UP sinks from X and sources into FILT, DN the other way} -body {
    set points [blocks::pumps [pump_table 1.62] 1.62]
    set found {}
    foreach state {up dn both} {
        foreach side {main assist} {
            set record [lsearch -inline -regexp $points "^$state $side 0.9000 "]
            lappend found [format %.1f [expr {[lindex $record 3] * 1e6}]]
        }
    }
    set found
} -result {-400.0 300.0 600.0 -350.0 5.0 -7.0}

test pumps-rail-latest {of the points held at the rail the latest is kept, whichever way the ramp runs} -body {
    set points [blocks::pumps [pump_table 1.62] 1.62]
    list [format %.2f [expr {[lindex [lsearch -inline -regexp $points {^up assist 1.6200 }] 3] * 1e6}]] \
        [format %.2f [expr {[lindex [lsearch -inline -regexp $points {^dn assist 1.6200 }] 3] * 1e6}]]
} -result {290.00 -338.33}

test pumps-short {a sweep that stops short of the rail fails} -body {
    blocks::pumps [pump_table 1.62] 1.8
} -returnCodes error -match glob -result {*expected 37 from 0 to 1.8 V*}

test pumps-missing-state {a sweep without the dn state fails} -body {
    set table [pump_table 1.8]
    dict set table v(dn) [lmap v [dict get $table v(dn)] {expr {0.0}}]
    blocks::pumps $table 1.8
} -returnCodes error -match glob -result {*state dn has 0 points*}

test ota-gain-order {the gain table is sorted by output voltage} -body {
    blocks::ota_gain [dict create level {0.9 0 2} filt {0.9 0.03 1.8} gain {305 1.9 1e-8}]
} -result {{0.03 1.9} {0.9 305} {1.8 1e-8}}

test ota-gain-short {two points are not a gain table} -body {
    blocks::ota_gain [dict create filt {0.5 1.3} gain {300 200}]
} -returnCodes error -match glob -result {*only 2*}

# input steps at 100 and 600 ns to 0.5 and 1.3 V, each output settling with a 10 ns time constant
proc step_table {output low high} {
    set table [dict create time {} v(inp) {} $output {}]
    for {set k 0} {$k <= 1100} {incr k} {
        set t [expr {$k * 1e-9}]
        if {$t < 100e-9} {
            set input 0.9
            set value 0.0
        } elseif {$t < 600e-9} {
            set input 0.5
            set value [expr {$low * (1 - exp(-($t - 100e-9) / 10e-9))}]
        } else {
            set input 1.3
            set value [expr {$low + ($high - $low) * (1 - exp(-($t - 600e-9) / 10e-9))}]
        }
        dict lappend table time $t
        dict lappend table v(inp) $input
        dict lappend table $output $value
    }
    return $table
}

test ota-step {source and sink limits unequal and counted positive, and the output range} -body {
    set result [blocks::ota_step [step_table i(vhold) -341e-6 388e-6] [step_table v(filt) 0.004 1.79]]
    list [format %.1f [expr {[dict get $result ota_isource] * 1e6}]] [format %.1f [expr {[dict get $result ota_isink] * 1e6}]] \
        [format %.4f [dict get $result filt_min]] [format %.4f [dict get $result filt_max]]
} -result {388.0 341.0 0.0040 1.7900}

test ota-step-sign {an output current that does not follow the input fails} -body {
    blocks::ota_step [step_table i(vhold) 341e-6 -388e-6] [step_table v(filt) 0.004 1.79]
} -returnCodes error -match glob -result {*does not follow its input*}

# buffer input steps of 0.8 V with outputs that ramp at the given rates, then the rails
proc buffer_step {rise fall vdd} {
    set table [dict create time {} v(bin) {} v(vtune) {}]
    set output 0.9
    for {set k 0} {$k <= 5000} {incr k} {
        set t [expr {$k * 0.1e-9}]
        set input [expr {$t < 20e-9 ? 0.9 : $t < 100e-9 ? 0.5 : $t < 200e-9 ? 1.3 : $t < 300e-9 ? 0.5 : $t < 400e-9 ? 0.0 : $vdd}]
        set target [expr {$input < 0.01 ? 0.012 : $input > $vdd - 0.01 ? $vdd - 0.004 : $input}]
        if {$output < $target} {
            set output [expr {min($target, $output + $rise * 0.1e-9)}]
        } else {
            set output [expr {max($target, $output - $fall * 0.1e-9)}]
        }
        dict lappend table time $t
        dict lappend table v(bin) $input
        dict lappend table v(vtune) $output
    }
    return $table
}

set buffer_ac [ac_table 1e3 10e9 20 {v(vtune) {{f} {pole $f 100e6 1.0}}}]

test buffer-slower-fall {a fall at 50 V/us under a rise at 100 V/us gives 50 V/us} -body {
    set result [blocks::buffer $buffer_ac [buffer_step 100e6 50e6 1.8] 1.8]
    list [relative [dict get $result buffer_slew] 50e6 0.01] [relative [dict get $result buffer_bw] 100e6 0.01] \
        [format %.4f [dict get $result vtune_min]] [format %.4f [dict get $result vtune_max]]
} -result {1 1 0.0120 1.7960}

test buffer-slower-rise {a rise at 50 V/us under a fall at 100 V/us gives 50 V/us} -body {
    relative [dict get [blocks::buffer $buffer_ac [buffer_step 50e6 100e6 1.8] 1.8] buffer_slew] 50e6 0.01
} -result 1

test buffer-no-step {a run without the falling step fails} -body {
    set table [buffer_step 100e6 50e6 1.8]
    dict set table v(bin) [lmap t [dict get $table time] v [dict get $table v(bin)] {expr {$t >= 200e-9 && $t < 300e-9 ? 1.3 : $v}}]
    blocks::buffer $buffer_ac $table 1.8
} -returnCodes error -match glob -result {*no input step from 1.3 to 0.5 V*}

test noise-printed {the noise figures of the log} -body {
    blocks::printed [slurp [file join $cases model_noise.log]] {ota_nv buffer_nv}
} -result {ota_nv 18.3302 buffer_nv 17.0332}

test noise-garbled {a garbled figure fails} -body {
    blocks::printed [slurp [file join $cases model_noise_garbled.log]] {ota_nv buffer_nv}
} -returnCodes error -match glob -result {*buffer_nv is '1.7#0332e+01'*}

test noise-missing {a log without a figure fails} -body {
    blocks::printed [slurp [file join $cases model_noise.log]] {ota_nv input_nv noise_nv}
} -returnCodes error -match glob -result {*no value of noise_nv*}

# ideal pfd lines on a 5 ps grid with 50 ps ramps: each line rises 100 ps after its input and both fall
# together a reset width after the later rise, 190 ps at zero offset and 150 ps at the others
proc ramps {times edges vdd} {
    set result {}
    foreach t $times {
        set value 0.0
        foreach edge $edges {
            lassign $edge at direction
            set fraction [expr {min(1.0, max(0.0, ($t - $at + 25e-12) / 50e-12))}]
            if {$direction eq "rise"} {
                set value [expr {$value + $vdd * $fraction}]
            } else {
                set value [expr {$value - $vdd * $fraction}]
            }
        }
        lappend result $value
    }
    return $result
}

proc pfd_lines {vdd} {
    set period 2.2e-9
    set references {}
    set feedbacks {}
    set up {}
    set dn {}
    set k 0
    foreach offset {-40e-12 0 40e-12} {
        for {set i 0} {$i < 6} {incr i} {
            set start [expr {1e-9 + $k * $period}]
            set feedback [expr {$start + $offset}]
            lappend references [list $start rise] [list [expr {$start + 0.5 * $period}] fall]
            lappend feedbacks [list $feedback rise] [list [expr {$feedback + 0.5 * $period}] fall]
            set reset [expr {max($start, $feedback) + 100e-12 + ($offset == 0 ? 190e-12 : 150e-12)}]
            lappend up [list [expr {$start + 100e-12}] rise] [list $reset fall]
            lappend dn [list [expr {$feedback + 100e-12}] rise] [list $reset fall]
            incr k
        }
    }
    set times {}
    for {set n 0} {$n * 5e-12 <= 1e-9 + ($k + 0.5) * $period} {incr n} {
        lappend times [expr {$n * 5e-12}]
    }
    dict create time $times v(ref) [ramps $times $references $vdd] v(fb) [ramps $times $feedbacks $vdd] \
        v(up) [ramps $times $up $vdd] v(dn) [ramps $times $dn $vdd]
}

test pfd-reset-zero-offset {the reset width is read at zero offset, not averaged over the offsets} -body {
    near [blocks::pfd_reset [pfd_lines 1.8] 1.8] 190e-12 0.2e-12
} -result 1

test pfd-reset-no-zero {a run without a window at zero offset fails} -body {
    set table [pfd_lines 1.8]
    dict set table v(fb) [lrepeat [llength [dict get $table time]] 0.0]
    blocks::pfd_reset $table 1.8
} -returnCodes error -match glob -result {*no settled window at zero phase offset*}

# a complete set of entries
proc entries {} {
    set result {{corner tt_1v80_27} {vdd 1.8} {r1 12000} {c1 4.2e-12} {c2 1.35e-13} {cx 3e-13} {cfilt 4e-13}}
    foreach state {up dn both} {
        foreach side {main assist} {
            foreach v {0 0.9 1.8} {
                lappend result [list pump $state $side $v -5e-4]
            }
        }
    }
    lappend result {ota_gm 0.0036} {ota_gain 0.5 330} {ota_gain 0.9 305} {ota_gain 1.3 228} {ota_pole 361000} \
        {ota_pole2 4.6e8} {ota_isource 3.8e-4} {ota_isink 3.4e-4} {filt_min 0.001} {filt_max 1.79} {buffer_bw 4.5e8} \
        {buffer_slew 9e7} {vtune_min 0.01} {vtune_max 1.796} {pfd_reset 2.2e-10}
    foreach offset {-40e-12 -20e-12 0 20e-12 40e-12} {
        lappend result [list pfd_charge $offset [expr {-0.7e-3 * $offset}]]
    }
    lappend result {noise_ota 1.83e-8} {noise_buffer 1.70e-8}
    return $result
}

test write-params {the first line says what wrote the file; one entry a line} -setup {
    set path [file join [temporaryDirectory] model_params.txt]
} -body {
    blocks::write_params $path tt_1v80_27 [entries]
    set lines [split [string trim [slurp $path]] \n]
    list [string match "# generated by blocks::characterise*tt_1v80_27" [lindex $lines 0]] [lindex $lines 1] \
        [lindex $lines 8] [lsearch -inline $lines {pfd_charge -4e-11 *}] [llength $lines]
} -cleanup {
    file delete $path
} -result {1 {corner tt_1v80_27} {pump up main 0 -0.0005} {pfd_charge -4e-11 2.8e-14} 48}

test write-params-missing {a set without the buffer's slew rate fails and leaves no file} -setup {
    set path [file join [temporaryDirectory] model_missing.txt]
} -body {
    set failed [catch {blocks::write_params $path tt_1v80_27 [lsearch -all -inline -not -index 0 [entries] buffer_slew]} message]
    list $failed $message [file exists $path]
} -result {1 {blocks: no buffer_slew} 0}

test write-params-nan {a value that is not a finite number fails} -body {
    blocks::write_params [file join [temporaryDirectory] model_nan.txt] tt_1v80_27 [list {*}[entries] {buffer_bw NaN}]
} -returnCodes error -match glob -result {*buffer_bw has 'NaN'*}

test write-params-pump-state {a set without the assist pump in state both fails} -body {
    set kept [lsearch -all -inline -not -glob [entries] {pump both assist *}]
    blocks::write_params [file join [temporaryDirectory] model_state.txt] tt_1v80_27 $kept
} -returnCodes error -match glob -result {*no pump table for assist in state both*}

test write-params-pfd-span {charges from -20 to +40 ps fail} -body {
    set kept [lsearch -all -inline -not -glob [entries] {pfd_charge -40e-12 *}]
    blocks::write_params [file join [temporaryDirectory] model_span.txt] tt_1v80_27 [list {*}$kept {pfd_charge 10e-12 0}]
} -returnCodes error -match glob -result {*5 or more offsets from -40 to +40 ps*}

test config {include, library, cells and spice are kept, other benches and faults dropped} -setup {
    set path [file join [temporaryDirectory] model_config.toml]
} -body {
    blocks::config [file join $cases model_config.toml] $path
    set text [slurp $path]
    list [regexp {include = "signoff/example.limits.toml"} $text] [regexp {\[library\]} $text] \
        [regexp {name = "bias"} $text] [regexp {\[spice\]} $text] [regexp {wake|fault} $text] \
        [regexp {name = "blocks"\ncommand = "tclsh tcl/model_params.tcl model"\ncell = \["ota", "bias"\]} $text]
} -cleanup {
    file delete $path
} -result {1 1 1 1 0 1}

test config-no-cells {a configuration without library cells fails} -setup {
    set source [makeFile "include = \"x.toml\"\n\[spice\]\ninit = \[\]" model_nocells.toml]
} -body {
    blocks::config $source [file join [temporaryDirectory] model_nocells_out.toml]
} -cleanup {
    removeFile model_nocells.toml
} -returnCodes error -match glob -result {*no cells*}

cleanupTests
