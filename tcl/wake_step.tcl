# lock time of the wake bench against its time-step setting
source [file join [file dirname [info script]] csv.tcl]
source [file join [file dirname [info script]] phase_sweep.tcl]
namespace eval step {
    variable header "commit,setting,reltol,cap_ps,corner,ref_offset_hz,lock_ns,from_reference_ns,wander_rms_mv,wander_max_mv,data_rows,record_ns,cpu_s"
    variable references {reltol_2.5e-5 reltol_5e-5 reltol_1e-4}
}

# figures of one run's output line: {lock_ns wander_rms_mv wander_max_mv data_rows record_ns}, "none" where missing
proc step::parse {text corner offset} {
    foreach line [split $text \n] {
        if {![regexp "^wake $corner (\[^:\]*): (.*)\$" $line -> where figures]} {
            continue
        }
        if {![regexp {(^| )ref_offset=([-0-9.eE+]+)} $where -> - value] || $value != $offset} {
            continue
        }
        set result {}
        foreach name {lock_ns wander_rms_mv wander_max_mv data_rows record_ns} {
            set found none
            if {[regexp "(^|, )$name=(\[^,\]*)" $figures -> - value]} {
                if {![string is double -strict $value]} {
                    error "step: '$value' is not a number in '$line'"
                }
                set found $value
            }
            lappend result $found
        }
        return $result
    }
    error "step: no wake run at $corner and $offset Hz in the output"
}

# start phase of the wake deck
proc step::deck_phase {{path benches/wake.sp}} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    if {![regexp -line {^\.param start_phase=(\S+)\s*$} $text -> phase] || ![string is double -strict $phase]} {
        error "step: $path sets no start phase"
    }
    return $phase
}

# user and system seconds that GNU time wrote
proc step::read_cpu {path} {
    if {![file readable $path]} {
        error "step: cannot read $path"
    }
    set channel [open $path r]
    set fields [split [string trim [read $channel]]]
    close $channel
    set fields [lrange $fields end-1 end]
    if {[llength $fields] != 2 || ![string is double -strict [lindex $fields 0]] || ![string is double -strict [lindex $fields 1]]} {
        error "step: $path holds no cpu time"
    }
    return [expr {[lindex $fields 0] + [lindex $fields 1]}]
}

# records are {commit setting reltol cap corner offset lock rms largest rows record cpu}; adds the lock's
# distance from the run of the same commit, corner and offset at the first of the reference settings that has one
proc step::against_reference {records} {
    variable references
    set result {}
    foreach record $records {
        lassign $record commit setting reltol cap corner offset lock
        set distance none
        foreach reference $references {
            set value none
            foreach other $records {
                lassign $other made name - - where at found
                if {$made eq $commit && $name eq $reference && $where eq $corner && $at == $offset && $found ne "none"} {
                    set value $found
                }
            }
            if {$value ne "none"} {
                if {$lock ne "none"} {
                    set distance [format %.2f [expr {$lock - $value}]]
                }
                break
            }
        }
        lappend result [linsert $record 7 $distance]
    }
    return $result
}

# records of a file that write made, without their distance column
proc step::read_csv {path} {
    variable header
    if {![file exists $path]} {
        return {}
    }
    set records {}
    foreach fields [csv::records $path $header] {
        lappend records [lreplace $fields 7 7]
    }
    return $records
}

# new records replace old ones of the same commit, setting, corner and offset
proc step::merge {old new} {
    set result {}
    foreach record $old {
        set replaced 0
        foreach fresh $new {
            if {[lrange $fresh 0 1] eq [lrange $record 0 1] && [lindex $fresh 4] eq [lindex $record 4]
                    && [lindex $fresh 5] == [lindex $record 5]} {
                set replaced 1
            }
        }
        if {!$replaced} {
            lappend result $record
        }
    }
    return [concat $result $new]
}

proc step::write {path records} {
    variable header
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts $channel "# written by tcl/wake_step.tcl (make wake-step) from wake runs on the extracted core; from_reference_ns is the lock less that of the finest of [join $::step::references {, }] run on the same commit, corner and offset"
    puts $channel $header
    foreach record [against_reference $records] {
        puts $channel [join $record ,]
    }
    close $channel
}

# one wake run a job: {setting reltol cap corner offset extra}, extra being NAME=V deck parameters of the setting
proc step::main {config path jobs settings corners offsets} {
    if {[catch {exec git status --porcelain --untracked-files=no} changes] || $changes ne ""} {
        error "step: the work tree differs from its commit, so the record could not name the circuit"
    }
    set ::step::commit [exec git rev-parse --short=7 HEAD]
    set old [read_csv $path]
    set queue {}
    foreach setting $settings {
        lassign $setting name reltol cap extra
        foreach corner $corners {
            foreach offset $offsets {
                lappend queue [list $name $reltol $cap $corner $offset $extra]
            }
        }
    }
    set ::step::running 0
    set ::step::records {}
    while {[llength $queue] > 0 || $::step::running > 0} {
        while {[llength $queue] > 0 && $::step::running < $jobs} {
            set job [lindex $queue 0]
            set queue [lrange $queue 1 end]
            lassign $job name reltol cap corner offset extra
            set folder build/wake_step/${name}_${corner}_$offset
            file delete -force $folder
            file mkdir $folder
            # at the deck's start phase and the corner's own temperature, so that a wake row at another phase or
            # temperature adds no run
            set command [list /usr/bin/time -o $folder/cpu.txt -f "%U %S" signoff sim $config wake --corner $corner \
                --at ref_offset=$offset --at wake_reltol=$reltol --at wake_cap=$cap --at start_phase=[deck_phase] \
                --at temp=[sweep::corner_temp $config $corner] --out $folder/sim]
            foreach assignment $extra {
                set command [linsert $command end-2 --at $assignment]
            }
            set channel [open "|$command 2>@1" r]
            fconfigure $channel -blocking 0
            set ::step::output($channel) ""
            fileevent $channel readable [list step::collect $channel $job $folder]
            incr ::step::running
        }
        vwait ::step::running
    }
    if {[info exists ::step::failure]} {
        error $::step::failure
    }
    write $path [merge $old $::step::records]
}

proc step::collect {channel job folder} {
    append ::step::output($channel) [read $channel]
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    # a run that gave no lock figure still has its line, and is recorded as such
    catch {close $channel}
    set text $::step::output($channel)
    unset ::step::output($channel)
    lassign $job name reltol cap corner offset
    puts $text
    if {[catch {
        set figures [parse $text $corner $offset]
        set cpu [format %.0f [read_cpu $folder/cpu.txt]]
        lappend ::step::records [list $::step::commit $name $reltol [expr {round($cap * 1e12)}] $corner $offset {*}$figures $cpu]
    } message]} {
        set ::step::failure $message
    }
    incr ::step::running -1
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 6} {
        puts stderr "usage: tclsh wake_step.tcl CONFIG CSV JOBS SETTINGS CORNERS OFFSETS"
        exit 1
    }
    if {[catch {step::main {*}$argv} message]} {
        puts stderr $message
        exit 1
    }
}
