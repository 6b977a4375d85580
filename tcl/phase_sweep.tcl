# lock time of the wake bench at each divider start phase, at one corner
namespace eval sweep {}

# one record a run: {phase offset lock_ns}, lock_ns "none" where the run gave no figure
proc sweep::parse {text corner} {
    set records {}
    foreach line [split $text \n] {
        if {![regexp "^wake $corner (\[^:\]*): (.*)\$" $line -> where figures]} {
            continue
        }
        set phase ""
        set offset ""
        foreach setting [split $where] {
            lassign [split $setting =] name value
            switch -- $name {
                start_phase {set phase $value}
                ref_offset {set offset $value}
            }
        }
        if {$phase eq "" || $offset eq ""} {
            error "sweep: no start phase or offset in '$line'"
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

proc sweep::write {path corner records} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts $channel "# written by tcl/phase_sweep.tcl (make phase-sweep) from wake runs on the schematic"
    puts $channel "corner,start_phase,ref_offset_hz,lock_ns"
    foreach record [lsort -real -index 0 $records] {
        puts $channel [join [list $corner {*}$record] ,]
    }
    close $channel
}

proc sweep::main {config corner path phases} {
    set command [list signoff sim $config wake --corner $corner --at start_phase=[join $phases ,]]
    # a failed run still prints its line, and is recorded as such
    catch {exec {*}$command 2>@1} output
    puts $output
    set records [parse $output $corner]
    write $path $corner $records
    puts "worst start phase at $corner: [worst $records]"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] < 4} {
        puts stderr "usage: tclsh phase_sweep.tcl CONFIG CORNER CSV PHASE ..."
        exit 1
    }
    if {[catch {sweep::main [lindex $argv 0] [lindex $argv 1] [lindex $argv 2] [lrange $argv 3 end]} message]} {
        puts stderr $message
        exit 1
    }
}
