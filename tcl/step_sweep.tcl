# loop crossover and margin of the step bench at each corner and both ends of the tuning range
source [file join [file dirname [info script]] csv.tcl]
namespace eval stepsweep {
    variable fields {crossover_mhz margin_deg peaking_db bandwidth_mhz}
}

# one record a run: {corner offset crossover margin peaking}, "none" for each figure of a run that gave none
proc stepsweep::parse {text} {
    variable fields
    set records {}
    foreach line [split $text \n] {
        if {![regexp {^step (\S+) ([^:]*): (.*)$} $line -> corner where figures]} {
            continue
        }
        if {![regexp {(?:^| )ref_offset=([-0-9.eE+]+)} $where -> offset] || ![string is double -strict $offset]} {
            error "stepsweep: no offset in '$line'"
        }
        set record [list $corner $offset]
        foreach name $fields {
            set value none
            if {[regexp "$name=(\[^, \]+)" $figures -> value] && ![string is double -strict $value]} {
                error "stepsweep: '$value' is not a number in '$line'"
            }
            lappend record $value
        }
        lappend records $record
    }
    if {[llength $records] == 0} {
        error "stepsweep: no step runs in the output"
    }
    return $records
}

proc stepsweep::write {path records} {
    variable fields
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts $channel "# written by tcl/step_sweep.tcl (make step-sweep) from step runs on the extracted core"
    puts $channel [join [list corner ref_offset_hz {*}$fields] ,]
    foreach record [lsort -index 0 [lsort -real -index 1 $records]] {
        puts $channel [join $record ,]
    }
    close $channel
}

# the lowest margin, a run without a figure being lower than any
proc stepsweep::worst {records} {
    set worst ""
    foreach record $records {
        set margin [lindex $record 3]
        set key [expr {$margin eq "none" ? "-Inf" : $margin}]
        if {$worst eq "" || $key < [lindex $worst end]} {
            set worst [list [lindex $record 0] [lindex $record 1] $key]
        }
    }
    return $worst
}

proc stepsweep::main {config path jobs corners offsets} {
    set command [list signoff sim $config step --corner [join $corners ,] --at ref_offset=[join $offsets ,] \
        -j $jobs --out build/step_sweep]
    # a failed run still prints its line, and is recorded as such
    catch {exec {*}$command 2>@1} output
    puts $output
    set records [parse $output]
    write $path $records
    puts "lowest margin: [worst $records]"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 5} {
        puts stderr "usage: tclsh step_sweep.tcl CONFIG CSV JOBS CORNERS OFFSETS"
        exit 1
    }
    if {[catch {stepsweep::main {*}$argv} message]} {
        puts stderr $message
        exit 1
    }
}
