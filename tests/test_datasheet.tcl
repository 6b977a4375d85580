source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $root tcl datasheet.tcl]

set limits [datasheet::limits [file join $cases datasheet_limits.toml]]
set corners [datasheet::corners [file join $cases datasheet_limits.toml]]
set table [datasheet::spec_table [file join $cases datasheet_table.md]]
set values [datasheet::values [file join $cases datasheet_values.csv]]
set spec [file join $cases datasheet_run]
set garbled [file join $cases datasheet_run_garbled]

proc field {rows name key} {
    dict get [datasheet::find_row $rows $name] $key
}

proc png {path} {
    set channel [open $path rb]
    set magic [read $channel 8]
    close $channel
    return [expr {$magic eq "\x89PNG\r\n\x1a\n"}]
}

# readers
test limits-rows {names, bounds and benches of the rows in their order} -body {
    lmap row $limits {list [dict get $row name] [dict get $row bound] [dict get $row bench] [dict get $row stretch]}
} -result {{lock max wake 0} {bias_startup_margin min wake 0} {pump_net_current max pump 0} {loop_bandwidth min model 0} {input_noise max noise 0} {tune_noise_estimate none model 1}}

test limits-corners {corners with their supply and passives} -body {
    lmap corner $corners {list [dict get $corner name] [dict get $corner vdd] [dict exists $corner res]}
} -result {{tt_1v80_27 1.80 0} {ss_1v62_m40 1.62 1}}

test limits-garbled {a line that is no key and value fails} -body {
    set path [file join [temporaryDirectory] garbled.toml]
    datasheet::write_file $path "\[\[spec\]\]\nname = \"lock\"\nmax 600\n"
    datasheet::limits $path
} -returnCodes error -match glob -result {*line 3: cannot read 'max 600'*}

test table-lines {worst, where and status of each line, an escaped bar kept in its cell} -body {
    lmap line $table {list [dict get $line worst] [dict get $line where] [dict get $line status] [dict get $line stretch]}
} -result {{348.87 {tt_1v80_27 ref_offset=-5000000.0} met 0} {-2.5 {ss_1v62_m40 ref_offset=5000000.0} missed 0} {30.3 {ss_1v62_m40, 3sigma of 30 samples} met 0} {{} {} {not measured} 0} {61.2 tt_1v80_27 measured 1}}

test table-escaped-bar {a bar in a description stays in its cell} -body {
    dict get [lindex $table end] about
} -result {Tuning-node noise, an estimate | from .noise}

test table-garbled {a line that lost a cell fails} -body {
    datasheet::spec_table [file join $cases datasheet_table_garbled.md]
} -returnCodes error -match glob -result {*line 5 has 7 cells, not 8*}

test table-missing {a missing table fails} -body {
    datasheet::spec_table [file join $cases none.md]
} -returnCodes error -match glob -result {*cannot read*}

test table-status {an unknown status fails} -body {
    set path [file join [temporaryDirectory] status.md]
    datasheet::write_file $path "$datasheet::table_header\n|---|---|---|---|---|---|---|---|\n| Lock | at most 600 | 348.87 | ns | tt_1v80_27 | 348.87 | 348.87 | passed |\n"
    datasheet::spec_table $path
} -returnCodes error -match glob -result {*unknown status 'passed'*}

test values-quoted {a quoted where keeps its comma, and the carriage returns go} -body {
    lmap entry [lrange $values 8 9] {list [dict get $entry where] [dict get $entry value] [dict get $entry unit]}
} -result {{{tt_1v80_27, 3sigma of 30 samples} -12 uA} {{tt_1v80_27, 3sigma of 30 samples} 26.5 uA}}

test values-garbled {a value that is no number fails} -body {
    datasheet::values [file join $cases datasheet_values_garbled.csv]
} -returnCodes error -match glob -result {*line 3: '3x3.55' is not a number*}

test values-nan {nan is no figure} -body {
    set path [file join [temporaryDirectory] nan.csv]
    datasheet::write_file $path "row,where,value,unit,netlist\nlock,tt_1v80_27,nan,ns,schematic\n"
    datasheet::values $path
} -returnCodes error -match glob -result {*'nan' is not a number*}

# rows joined with the table and their typical figure
set rows [datasheet::rows $limits $table $values]

test rows-met {a met row keeps the worst and where of the table, and its typical is the worse offset} -body {
    list [field $rows lock status] [field $rows lock worst] [field $rows lock typical]
} -result {met 348.87 348.87}

test rows-missed {a missed row under a min has the smaller figure at tt as typical} -body {
    list [field $rows bias_startup_margin status] [field $rows bias_startup_margin worst] [field $rows bias_startup_margin typical]
} -result {missed -2.5 29.11}

test rows-samples {a sampled row's typical is the mean plus three sigma} -body {
    field $rows pump_net_current typical
} -result 26.5

test rows-no-figure {a row that the table holds without a figure has none} -body {
    list [field $rows loop_bandwidth status] [field $rows loop_bandwidth worst] [field $rows loop_bandwidth typical]
} -result {{not measured} {} {}}

test rows-not-run {a row that the table lacks was not run} -body {
    list [field $rows input_noise status] [field $rows input_noise worst]
} -result {{not run} {}}

test rows-reversed {the same typical figures with the values in the other order} -body {
    set reversed [datasheet::rows $limits $table [lreverse $values]]
    lmap name {lock bias_startup_margin pump_net_current} {field $reversed $name typical}
} -result {348.87 29.11 26.5}

test rows-foreign-line {a line of the table that no limits file holds fails} -body {
    datasheet::rows [lrange $limits 0 2] $table $values
} -returnCodes error -match glob -result {*'Closed-loop bandwidth (model)' is in no limits file*}

test rows-values-without-figure {values for a row that the table gives no figure fail} -body {
    datasheet::rows $limits $table [concat $values [list [dict create row loop_bandwidth where tt_1v80_27 value 14.2 unit MHz]]]
} -returnCodes error -match glob -result {*loop_bandwidth has not measured in the table and 1 values*}

test worse-both-orders {the larger under a max and the smaller under a min, either way round} -body {
    list [datasheet::worse max 3 5] [datasheet::worse max 5 3] [datasheet::worse min 3 5] [datasheet::worse min 5 3]
} -result {5 5 3 3}

# text of the tables
test figure-digits {about four digits, the unit kept, whole counts without decimals} -body {
    list [datasheet::figure 348.87 ns] [datasheet::figure 5.9 mA] [datasheet::figure 0.34 uA] \
        [datasheet::figure -23.9 ps] [datasheet::figure 71083 ""] [datasheet::figure 0 ""] [datasheet::figure "" ns]
} -result {{348.9 ns} {5.90 mA} {0.340 uA} {-23.9 ps} 71083 0 {}}

test where-text {offsets in MHz and samples counted} -body {
    list [datasheet::where_text "ss_1v62_85 ref_offset=5000000.0"] [datasheet::where_text "tt_1v80_27 ref_offset=-5000000.0"] \
        [datasheet::where_text "tt_1v80_27, 3sigma of 30 samples"] [datasheet::where_text ff_1v98_85]
} -result {{ss_1v62_85, +5 MHz} {tt_1v80_27, -5 MHz} {tt_1v80_27, 30 samples} ff_1v98_85}

test where-text-crossing {a run at another start phase and temperature names both, in either spelling} -body {
    list [datasheet::where_text "ff_1v98_85 ref_offset=5000000.0 start_phase=0.625 temp=-40.0"] \
        [datasheet::condition_text ref_offset_-5000000.0_start_phase_0.25_temp_85.0] [datasheet::condition_text temp_-40_vdd_1.98]
} -result {{ff_1v98_85, +5 MHz, phase 0.625, -40 C} {-5 MHz, phase 0.25, 85 C} {temp -40 vdd 1.98}}

test limit-text {the bound and unit of a row, and none for an estimate} -body {
    list [datasheet::limit_text [datasheet::find_row $rows lock]] [datasheet::limit_text [datasheet::find_row $rows bias_startup_margin]] \
        [datasheet::limit_text [datasheet::find_row $rows tune_noise_estimate]]
} -result {{at most 600 ns} {at least 0 ns} none}

test results-no-figure {a row without a figure says so, and a stretch row says it is one} -body {
    set text [datasheet::results_table [lmap row $rows {dict set row view V}]]
    list [regexp {``loop_bandwidth``\n.*\n     - at least 12 MHz\n     -\n     - no figure yet\n} $text] \
        [regexp {     - missed\n} $text] [regexp {     - measured \(stretch\)$} $text] [regexp {     - not run\n} $text]
} -result {1 1 1 1}

test own-rows {a configuration's own rows are read, and a configuration without any gives none} -body {
    set own [datasheet::limits [file join $cases datasheet_config.toml] 0]
    set path [file join [temporaryDirectory] bare.toml]
    set channel [open $path w]
    puts $channel "include = \"signoff/loop.limits.toml\"\n\n\[\[bench\]\]\nname = \"wake\""
    close $channel
    list [llength $own] [dict get [lindex $own 0] name] [dict get [lindex $own 0] max] [datasheet::limits $path 0]
} -result {1 lock_cold 600 {}}

test circuit-status {the loop rows with the step bench's figures: corners that miss at their least figure, else the worst} -body {
    set loop [list [dict create name loop_bandwidth min 12] [dict create name loop_phase_margin min 50] [dict create name lock min ""]]
    datasheet::circuit_status $loop [datasheet::step_records [file join $cases step_margin.csv]] "step bench" \
        {loop_bandwidth {bandwidth_mhz MHz} loop_phase_margin {margin_deg deg}}
} -result {loop_bandwidth { on the model; missed by the circuit, 9.51 MHz at ff_1v98_85, 11.95 MHz at tt_1v80_27 (step bench)} loop_phase_margin {; by the circuit too, 54.90 deg at worst at ss_1v62_85 (step bench)}}

test circuit-status-chirp {a row with a maximum: the corners above it at their highest figure, else the highest} -body {
    set chirp [list [dict create name chirp_linearity min "" max 1] [dict create name lock min "" max 600]]
    set records [datasheet::chirp_records [file join $cases chirp_circuit.csv]]
    set met [lmap record $records {expr {[dict get $record corner] eq "ff_1v98_85" ? [dict set record dev_pct 0.711] : $record}}]
    list [datasheet::circuit_status $chirp $records "chirp bench" {chirp_linearity {dev_pct % %.3f}}] \
        [datasheet::circuit_status $chirp $met "chirp bench" {chirp_linearity {dev_pct % %.3f}}]
} -result {{chirp_linearity { on the model; missed by the circuit, 1.166 % at ff_1v98_85 (chirp bench)}} {chirp_linearity {; by the circuit too, 0.975 % at worst at tt_1v80_27 (chirp bench)}}}

test chirp-records-garbled {a deviation that is not a number fails} -body {
    set path [file join [temporaryDirectory] chirp_circuit.csv]
    set channel [open $path w]
    puts $channel "# record\ncorner,rise_dev_pct,fall_dev_pct,dev_pct\nff_1v98_85,none,none,none"
    close $channel
    datasheet::chirp_records $path
} -cleanup {
    file delete $path
} -returnCodes error -match glob -result {*'none' is not a number*}

test circuit-status-text {the circuit's words follow the row's status} -body {
    datasheet::status_text [dict create name loop_bandwidth status met stretch 0] [dict create loop_bandwidth " on the model; missed"]
} -result {met on the model; missed}

test step-records-garbled {a margin that is not a number fails} -body {
    set path [file join [temporaryDirectory] step_margin.csv]
    set channel [open $path w]
    puts $channel "# record\ncorner,ref_offset_hz,crossover_mhz,margin_deg,peaking_db,bandwidth_mhz\ntt_1v80_27,5850000.0,9.19,none,1.47,14.89"
    close $channel
    datasheet::step_records $path
} -returnCodes error -match glob -result {*'none' is not a number*}

test agreement-status {the largest model lock difference against its bound, corners without both figures left out} -body {
    set pairs {{tt_1v80_27 386.54 388.76} {ss_1v62_85 "" 402.05} {ff_1v98_85 455.24 337.79}}
    list [datasheet::agreement_status $pairs 15] [datasheet::agreement_status [lrange $pairs 0 1] 15] [datasheet::agreement_status [lrange $pairs 1 1] 15]
} -result {{; missed in the model bench's lock against the wake bench's, 25.8 % at ff_1v98_85} {; met in the model bench's lock against the wake bench's, 0.6 % at tt_1v80_27} {}}

test open-rows {every row that is not met, with its pending reason or the lack of one} -body {
    datasheet::open_rows [lmap row $rows {dict set row config loop}] [dict create loop:spec:loop_bandwidth "the model is not built yet"]
} -result "- ``bias_startup_margin`` missed: it is not on the pending list.\n- ``loop_bandwidth`` has no figure: the model is not built yet.\n- ``input_noise`` was not run: it is not on the pending list."

test pending-garbled {a pending line without a reason fails} -body {
    set path [file join [temporaryDirectory] pending]
    datasheet::write_file $path "loop:spec:lock\n"
    datasheet::pending $path
} -returnCodes error -match glob -result {*cannot read 'loop:spec:lock'*}

test fill-template {each name is filled, and one that nothing fills or that the template lacks fails} -body {
    list [datasheet::fill "a @x@ b @y@" {x 1 y 2}] \
        [catch {datasheet::fill "a @x@ b @z@" {x 1}} message] $message \
        [catch {datasheet::fill "a @x@" {x 1 y 2}} message] $message
} -result {{a 1 b 2} 1 {datasheet: nothing fills @z@ of the template} 1 {datasheet: the template has no @y@}}

# run folders
set wake_runs [datasheet::run_folders $spec wake $corners]

test run-folders {wake runs corner by corner, with their conditions} -body {
    lmap entry $wake_runs {lrange $entry 1 2}
} -result {{tt_1v80_27 ref_offset_-5000000.0} {tt_1v80_27 ref_offset_5000000.0} {ss_1v62_m40 ref_offset_5000000.0}}

test run-figures {figures from the deck's log and the post script's, empty where the run printed none} -body {
    list [datasheet::run_figures [lindex $wake_runs 0 0] {lock_ns supply_ma data_rows}] \
        [datasheet::run_figures [lindex $wake_runs 2 0] {lock_ns supply_ma}]
} -result {{lock_ns 348.87 supply_ma 5.88 data_rows 71083} {lock_ns {} supply_ma 5.31}}

test run-figures-garbled {a figure that is no number fails} -body {
    datasheet::run_figures [file join $garbled wake tt_1v80_27] {lock_ns supply_ma}
} -returnCodes error -match glob -result {*lock_ns is '3x4'*}

test run-figures-no-log {a folder without a log fails} -body {
    datasheet::run_figures [file join $spec model] {lock_ns}
} -returnCodes error -match glob -result {*holds no log*}

test worst-run-both-orders {the slowest lock and the least margin, the runs in either order, a run without the figure skipped} -body {
    list [lindex [datasheet::worst_run $wake_runs lock_ns max] 2] [lindex [datasheet::worst_run [lreverse $wake_runs] lock_ns max] 2] \
        [lindex [datasheet::worst_run $wake_runs bias_margin_ns min] 2] [lindex [datasheet::worst_run [lreverse $wake_runs] bias_margin_ns min] 2]
} -result {ref_offset_-5000000.0 ref_offset_-5000000.0 ref_offset_5000000.0 ref_offset_5000000.0}

test wake-table {a run that gave no lock says so, offsets in MHz} -body {
    set text [datasheet::wake_table $wake_runs]
    list [regexp {   \* - ss_1v62_m40\n     - \+5 MHz\n     - no figure\n} $text] [regexp {     - 348.9 ns\n     - 31.6 ns\n     - 226.5 ps\n     - 110.0 mV\n     - -12.3 ps\n     - 5.88 mA\n} $text]
} -result {1 1}

test wake-aims {the range of each figure over the runs that give it} -body {
    datasheet::wake_aims $wake_runs
} -result {Over these runs the reset width is 209.2 to 226.5 ps against the planned 150 to 250 ps, the line skew is -23.9 to -12.3 ps against the 10 ps aim, the VTUNE ripple is 33.5 to 110.0 mV against the 20 mV aim and the bias start-up margin is 29.1 to 31.6 ns against the 15 ns aim.}

test views {the view of each bench from the cells that signoff gave it, and the model's by name} -body {
    list [datasheet::view $spec wake] [datasheet::view $spec pump] [datasheet::view $spec noise] [datasheet::view $spec model] [datasheet::view $spec stability]
} -result {{extracted core, fingers merged} {extracted core} schematic model {}}

# plots, through gnuplot
test title-lines {a long title breaks between words, and gnuplot sees its breaks and quotes escaped} -body {
    list [datasheet::wrapped "one two three four" 9] [datasheet::quoted "a \"b\"\nc"]
} -result [list "one two\nthree\nfour" {"a \"b\"\nc"}]

test pump-plot {a png from the samples of the pump bench} -body {
    set samples [lmap folder [lsort [glob -directory [file join $spec pump] *]] {list $folder tt_1v80_27 sample}]
    set path [file join [temporaryDirectory] pump.png]
    datasheet::pump_plot $samples "pump" $path [temporaryDirectory]
    set text [slurp [file join [temporaryDirectory] pump_dn.dat]]
    list [png $path] [regexp {^0.500 2.0000\n} [slurp [file join [temporaryDirectory] pump_up.dat]]] [regexp {\n\n1.300 4.0000\n} $text]
} -result {1 1 1}

test same-figures {a rerun whose samples print the figures of the run passes, another fails} -body {
    set samples [lmap folder [lsort [glob -directory [file join $spec pump] *]] {list $folder tt_1v80_27 sample}]
    set other [file join [temporaryDirectory] rerun]
    foreach sample $samples {
        file mkdir [file join $other [file tail [lindex $sample 0]]]
        datasheet::write_file [file join $other [file tail [lindex $sample 0]] run.log] "net_ua = 5.0\n"
    }
    datasheet::same_figures $samples $other net_ua
    datasheet::write_file [file join $other tt_1v80_27_sample_2 run.log] "net_ua = 5.01\n"
    datasheet::same_figures $samples $other net_ua
} -returnCodes error -match glob -result {*net_ua is '5.0' in *tt_1v80_27_sample_2 and '5.01' in*}

test pump-plot-short {a pump record without its 27 points fails} -body {
    datasheet::pump_plot [list [list [file join $garbled pump tt_1v80_27_sample_1] tt_1v80_27 sample_1]] "pump" \
        [file join [temporaryDirectory] short.png] [temporaryDirectory]
} -returnCodes error -match glob -result {*holds 26 points, not 27*}

test gnuplot-missing {without gnuplot a plot fails} -body {
    set saved $::env(PATH)
    set ::env(PATH) [temporaryDirectory]
    array unset ::auto_execs
    set code [catch {datasheet::gnuplot "plot x" [file join [temporaryDirectory] none.png] [temporaryDirectory]} message]
    set ::env(PATH) $saved
    array unset ::auto_execs
    list $code $message
} -result {1 {datasheet: gnuplot is not installed}}

test gnuplot-empty-home {a plot is made where HOME is set but empty} -body {
    set saved [array get ::env HOME]
    set ::env(HOME) ""
    set code [catch {datasheet::gnuplot "plot x" [file join [temporaryDirectory] home.png] [temporaryDirectory]} message]
    array unset ::env HOME
    array set ::env $saved
    list $code [png [file join [temporaryDirectory] home.png]]
} -result {0 1}

test gnuplot-error {a script that gnuplot refuses fails} -body {
    datasheet::gnuplot "plot nothing_at_all(x)" [file join [temporaryDirectory] refused.png] [temporaryDirectory]
} -returnCodes error -match glob -result {*undefined function*}

test model-plots {loop gain and chirp from the files of the model bench} -body {
    set folder [file join $spec model tt_1v80_27]
    datasheet::loop_gain_plot $folder "loop gain" [file join [temporaryDirectory] gain.png] [temporaryDirectory]
    datasheet::chirp_plot $folder "chirp" [file join [temporaryDirectory] chirp.png] [temporaryDirectory]
    list [png [file join [temporaryDirectory] gain.png]] [png [file join [temporaryDirectory] chirp.png]]
} -result {1 1}

test model-plots-missing {a model run without its loop gain fails} -body {
    datasheet::loop_gain_plot [file join $spec model ss_1v62_m40] "loop gain" [file join [temporaryDirectory] none.png] [temporaryDirectory]
} -returnCodes error -match glob -result {*cannot read*loop_gain_low.txt*}

# a lock from above with a 40 ns time constant, as in the waveform tests, on a 50 ps grid
test lock-plot {the period means of the lock plot lie on the decay} -body {
    set pi [expr {acos(-1)}]
    set fref 461.25e6
    set target [waveform::tune_target $fref]
    set lines [list "time v(ref) v(pd) v(vtune)"]
    for {set k 0} {$k <= 12000} {incr k} {
        set t [expr {$k * 50e-12}]
        set offset [expr {$t < 70e-9 ? 0.1 : 0.1 * exp(-($t - 70e-9) / 40e-9)}]
        lappend lines [format "%.6e %.6f %.1f %.6f" $t [expr {0.9 + 0.9 * sin(2 * $pi * $fref * $t)}] \
            [expr {$t < 20e-9 ? 1.8 : 0.0}] [expr {$target + $offset}]]
    }
    set folder [file join [temporaryDirectory] wake]
    file mkdir $folder
    datasheet::write_file [file join $folder wake_lock.txt] "[join $lines \n]\n"
    set path [file join [temporaryDirectory] lock.png]
    datasheet::lock_plot $folder 1.8 "lock" $path [temporaryDirectory]

    # the mean of the period that ends nearest 150 ns after release
    set best ""
    foreach line [split [string trim [slurp [file join [temporaryDirectory] averages.dat]]] \n] {
        lassign $line t mean difference
        if {$best eq "" || abs($t - 150) < abs([lindex $best 0] - 150)} {
            set best $line
        }
    }
    lassign $best t mean difference
    set expected [expr {100 * exp(-($t + 20 - 70 - 1.084) / 40)}]
    list [png $path] [near $difference $expected 0.3]
} -result {1 1}

cleanupTests
