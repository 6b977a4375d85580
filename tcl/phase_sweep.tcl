# lock time of the wake bench at each divider start phase, at one corner
source [file join [file dirname [info script]] csv.tcl]
source [file join [file dirname [info script]] datasheet.tcl]
namespace eval sweep {}

# one record a run: {phase offset lock_ns}, lock_ns "none" where the run gave no figure. A run at another
# temperature than temp, where given, is not taken.
proc sweep::parse {text corner {temp ""}} {
    set records {}
    foreach line [split $text \n] {
        if {![regexp "^wake $corner (\[^:\]*): (.*)\$" $line -> where figures]} {
            continue
        }
        set phase ""
        set offset ""
        set run_temp ""
        foreach setting [split $where] {
            lassign [split $setting =] name value
            switch -- $name {
                start_phase {set phase $value}
                ref_offset {set offset $value}
                temp {set run_temp $value}
            }
        }
        if {$phase eq "" || $offset eq ""} {
            error "sweep: no start phase or offset in '$line'"
        }
        if {$temp ne ""} {
            if {![string is double -strict $run_temp]} {
                error "sweep: no temperature in '$line'"
            }
            if {$run_temp != $temp} {
                continue
            }
        }
        set lock none
        if {[regexp {lock_ns=([-0-9.eE+]+)} $figures -> value]} {
            if {![string is double -strict $value]} {
                error "sweep: '$value' is not a number in '$line'"
            }
            set lock $value
        }
        lappend records [list $phase $offset $lock]
    }
    if {[llength $records] == 0} {
        error "sweep: no wake runs at $corner in the output"
    }
    return $records
}

# the phase whose slower offset locks last; a run with no figure is the worst of all
proc sweep::worst {records} {
    set worst ""
    foreach record $records {
        lassign $record phase offset lock
        set key [expr {$lock eq "none" ? "Inf" : $lock}]
        if {$worst eq "" || $key > [lindex $worst 1]} {
            set worst [list $phase $key]
        }
    }
    return [lindex $worst 0]
}

proc sweep::write {path corner view records {temp ""}} {
    set views {pex {extracted core} schematic schematic}
    if {![dict exists $views $view]} {
        error "sweep: view is pex or schematic, not '$view'"
    }
    set where ""
    if {$temp ne ""} {
        set where " at $temp C"
    }
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts $channel "# written by tcl/phase_sweep.tcl (make phase-sweep) from wake runs on the [dict get $views $view]$where"
    puts $channel "corner,start_phase,ref_offset_hz,lock_ns"
    foreach record [lsort -real -index 0 $records] {
        puts $channel [join [list $corner {*}$record] ,]
    }
    close $channel
}

# records of a file that write made, each {phase offset lock_ns}
proc sweep::read_csv {path} {
    set records {}
    foreach fields [csv::records $path corner,start_phase,ref_offset_hz,lock_ns] {
        lassign $fields corner phase offset lock
        foreach value [list $phase $offset] {
            if {![string is double -strict $value]} {
                error "sweep: $path: '$value' is not a number"
            }
        }
        if {$lock ne "none" && ![string is double -strict $lock]} {
            error "sweep: $path: '$lock' is not a number"
        }
        lappend records [list $phase $offset $lock]
    }
    if {[llength $records] == 0} {
        error "sweep: $path holds no runs"
    }
    return $records
}

# temperature of a corner of the limits file that a configuration includes
proc sweep::corner_temp {config corner} {
    set channel [open $config r]
    set text [read $channel]
    close $channel
    if {![regexp -line {^include\s*=\s*"([^"]+)"\s*$} $text -> limits]} {
        error "sweep: $config includes no limits file"
    }
    set root [file dirname [file dirname [file normalize $config]]]
    foreach table [datasheet::corners [file join $root $limits]] {
        if {[dict get $table name] eq $corner} {
            return [dict get $table temp]
        }
    }
    error "sweep: $limits has no corner $corner"
}

# the temperature is always given, so that a row of the wake bench at another temperature adds no run
proc sweep::main {config corner path view jobs phases {temp ""}} {
    if {$view ni {pex schematic}} {
        error "sweep: view is pex or schematic, not '$view'"
    }
    set own [corner_temp $config $corner]
    if {$temp eq ""} {
        set temp $own
    }
    set command [list signoff sim $config wake --corner $corner --at start_phase=[join $phases ,] \
        --at temp=$temp -j $jobs --out build/phase_sweep/${corner}_$temp]
    if {$view eq "schematic"} {
        lappend command --schematic
    }
    # a failed run still prints its line, and is recorded as such
    catch {exec {*}$command 2>@1} output
    puts $output
    set records [parse $output $corner $temp]
    write $path $corner $view $records [expr {$temp == $own ? "" : $temp}]
    puts "worst start phase at $corner[expr {$temp == $own ? "" : ", $temp C"}]: [worst $records]"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[lindex $argv 0] eq "worst"} {
        # worst phase over recorded sweeps: tclsh phase_sweep.tcl worst CSV ...
        set status [catch {
            set records {}
            foreach path [lrange $argv 1 end] {
                lappend records {*}[sweep::read_csv $path]
            }
            if {[llength $records] == 0} {
                error "usage: tclsh phase_sweep.tcl worst CSV ..."
            }
            puts "worst start phase: [sweep::worst $records]"
        } message]
    } else {
        set temp ""
        if {[lindex $argv 0] eq "-temp"} {
            set temp [lindex $argv 1]
            set argv [lrange $argv 2 end]
        }
        if {[llength $argv] < 6 || ($temp ne "" && ![string is double -strict $temp])} {
            set status 1
            set message "usage: tclsh phase_sweep.tcl ?-temp CELSIUS? CONFIG CORNER CSV VIEW JOBS PHASE ..."
        } else {
            set status [catch {sweep::main {*}[lrange $argv 0 4] [lrange $argv 5 end] $temp} message]
        }
    }
    if {$status} {
        puts stderr $message
        exit 1
    }
}
