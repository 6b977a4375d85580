source [file join [file dirname [info script]] wake_figures.tcl]
source [file join [file dirname [info script]] model_figures.tcl]
source [file join [file dirname [info script]] csv.tcl]

namespace eval datasheet {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable typical tt_1v80_27
    variable table_header "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |"
    variable values_header "row,where,value,unit,netlist"

    # benches that simulate no netlist of the macro's circuit
    variable command_views {
        model model
        agreement "model against extracted core"
        seq "RTL in Icarus"
        flow "routed sequencer layout"
    }

    # wake figures for information: heading and unit
    variable wake_columns {
        lock_ns {Lock ns}
        bias_margin_ns {"Bias margin" ns}
        reset_ps {"Reset width" ps}
        ripple_mv {"VTUNE ripple" mV}
        skew_ps {"Line skew" ps}
        supply_ma {"Supply current" mA}
        record_ns {Record ns}
        data_rows {"Data rows" ""}
    }

    # aims of the plan for figures that no row holds
    variable aims {
        reset_ps {"reset width" ps "the planned 150 to 250 ps"}
        skew_ps {"line skew" ps "the 10 ps aim"}
        ripple_mv {"VTUNE ripple" mV "the 20 mV aim"}
        bias_margin_ns {"bias start-up margin" ns "the 15 ns aim"}
    }
}

# a plain decimal number, as ngspice and signoff print them; nan and inf are none
proc datasheet::number {text} {
    return [regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text]
}

# lines of a text file, without the carriage returns of csv files
proc datasheet::read_lines {path} {
    if {![file readable $path]} {
        error "datasheet: cannot read $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return [lmap line [split [string trimright $text \n] \n] {string trimright $line \r}]
}

proc datasheet::csv_fields {line} {
    set fields {}
    set field ""
    set quoted 0
    set length [string length $line]
    for {set i 0} {$i < $length} {incr i} {
        set c [string index $line $i]
        if {$quoted} {
            if {$c ne "\""} {
                append field $c
            } elseif {[string index $line [expr {$i + 1}]] eq "\""} {
                append field \"
                incr i
            } else {
                set quoted 0
            }
        } elseif {$c eq "\""} {
            set quoted 1
        } elseif {$c eq ","} {
            lappend fields $field
            set field ""
        } else {
            append field $c
        }
    }
    if {$quoted} {
        error "datasheet: unclosed quote in '$line'"
    }
    lappend fields $field
    return $fields
}

# the [[kind]] tables of a limits file, each a dict; strings lose their quotes, other values stay as written
proc datasheet::toml_tables {path kind} {
    set tables {}
    set inside 0
    set number 0
    foreach line [read_lines $path] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {[string index $line 0] eq "\["} {
            if {$inside} {
                lappend tables $table
            }
            set inside [expr {$line eq "\[\[$kind\]\]"}]
            set table [dict create]
            continue
        }
        if {![regexp {^([A-Za-z_][\w-]*)\s*=\s*(.+)$} $line -> key value]} {
            error "datasheet: $path line $number: cannot read '$line'"
        }
        if {[string index $value 0] eq "\""} {
            if {![regexp {^"((?:[^"\\]|\\.)*)"$} $value -> value]} {
                error "datasheet: $path line $number: cannot read the string of '$line'"
            }
            set value [string map {\\\" \" \\\\ \\} $value]
        }
        if {$inside} {
            dict set table $key $value
        }
    }
    if {$inside} {
        lappend tables $table
    }
    return $tables
}

# rows of a limits file in their order: name, figure, bench, bound (min, max or none), about and stretch
proc datasheet::limits {path {required 1}} {
    set rows {}
    foreach table [toml_tables $path spec] {
        if {![dict exists $table name]} {
            error "datasheet: $path has a row without a name"
        }
        set row [dict create name [dict get $table name] figure "" min "" max "" unit "" about "" stretch false]
        foreach key {figure min max unit about stretch} {
            if {[dict exists $table $key]} {
                dict set row $key [dict get $table $key]
            }
        }
        foreach key {min max} {
            if {[dict get $row $key] ne "" && ![number [dict get $row $key]]} {
                error "datasheet: $path: row [dict get $row name] has $key '[dict get $row $key]'"
            }
        }
        set bound none
        if {[dict get $row max] ne ""} {
            set bound max
        } elseif {[dict get $row min] ne ""} {
            set bound min
        }
        dict set row bound $bound
        dict set row bench [lindex [split [dict get $row figure] .] 0]
        dict set row stretch [expr {[dict get $row stretch] eq "true"}]
        lappend rows $row
    }
    if {$required && [llength $rows] == 0} {
        error "datasheet: $path holds no rows"
    }
    return $rows
}

proc datasheet::corners {path} {
    set corners {}
    foreach table [toml_tables $path corner] {
        foreach key {name process vdd temp} {
            if {![dict exists $table $key]} {
                error "datasheet: $path has a corner without $key"
            }
        }
        lappend corners $table
    }
    return $corners
}

proc datasheet::table_cells {line} {
    if {![regexp {^\| (.*) \|$} $line -> inner]} {
        return {}
    }
    set inner [string map [list "\\|" \x01] $inner]
    set inner [string map [list " | " \x02] $inner]
    return [lmap cell [split $inner \x02] {string map [list \x01 |] [string trim $cell]}]
}

# the lines of signoff's table.md: about, limit, worst, unit, where, status and stretch
proc datasheet::spec_table {path} {
    variable table_header
    set lines [read_lines $path]
    if {[lindex $lines 0] ne $table_header || ![regexp {^(\|---)+\|$} [lindex $lines 1]]} {
        error "datasheet: $path has no table header"
    }
    set entries {}
    set number 2
    foreach line [lrange $lines 2 end] {
        incr number
        set cells [table_cells $line]
        if {[llength $cells] != 8} {
            error "datasheet: $path line $number has [llength $cells] cells, not 8"
        }
        lassign $cells about limit worst unit where least greatest status
        if {![regexp {^(met|missed|measured|not measured)( on the schematic)?( \(stretch\))?$} $status -> word - stretch]} {
            error "datasheet: $path line $number: unknown status '$status'"
        }
        if {$word eq "not measured"} {
            if {$worst ne "" || $where ne ""} {
                error "datasheet: $path line $number is not measured but gives a figure"
            }
        } elseif {![number $worst] || $where eq ""} {
            error "datasheet: $path line $number: '$worst' at '$where' is no figure"
        }
        lappend entries [dict create about $about limit $limit worst $worst unit $unit where $where \
            status $word stretch [expr {$stretch ne ""}]]
    }
    return $entries
}

# the lines of signoff's values.csv: row, where, value and unit
proc datasheet::values {path} {
    variable values_header
    set lines [read_lines $path]
    if {[lindex $lines 0] ne $values_header} {
        error "datasheet: $path has no header '$values_header'"
    }
    set entries {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [csv_fields $line]
        if {[llength $fields] != 5} {
            error "datasheet: $path line $number has [llength $fields] fields, not 5"
        }
        lassign $fields row where value unit
        if {![number $value]} {
            error "datasheet: $path line $number: '$value' is not a number"
        }
        lappend entries [dict create row $row where $where value $value unit $unit]
    }
    return $entries
}

# the corner of a where of signoff: its first word
proc datasheet::corner_of {where} {
    return [lindex [split $where " ,"] 0]
}

# signoff's run folder of a where without samples
proc datasheet::folder_of {where} {
    return [regsub -all {[^\w.+-]} $where _]
}

# worse of two figures of a row: the larger under a max, the smaller under a min
proc datasheet::worse {bound a b} {
    if {$bound eq "min"} {
        return [expr {$b < $a ? $b : $a}]
    }
    return [expr {$b > $a ? $b : $a}]
}

# figures of a row at one corner, reduced to the worst, or empty where there is none
proc datasheet::worst_at {values row corner} {
    set found ""
    foreach entry $values {
        if {[dict get $entry row] ne [dict get $row name] || [corner_of [dict get $entry where]] ne $corner} {
            continue
        }
        set value [dict get $entry value]
        set found [expr {$found eq "" ? $value : [worse [dict get $row bound] $found $value]}]
    }
    return $found
}

# every row of a limits file with its line of table.md and its typical figure
proc datasheet::rows {limits table values} {
    variable typical
    set result {}
    foreach row $limits {
        set key [expr {[dict get $row about] ne "" ? [dict get $row about] : [dict get $row name]}]
        set lines [lmap entry $table {expr {[dict get $entry about] eq $key ? $entry : [continue]}}]
        if {[llength $lines] > 1} {
            error "datasheet: row [dict get $row name] stands [llength $lines] times in the table"
        }
        if {[llength $lines] == 0} {
            dict set row status "not run"
            dict set row worst ""
            dict set row where ""
        } else {
            set line [lindex $lines 0]
            foreach key {status worst where} {
                dict set row $key [dict get $line $key]
            }
        }
        dict set row typical [worst_at $values $row $typical]
        set count [llength [lmap entry $values {expr {[dict get $entry row] eq [dict get $row name] ? 1 : [continue]}}]]
        if {($count > 0) != ([dict get $row worst] ne "")} {
            error "datasheet: row [dict get $row name] has [dict get $row status] in the table and $count values"
        }
        lappend result $row
    }
    foreach entry $table {
        if {[lsearch -exact [lmap row $limits {expr {[dict get $row about] ne "" ? [dict get $row about] : [dict get $row name]}}] [dict get $entry about]] < 0} {
            error "datasheet: the table's row '[dict get $entry about]' is in no limits file"
        }
    }
    return $result
}

# run folders of a bench as {folder corner condition}, corner by corner
proc datasheet::run_folders {spec bench corners} {
    set found {}
    foreach corner $corners {
        set name [dict get $corner name]
        foreach folder [lsort -dictionary [glob -nocomplain -types d -directory [file join $spec $bench] $name*]] {
            set rest [string range [file tail $folder] [string length $name] end]
            if {$rest eq ""} {
                lappend found [list $folder $name ""]
            } elseif {[string index $rest 0] eq "_"} {
                lappend found [list $folder $name [string range $rest 1 end]]
            }
        }
    }
    return $found
}

# the last value printed as "name = number" in a run folder's logs, for each of names; empty where none was printed
proc datasheet::run_figures {folder names} {
    set logs {}
    foreach log {run.log post.log command.log} {
        if {[file exists [file join $folder $log]]} {
            lappend logs [file join $folder $log]
        }
    }
    if {[llength $logs] == 0} {
        error "datasheet: $folder holds no log"
    }
    set figures [dict create]
    foreach name $names {
        dict set figures $name ""
    }
    foreach log $logs {
        foreach line [read_lines $log] {
            if {![regexp {^\s*(\w+)\s*=\s*(\S+)\s*$} $line -> name value] || ![dict exists $figures $name]} {
                continue
            }
            if {![number $value]} {
                error "datasheet: $log: $name is '$value'"
            }
            dict set figures $name $value
        }
    }
    return $figures
}

# the folder among runs whose figure is worst under bound, or empty where none has the figure
proc datasheet::worst_run {runs name bound} {
    set best ""
    set worst ""
    foreach run $runs {
        set value [dict get [run_figures [lindex $run 0] [list $name]] $name]
        if {$value eq ""} {
            continue
        }
        if {$worst eq "" || [worse $bound $worst $value] != $worst} {
            set worst $value
            set best $run
        }
    }
    return $best
}

# netlist view of a bench: the command benches by name, the decks from the cells that signoff gave them
proc datasheet::view {spec bench} {
    variable command_views
    if {[dict exists $command_views $bench]} {
        return [dict get $command_views $bench]
    }
    set folders [lsort -dictionary [glob -nocomplain -types d -directory [file join $spec $bench] *]]
    if {[llength $folders] == 0} {
        return ""
    }
    set netlist [file join [lindex $folders 0] cells.spice]
    set lines [read_lines $netlist]
    if {[lindex $lines 0] ne "* The cells of bench $bench"} {
        error "datasheet: $netlist is no netlist of bench $bench"
    }
    foreach line $lines {
        if {[regexp {^\* \w+, extracted by the project$} $line]} {
            return "extracted core, fingers merged"
        }
        if {[regexp {^\* \w+, extracted by } $line]} {
            return "extracted core"
        }
    }
    return schematic
}

# a figure at about four significant digits, with its unit
proc datasheet::figure {value unit} {
    if {$value eq ""} {
        return ""
    }
    if {$unit eq "" && $value == round($value)} {
        return [format %d [expr {round($value)}]]
    }
    set decimals 1
    if {$value != 0} {
        set decimals [expr {max(1, min(3, 2 - int(floor(log10(abs($value))))))}]
    }
    return [string trim "[format %.${decimals}f $value] $unit"]
}

proc datasheet::limit_text {row} {
    set unit [dict get $row unit]
    set parts {}
    if {[dict get $row min] ne ""} {
        lappend parts [string trim "at least [dict get $row min] $unit"]
    }
    if {[dict get $row max] ne ""} {
        lappend parts [string trim "at most [dict get $row max] $unit"]
    }
    if {[llength $parts] == 0} {
        return "none"
    }
    return [join $parts ", "]
}

# the condition of a run as printed: reference offset in MHz, samples counted
proc datasheet::condition_text {condition} {
    if {[regexp {^\w+sigma of ([0-9]+) samples$} $condition -> count]} {
        return "$count samples"
    }
    # offset, start phase and temperature, as signoff writes them in a where or a run folder's name
    set parts {}
    set rest $condition
    while {[regexp {^(ref_offset|start_phase|temp)[_=]([-+0-9.eE]+)(?:[_ ]+(.*))?$} $rest -> name value rest]} {
        switch -- $name {
            ref_offset {lappend parts [format "%+g MHz" [expr {$value / 1e6}]]}
            start_phase {lappend parts "phase [format %g $value]"}
            temp {lappend parts "[format %g $value] C"}
        }
    }
    if {$rest eq "" && [llength $parts] > 0} {
        return [join $parts ", "]
    }
    return [string map {_ " "} $condition]
}

proc datasheet::where_text {where} {
    set corner [corner_of $where]
    set rest [string trim [string range $where [string length $corner] end] " ,"]
    if {$rest eq ""} {
        return $corner
    }
    return "$corner, [condition_text $rest]"
}

proc datasheet::list_table {widths header rows} {
    set lines [list ".. list-table::" "   :header-rows: 1" "   :widths: $widths" ""]
    foreach row [linsert $rows 0 $header] {
        set lead "   * -"
        foreach cell $row {
            lappend lines [string trimright "$lead $cell"]
            set lead "     -"
        }
    }
    return [join $lines \n]
}

proc datasheet::status_text {row {circuit {}}} {
    set status [dict get $row status]
    if {$status eq "not measured"} {
        set status "no figure"
    }
    if {[dict get $row stretch]} {
        append status " (stretch)"
    }
    set name [dict get $row name]
    if {[dict exists $circuit $name]} {
        append status [dict get $circuit $name]
    }
    return $status
}

# the step bench's record of the locked loop on transistors: {corner column value ...} for each run, from
# runs/step_margin.csv
proc datasheet::step_records {path} {
    set records {}
    foreach fields [csv::records $path corner,ref_offset_hz,crossover_mhz,margin_deg,peaking_db,bandwidth_mhz] {
        lassign $fields corner offset crossover margin peaking bandwidth
        foreach value [list $margin $bandwidth] {
            if {![string is double -strict $value]} {
                error "datasheet: $path: '$value' is not a number"
            }
        }
        lappend records [dict create corner $corner offset $offset margin_deg $margin bandwidth_mhz $bandwidth]
    }
    if {[llength $records] == 0} {
        error "datasheet: $path holds no runs"
    }
    return $records
}

# the chirp bench's record of the locked loop on transistors: {corner dev_pct value} for each run, from
# runs/chirp_circuit.csv
proc datasheet::chirp_records {path} {
    set records {}
    foreach fields [csv::records $path corner,rise_dev_pct,fall_dev_pct,dev_pct] {
        lassign $fields corner rising falling deviation
        if {![string is double -strict $deviation]} {
            error "datasheet: $path: '$deviation' is not a number"
        }
        lappend records [dict create corner $corner dev_pct $deviation]
    }
    if {[llength $records] == 0} {
        error "datasheet: $path holds no runs"
    }
    return $records
}

# words for the status of the model's rows that a bench also reads on transistors: the corners where the circuit
# misses the row's bound, each at its worst figure, or its worst figure where it meets it everywhere. columns maps
# a row's name to the record's column, unit and format.
proc datasheet::circuit_status {rows records source columns} {
    set result [dict create]
    foreach row $rows {
        set name [dict get $row name]
        if {![dict exists $columns $name]} {
            continue
        }
        set min [expr {[dict exists $row min] ? [dict get $row min] : ""}]
        set max [expr {[dict exists $row max] ? [dict get $row max] : ""}]
        if {$min ne ""} {
            set sign 1.0
            set bound $min
        } elseif {$max ne ""} {
            set sign -1.0
            set bound $max
        } else {
            continue
        }
        lassign [dict get $columns $name] column unit shown
        if {$shown eq ""} {
            set shown %.2f
        }
        # the worst figure of each corner, lowest for a minimum and highest for a maximum
        set worst [dict create]
        foreach record $records {
            set corner [dict get $record corner]
            set value [dict get $record $column]
            if {![dict exists $worst $corner] || $sign * $value < $sign * [dict get $worst $corner]} {
                dict set worst $corner $value
            }
        }
        set missed {}
        set lowest ""
        dict for {corner value} $worst {
            if {$sign * $value < $sign * $bound} {
                lappend missed "[format $shown $value] $unit at $corner"
            }
            if {$lowest eq "" || $sign * $value < $sign * [lindex $lowest 0]} {
                set lowest [list $value $corner]
            }
        }
        if {[llength $missed] > 0} {
            dict set result $name " on the model; missed by the circuit, [join $missed {, }] ($source)"
        } else {
            dict set result $name [format "; by the circuit too, $shown %s at worst at %s (%s)" [lindex $lowest 0] $unit [lindex $lowest 1] $source]
        }
    }
    return $result
}

proc datasheet::results_table {rows {circuit {}}} {
    variable typical
    set lines {}
    foreach row $rows {
        set worst [figure [dict get $row worst] [dict get $row unit]]
        set where [where_text [dict get $row where]]
        set typical_figure [figure [dict get $row typical] [dict get $row unit]]
        if {$worst eq ""} {
            set worst "no figure yet"
            set where ""
        } elseif {$typical_figure eq ""} {
            set typical_figure "not run at $typical"
        }
        lappend lines [list "``[dict get $row name]``" [dict get $row about] [limit_text $row] \
            $typical_figure $worst $where [dict get $row view] [status_text $row $circuit]]
    }
    return [list_table "12 30 10 9 9 12 10 8" {Row Description Limit Typical Worst "Worst at" View Status} $lines]
}

# rows that are not met, each with its reason from the pending list
proc datasheet::open_rows {rows pending} {
    set lines {}
    foreach row $rows {
        if {[dict get $row status] in {met measured}} {
            continue
        }
        set key "[dict get $row config]:spec:[dict get $row name]"
        set reason "it is not on the pending list"
        if {[dict exists $pending $key]} {
            set reason [dict get $pending $key]
        } elseif {[dict get $row stretch]} {
            set reason "a stretch row, which gates nothing"
        }
        set status [dict get $row status]
        if {$status eq "not measured"} {
            set status "has no figure"
        } elseif {$status eq "not run"} {
            set status "was not run"
        }
        lappend lines "- ``[dict get $row name]`` $status: $reason."
    }
    if {[llength $lines] == 0} {
        return "Every row is met."
    }
    return [join $lines \n]
}

# the pending list: key, then the reason
proc datasheet::pending {path} {
    set pending [dict create]
    foreach line [read_lines $path] {
        if {[string trim $line] eq ""} {
            continue
        }
        if {![regexp {^(\S+)\s+(\S.*)$} $line -> key reason]} {
            error "datasheet: $path: cannot read '$line'"
        }
        dict set pending $key $reason
    }
    return $pending
}

proc datasheet::corners_table {corners} {
    set lines {}
    foreach corner $corners {
        set passives typical
        if {[dict exists $corner res]} {
            set passives [dict get $corner res]
        }
        lappend lines [list [dict get $corner name] [dict get $corner process] \
            "[format %.2f [dict get $corner vdd]] V" "[dict get $corner temp] C" $passives]
    }
    return [list_table "20 15 15 15 20" {Corner Process Supply Temperature "Resistors and capacitors"} $lines]
}

# figures of every wake run, for information
proc datasheet::wake_table {runs} {
    variable wake_columns
    set lines {}
    foreach run $runs {
        lassign $run folder corner condition
        set figures [run_figures $folder [dict keys $wake_columns]]
        set line [list $corner [condition_text $condition]]
        dict for {name column} $wake_columns {
            set value [dict get $figures $name]
            lappend line [expr {$value eq "" ? "no figure" : [figure $value [lindex $column 1]]}]
        }
        lappend lines $line
    }
    if {[llength $lines] == 0} {
        return "This run holds no wake run."
    }
    set header [concat Corner Offset [lmap column [dict values $wake_columns] {lindex $column 0}]]
    return [list_table "14 9 10 10 10 10 10 10 9 8" $header $lines]
}

# the model's lock at -5 MHz from the model bench against the wake run of the same corner and offset, in % of
# the transistors' figure; no row reads it
# the wake bench's and the model bench's lock at -5 MHz, corner by corner: {corner transistor_ns model_ns}, ""
# where a run gave no figure
proc datasheet::model_lock_pairs {runs model_spec corners} {
    set pairs {}
    foreach corner $corners {
        set name [dict get $corner name]
        set transistor ""
        foreach run $runs {
            lassign $run folder where condition
            if {$where eq $name && [regexp {^ref_offset[_=]([-+0-9.eE]+)$} $condition -> offset] && $offset == -5e6} {
                set transistor [dict get [run_figures $folder lock_ns] lock_ns]
            }
        }
        set folder [file join $model_spec model $name]
        set model ""
        if {[file isdirectory $folder]} {
            set model [dict get [run_figures $folder model_lock_ns] model_lock_ns]
        }
        lappend pairs [list $name $transistor $model]
    }
    return $pairs
}

proc datasheet::model_lock_table {runs model_spec corners} {
    set lines {}
    foreach pair [model_lock_pairs $runs $model_spec $corners] {
        lassign $pair name transistor model
        if {$transistor eq "" || $model eq ""} {
            lappend lines [list $name [expr {$transistor eq "" ? "no figure" : [figure $transistor ns]}] \
                [expr {$model eq "" ? "no figure" : [figure $model ns]}] "none"]
            continue
        }
        lappend lines [list $name [figure $transistor ns] [figure $model ns] \
            [format "%.1f %%" [expr {100.0 * ($model - $transistor) / $transistor}]]]
    }
    return [list_table "25 25 25 25" {Corner Transistors Model Difference} $lines]
}

# words for model_agreement from the same comparison: the largest difference and whether it passes the bound
proc datasheet::agreement_status {pairs bound} {
    set worst ""
    foreach pair $pairs {
        lassign $pair name transistor model
        if {$transistor eq "" || $model eq ""} {
            continue
        }
        set error [expr {100.0 * abs($model - $transistor) / $transistor}]
        if {$worst eq "" || $error > [lindex $worst 0]} {
            set worst [list $error $name]
        }
    }
    if {$worst eq ""} {
        return ""
    }
    set verdict [expr {[lindex $worst 0] > $bound ? "missed" : "met"}]
    return [format "; %s in the model bench's lock against the wake bench's, %.1f %% at %s" $verdict {*}$worst]
}

# range of each figure over the wake runs against its aim
proc datasheet::wake_aims {runs} {
    variable aims
    set parts {}
    dict for {name aim} $aims {
        lassign $aim words unit against
        set values {}
        foreach run $runs {
            set value [dict get [run_figures [lindex $run 0] [list $name]] $name]
            if {$value ne ""} {
                lappend values $value
            }
        }
        if {[llength $values] == 0} {
            lappend parts "no run gives the $words"
            continue
        }
        set values [lsort -real $values]
        set low [figure [lindex $values 0] ""]
        set high [figure [lindex $values end] $unit]
        lappend parts "the $words is $low to $high against $against"
    }
    if {[llength $runs] == 0} {
        return ""
    }
    return "Over these runs [join [lrange $parts 0 end-1] ", "] and [lindex $parts end]."
}

# a gnuplot string; a newline breaks the line
proc datasheet::quoted {text} {
    return "\"[string map [list \\ \\\\ \" \\\" \n \\n] $text]\""
}

# a title broken into lines of at most width characters
proc datasheet::wrapped {text {width 90}} {
    set lines {}
    set line ""
    foreach word [split $text " "] {
        if {$line ne "" && [string length "$line $word"] > $width} {
            lappend lines $line
            set line $word
        } elseif {$line eq ""} {
            set line $word
        } else {
            append line " " $word
        }
    }
    lappend lines $line
    return [join $lines \n]
}

proc datasheet::write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# runs a gnuplot script that writes png; any message from gnuplot fails
proc datasheet::gnuplot {script png work} {
    if {[auto_execok gnuplot] eq ""} {
        error "datasheet: gnuplot is not installed"
    }
    set path [file join $work [file rootname [file tail $png]].gp]
    file delete $png
    write_file $path "set terminal png size 800,560 font \",10\" noenhanced notruecolor\nset output [quoted $png]\n$script\nunset output\n"
    # the work folder is gnuplot's home, because gnuplot 6.0.2 crashes where HOME is set but empty,
    # and a user's .gnuplot would change the plots
    if {[catch {exec env HOME=[file normalize $work] gnuplot $path} message]} {
        file delete $png
        error "datasheet: gnuplot $path: $message"
    }
    if {![file exists $png] || [file size $png] == 0} {
        error "datasheet: gnuplot wrote no $png"
    }
}

# gnuplot settings of the lower panel: period means less the target against the 2 mv band of the lock rows
proc datasheet::band_panel {} {
    return {set xlabel "time after PD falls (ns)"
set ylabel "period mean less target (mV)"
set yrange [-10:10]
set object 1 rectangle from graph 0, first -2 to graph 1, first 2 fillcolor rgb "#e0e0e0" fillstyle solid noborder behind
set key inside top left}
}

# lines "time_ns mean deviation_mv" of {end mean} period means, time from release
proc datasheet::means_lines {pairs release target} {
    set lines {}
    foreach pair $pairs {
        lassign $pair end mean
        lappend lines [format "%.4f %.6f %.4f" [expr {($end - $release) * 1e9}] $mean [expr {($mean - $target) * 1e3}]]
    }
    return $lines
}

# vtune of a wake run against time from power-down release, with its period means against the target
proc datasheet::lock_plot {folder vdd title png work} {
    set table [waveform::read_table [file join $folder wake_lock.txt]]
    set state [wake::lock_state $table $vdd]
    set release [dict get $state release]
    set target [dict get $state target]

    set lines {}
    foreach t [waveform::column $table time] v [waveform::column $table v(vtune)] {
        lappend lines [format "%.4f %.6f" [expr {($t - $release) * 1e9}] $v]
    }
    write_file [file join $work vtune.dat] "[join $lines \n]\n"
    set lines [means_lines [dict get $state averages] $release $target]
    write_file [file join $work averages.dat] "[join $lines \n]\n"

    set locked [expr {([dict get $state locked] - $release) * 1e9}]
    set vtune [quoted [file join $work vtune.dat]]
    set averages [quoted [file join $work averages.dat]]
    gnuplot [subst {
set multiplot layout 2,1 title [quoted [wrapped $title]]
set grid
set xrange \[-20:*\]
set arrow 1 from $locked, graph 0 to $locked, graph 1 nohead dashtype 2 linecolor rgb "black"
set ylabel "VTUNE (V)"
set key below horizontal
plot $vtune using 1:2 with lines linecolor rgb "#7f9fcf" title "VTUNE", \\
     $averages using 1:2 with points pointtype 7 pointsize 0.4 linecolor rgb "#c03030" title "mean over each REF period", \\
     $target with lines dashtype 2 linecolor rgb "black" title "target"
[band_panel]
plot $averages using 1:3 with linespoints pointtype 7 pointsize 0.4 linecolor rgb "#c03030" title "within 2 mV from lock ([format %.1f $locked] ns)"
unset multiplot
}] $png $work
}

# period means of vtune of a wake run and of the model's lock at the same case, against time from release
proc datasheet::lock_model_plot {folder model vdd release title png work} {
    set state [wake::lock_state [waveform::read_table [file join $folder wake_lock.txt]] $vdd]
    set target [dict get $state target]
    set lines [means_lines [dict get $state averages] [dict get $state release] $target]
    write_file [file join $work transistor_means.dat] "[join $lines \n]\n"
    set last [lindex [split [lindex $lines end]] 0]
    set lines [means_lines [model::read_trace [file join $model model_lock.txt]] $release $target]
    write_file [file join $work model_means.dat] "[join $lines \n]\n"
    set transistor [quoted [file join $work transistor_means.dat]]
    set model [quoted [file join $work model_means.dat]]
    gnuplot [subst {
set multiplot layout 2,1 title [quoted [wrapped $title]]
set grid
set xrange \[-20:$last\]
set ylabel "VTUNE period mean (V)"
set key below horizontal
plot $transistor using 1:2 with lines linecolor rgb "#c03030" title "transistors, extracted core", \\
     $model using 1:2 with lines linecolor rgb "#3060c0" title "model", \\
     $target with lines dashtype 2 linecolor rgb "black" title "target"
[band_panel]
plot $transistor using 1:3 with lines linecolor rgb "#c03030" title "transistors", \\
     $model using 1:3 with lines linecolor rgb "#3060c0" title "model"
unset multiplot
}] $png $work
}

# net pump current against the output voltage, every sample in each state of the pump bench
proc datasheet::pump_plot {runs title png work} {
    set states {up 0 8 dn 9 17 both 18 26}
    foreach {state first last} $states {
        set blocks($state) {}
    }
    foreach run $runs {
        set path [file join [lindex $run 0] pump_net.txt]
        set table [waveform::read_table $path]
        set filt [waveform::column $table v(filt)]
        if {[llength $filt] != 27} {
            error "datasheet: $path holds [llength $filt] points, not 27"
        }
        set net [lmap x [waveform::column $table i(vx)] f [waveform::column $table i(vf)] {expr {($x + $f) * 1e6}}]
        foreach {state first last} $states {
            set block {}
            for {set i $first} {$i <= $last} {incr i} {
                lappend block [format "%.3f %.4f" [lindex $filt $i] [lindex $net $i]]
            }
            lappend blocks($state) [join $block \n]
        }
    }
    set plots {}
    foreach {state first last} $states colour {#c03030 #3050c0 #30a040} name {"UP" "DN" "UP and DN"} {
        set path [file join $work pump_$state.dat]
        write_file $path "[join $blocks($state) \n\n]\n"
        lappend plots "[quoted $path] using 1:2 with lines linecolor rgb \"$colour\" title \"$name\""
    }
    gnuplot [subst {
set title [quoted [wrapped $title]]
set grid
set xlabel "FILT (V)"
set ylabel "net pump current, main less assist (uA)"
set key outside right top vertical
plot [join $plots ", \\\n     "]
}] $png $work
}

# loop gain of the model at both ends of the tuning range
proc datasheet::loop_gain_plot {folder title png work} {
    set plots {}
    foreach end {low high} name {"VTUNE 0.5 V" "VTUNE 1.3 V"} colour {#c03030 #3050c0} {
        set table [waveform::read_table [file join $folder loop_gain_$end.txt]]
        set lines [lmap f [waveform::column $table frequency] g [waveform::column $table gain_db] p [waveform::column $table phase_deg] {
            format "%.6g %.4f %.3f" $f $g $p
        }]
        set path [file join $work loop_gain_$end.dat]
        write_file $path "[join $lines \n]\n"
        lappend plots [list [quoted $path] $colour $name]
    }
    set gain [join [lmap plot $plots {lassign $plot path colour name; string cat "$path using 1:2 with lines linecolor rgb \"$colour\" title \"$name\""}] ", "]
    set phase [join [lmap plot $plots {lassign $plot path colour name; string cat "$path using 1:3 with lines linecolor rgb \"$colour\" title \"$name\""}] ", "]
    gnuplot [subst {
set multiplot layout 2,1 title [quoted [wrapped $title]]
set grid
set logscale x
set format x "%.0s%cHz"
set ylabel "loop gain (dB)"
plot $gain
set xlabel "frequency"
set ylabel "phase (deg)"
plot $phase
unset multiplot
}] $png $work
}

# vtune of the model under the triangular chirp, and its deviation from a straight line
proc datasheet::chirp_plot {folder title png work} {
    set table [waveform::read_table [file join $folder chirp.txt]]
    set lines [lmap t [waveform::column $table time] v [waveform::column $table vtune] d [waveform::column $table deviation_pct] {
        format "%.6f %.6f %.5f" [expr {$t * 1e6}] $v $d
    }]
    set path [quoted [file join $work chirp.dat]]
    write_file [file join $work chirp.dat] "[join $lines \n]\n"
    gnuplot [subst {
set multiplot layout 2,1 title [quoted [wrapped $title]]
set grid
set key off
set ylabel "VTUNE (V)"
plot $path using 1:2 with lines linecolor rgb "#3050c0"
set xlabel "time (us)"
set ylabel "deviation (% of span)"
plot $path using 1:3 with lines linecolor rgb "#c03030"
unset multiplot
}] $png $work
}

# each run's figure must equal that of the folder of the same name under bench, which must exist
proc datasheet::same_figures {runs bench name} {
    foreach run $runs {
        set folder [lindex $run 0]
        set other [file join $bench [file tail $folder]]
        if {![file isdirectory $other]} {
            error "datasheet: the run has no [file tail $folder] beside $folder"
        }
        set mine [dict get [run_figures $folder [list $name]] $name]
        set theirs [dict get [run_figures $other [list $name]] $name]
        if {$mine eq "" || $theirs eq "" || $mine != $theirs} {
            error "datasheet: $name is '$mine' in $folder and '$theirs' in $other"
        }
    }
}

proc datasheet::find_row {rows name} {
    foreach row $rows {
        if {[dict get $row name] eq $name} {
            return $row
        }
    }
    error "datasheet: no row $name in the limits files"
}

proc datasheet::corner_vdd {corners name} {
    foreach corner $corners {
        if {[dict get $corner name] eq $name} {
            return [dict get $corner vdd]
        }
    }
    error "datasheet: no corner $name"
}

proc datasheet::figure_block {png caption} {
    return ".. figure:: [file tail $png]\n\n   $caption"
}

# fills each @name@ of the template; a name that the template lacks, or one that nothing fills, fails
proc datasheet::fill {template parts} {
    foreach name [lsort -unique [regexp -all -inline {@\w+@} $template]] {
        if {![dict exists $parts [string trim $name @]]} {
            error "datasheet: nothing fills $name of the template"
        }
    }
    set map {}
    dict for {name text} $parts {
        if {[string first @$name@ $template] < 0} {
            error "datasheet: the template has no @$name@"
        }
        lappend map @$name@ $text
    }
    return [string map $map $template]
}

# every row of each configuration's run, with the configuration, its spec folder and the view of its bench
proc datasheet::all_rows {root configurations} {
    set rows {}
    foreach configuration $configurations {
        if {![regexp {^(\w+)=(.+)$} $configuration -> name folder]} {
            error "datasheet: '$configuration' is not NAME=FOLDER"
        }
        set spec [file join $folder spec]
        set table [spec_table [file join $spec table.md]]
        set values [values [file join $spec values.csv]]
        # the specification's rows, then the configuration's own
        set limits [limits [file join $root signoff $name.limits.toml]]
        set own [file join $root signoff $name.toml]
        if {[file exists $own]} {
            lappend limits {*}[limits $own 0]
        }
        foreach row [rows $limits $table $values] {
            dict set row config $name
            dict set row spec $spec
            dict set row view [view $spec [dict get $row bench]]
            lappend rows $row
        }
    }
    return $rows
}

# curves and curves_run name another run whose pump samples the plot takes, where the run's own wrote no curve
proc datasheet::main {run output configurations {curves ""} {curves_run ""}} {
    variable root
    if {[string trim $run] eq ""} {
        error "datasheet: the run has no name"
    }
    if {[llength $configurations] == 0} {
        error "datasheet: no configuration is given"
    }
    set rows [all_rows $root $configurations]
    set first [lindex [split [lindex $configurations 0] =] 0]
    set corners [corners [file join $root signoff $first.limits.toml]]
    set pending [pending [file join $root signoff pending]]
    set made [clock format [file mtime [file join [dict get [lindex $rows 0] spec] table.md]] -format "%Y-%m-%d %H:%M UTC" -gmt 1]
    set work [file join $root build datasheet]
    file mkdir $work $output

    set circuit [circuit_status $rows [step_records [file join $root runs step_margin.csv]] \
        "step bench, runs/step_margin.csv" {loop_bandwidth {bandwidth_mhz MHz} loop_phase_margin {margin_deg deg}}]
    set circuit [dict merge $circuit [circuit_status $rows [chirp_records [file join $root runs chirp_circuit.csv]] \
        "chirp bench, runs/chirp_circuit.csv" {chirp_linearity {dev_pct % %.3f}}]]
    set agreement [find_row $rows model_agreement]
    set pairs [model_lock_pairs [run_folders [dict get [find_row $rows lock] spec] wake $corners] \
        [dict get [find_row $rows loop_bandwidth] spec] $corners]
    dict set circuit model_agreement [agreement_status $pairs [dict get $agreement max]]
    set parts [dict create run $run made $made results [results_table $rows $circuit] open [open_rows $rows $pending] \
        corners [corners_table $corners]]

    # wake runs and the slowest lock
    set lock [find_row $rows lock]
    set runs [run_folders [dict get $lock spec] wake $corners]
    dict set parts wake [wake_table $runs]
    dict set parts wake_aims [wake_aims $runs]
    set png [file join $output lock_transient.png]
    set slowest [worst_run $runs lock_ns max]
    if {$slowest eq ""} {
        file delete $png
        dict set parts lock_plot "No wake run of this run locked, so there is no lock transient."
    } else {
        lassign $slowest folder corner condition
        set where "$corner, [condition_text $condition]"
        lock_plot $folder [corner_vdd $corners $corner] "VTUNE after power-down release, $where: [dict get $lock view], $run" $png $work
        dict set parts lock_plot [figure_block $png "VTUNE after power-down release at $where, the slowest lock of the wake runs ([dict get $lock view], $run). The lower panel gives the mean of each reference period less the target, against the 2 mV band of the lock rows, and the vertical line marks the lock."]
    }

    # the model's lock beside the transistors' at the typical corner, in the case of the model bench's lock
    variable typical
    set png [file join $output lock_model.png]
    set transistor ""
    foreach entry $runs {
        lassign $entry folder corner condition
        if {$corner eq $typical && [regexp {^ref_offset[_=]([-+0-9.eE]+)$} $condition -> offset] && $offset == -5e6} {
            set transistor $folder
        }
    }
    set model [file join [dict get [find_row $rows loop_bandwidth] spec] model $typical]
    if {$transistor eq "" || ![file exists [file join $transistor wake_lock.txt]] || ![file exists [file join $model model_lock.txt]]} {
        file delete $png
        dict set parts lock_model_plot "This run holds no wake run or no model lock at $typical and -5 MHz, so the model's lock is not plotted."
    } else {
        set figures [dict merge [run_figures $model model_lock_ns] [run_figures $transistor lock_ns]]
        set title "VTUNE period means after power-down release, $typical, -5 MHz, start phase 0.375: extracted core and model, $run"
        lock_model_plot $transistor $model [corner_vdd $corners $typical] 20.025e-9 $title $png $work
        dict set parts lock_model_plot [figure_block $png "Mean of VTUNE over each reference period after power-down release at $typical, -5 MHz and start phase 0.375, on the transistors (extracted core, fingers merged) and on the model from the same run's block runs, which lock at [dict get $figures lock_ns] and [dict get $figures model_lock_ns] ns ($run). The lower panel gives each mean less the target against the 2 mV band of the lock rows."]
    }

    dict set parts model_lock_table [model_lock_table $runs [dict get [find_row $rows loop_bandwidth] spec] $corners]

    # pump samples at the worst corner of the row
    set pump [find_row $rows pump_net_current]
    set png [file join $output pump_current.png]
    set source [dict get $pump spec]
    set source_run $run
    if {$curves ne ""} {
        if {[string trim $curves_run] eq ""} {
            error "datasheet: the run of $curves has no name"
        }
        set source [file join $curves spec]
        set source_run $curves_run
    }
    set samples {}
    if {[dict get $pump where] ne ""} {
        set corner [corner_of [dict get $pump where]]
        foreach sample [run_folders $source pump $corners] {
            if {[lindex $sample 1] eq $corner && [string match sample_* [lindex $sample 2]]} {
                lappend samples $sample
            }
        }
    }
    set agreeing ""
    if {$curves ne "" && [llength $samples] > 0} {
        same_figures $samples [file join [dict get $pump spec] pump] net_ua
        set agreeing ", whose figures equal those of the $run sample by sample"
    }
    if {[llength $samples] == 0} {
        file delete $png
        dict set parts pump_plot "The pump bench gave no mismatch samples in this run, so there is no pump current plot."
    } else {
        set count [llength $samples]
        pump_plot $samples "Net pump current, $corner, $count samples: [view $source pump], $source_run" $png $work
        dict set parts pump_plot [figure_block $png "Net current of the main pump less the assist pump against FILT, with X at VMID, in the UP, DN and both states, for each of the $count mismatch samples at $corner, the worst corner of the row ([view $source pump], $source_run$agreeing)."]
    }

    # model curves at the worst corner of their rows
    foreach {name slot title caption} {
        loop_phase_margin loop_gain
        "Loop gain of the model"
        "Loop gain and phase of the model at both ends of the tuning range (VTUNE 0.5 and 1.3 V)"
        chirp_linearity chirp
        "Chirp on the model"
        "VTUNE of the model under the 500 kHz triangular reference chirp from 0.5 to 1.3 V, and its deviation from a straight line over the central 80 % of each ramp, in percent of the span"
    } {
        set row [find_row $rows $name]
        set png [file join $output $slot.png]
        if {[dict get $row where] eq ""} {
            file delete $png
            dict set parts ${slot}_plot "The [string tolower $title] waits for the model bench, which has given no figure in this run."
            continue
        }
        set corner [corner_of [dict get $row where]]
        set folder [file join [dict get $row spec] model [folder_of [dict get $row where]]]
        if {$slot eq "loop_gain"} {
            loop_gain_plot $folder "$title, $corner: $run" $png $work
        } else {
            chirp_plot $folder "$title, $corner: $run" $png $work
        }
        dict set parts ${slot}_plot [figure_block $png "$caption, at $corner, the worst corner of the row ``$name`` (model, $run)."]
    }

    set template [join [read_lines [file join $root doc datasheet.rst.in]] \n]
    write_file [file join $output datasheet.rst] "[fill $template $parts]\n"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set curves ""
    set curves_run ""
    if {[lindex $argv 0] eq "-curves"} {
        lassign $argv - curves curves_run
        set argv [lrange $argv 3 end]
    }
    if {[llength $argv] < 3} {
        puts stderr "usage: tclsh tcl/datasheet.tcl ?-curves FOLDER RUN? RUN OUTPUT NAME=FOLDER ..."
        exit 1
    }
    if {[catch {datasheet::main [lindex $argv 0] [lindex $argv 1] [lrange $argv 2 end] $curves $curves_run} message]} {
        puts stderr $message
        exit 1
    }
}
