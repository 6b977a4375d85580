# a bench of the locked loop at each corner, its figures recorded in runs/: the step bench at both ends of the
# tuning range (crossover and margin), the chirp bench under the triangular reference (linearity)
source [file join [file dirname [info script]] csv.tcl]
namespace eval stepsweep {
    # each bench's --at parameter and its column (none for the chirp), its figures, and the figure whose worst
    # the sweep prints, with the direction in which it worsens
    variable benches {
        step {key ref_offset column ref_offset_hz fields {crossover_mhz margin_deg peaking_db bandwidth_mhz}
            worst {margin_deg low} target step-sweep}
        chirp {key "" column "" fields {rise_dev_pct fall_dev_pct dev_pct} worst {dev_pct high} target chirp-sweep}
    }
}

proc stepsweep::bench {name} {
    variable benches
    if {![dict exists $benches $name]} {
        error "stepsweep: no sweep of the $name bench"
    }
    return [dict get $benches $name]
}

# one record a run: {corner ?key? figure ...}, "none" for each figure of a run that gave none
proc stepsweep::parse {name text} {
    set spec [bench $name]
    set key [dict get $spec key]
    set records {}
    foreach line [split $text \n] {
        if {![regexp "^$name (\[^ :\]+)(?: (\[^:\]*))?: (.*)\$" $line -> corner where figures]} {
            continue
        }
        set record [list $corner]
        if {$key ne ""} {
            if {![regexp "(?:^| )$key=(\[-0-9.eE+\]+)" $where -> value] || ![string is double -strict $value]} {
                error "stepsweep: no $key in '$line'"
            }
            lappend record $value
        }
        foreach field [dict get $spec fields] {
            set value none
            if {[regexp "$field=(\[^, \]+)" $figures -> value] && ![string is double -strict $value]} {
                error "stepsweep: '$value' is not a number in '$line'"
            }
            lappend record $value
        }
        lappend records $record
    }
    if {[llength $records] == 0} {
        error "stepsweep: no $name runs in the output"
    }
    return $records
}

proc stepsweep::write {name path records commit} {
    set spec [bench $name]
    set columns [list corner]
    if {[dict get $spec key] ne ""} {
        lappend columns [dict get $spec column]
        set records [lsort -real -index 1 $records]
    }
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts $channel "# written by tcl/step_sweep.tcl (make [dict get $spec target]) on $commit from $name runs on the extracted core"
    puts $channel [join [concat $columns [dict get $spec fields]] ,]
    foreach record [lsort -index 0 $records] {
        puts $channel [join $record ,]
    }
    close $channel
}

# the worst run by the bench's own figure, a run without a figure being worse than any
proc stepsweep::worst {name records} {
    set spec [bench $name]
    lassign [dict get $spec worst] field direction
    set column [expr {[lsearch [dict get $spec fields] $field] + ([dict get $spec key] eq "" ? 1 : 2)}]
    set sign [expr {$direction eq "low" ? 1 : -1}]
    set worst ""
    foreach record $records {
        set value [lindex $record $column]
        set rank [expr {$value eq "none" ? "-Inf" : $sign * $value}]
        if {$worst eq "" || $rank < [lindex $worst end]} {
            set worst [list {*}[lrange $record 0 [expr {[dict get $spec key] eq "" ? 0 : 1}]] $rank]
        }
    }
    lset worst end [expr {[lindex $worst end] eq "-Inf" ? "none" : $sign * [lindex $worst end]}]
    return $worst
}

# the commit of the checkout, and whether its tracked files outside runs/, where sweeps write their records,
# differ from it
proc stepsweep::commit {} {
    set hash [exec git rev-parse --short HEAD]
    if {[catch {exec git diff --quiet HEAD -- . :!runs}]} {
        return "commit $hash with uncommitted changes"
    }
    return "commit $hash"
}

proc stepsweep::main {name config path jobs corners values} {
    set spec [bench $name]
    set command [list signoff sim $config $name --corner [join $corners ,] -j $jobs --out build/${name}_sweep]
    if {[dict get $spec key] ne ""} {
        lappend command --at [dict get $spec key]=[join $values ,]
    }
    # a failed run still prints its line, and is recorded as such
    catch {exec {*}$command 2>@1} output
    puts $output
    set records [parse $name $output]
    write $name $path $records [commit]
    puts "worst [lindex [dict get $spec worst] 0]: [worst $name $records]"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 6} {
        puts stderr "usage: tclsh step_sweep.tcl BENCH CONFIG CSV JOBS CORNERS VALUES"
        exit 1
    }
    if {[catch {stepsweep::main {*}$argv} message]} {
        puts stderr $message
        exit 1
    }
}
