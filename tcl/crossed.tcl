# block rows at the crossings of process, supply, temperature and res/cap that the locked corners leave out
namespace eval crossed {
    # benches and mismatch samples of each run
    # the pump runs on its own because --samples 30 also draws samples for benches whose rows have none
    variable runs {pump 30 {stability noise standby} 0}
    variable rows {pump_net_current input_noise ota_phase_margin buffer_phase_margin
        replica_phase_margin dump_phase_margin powerdown_current}

    # name process vdd temp res_cap
    variable corners {
        ss_1v62_m40_rclow ss 1.62 -40 low
        ff_1v62_85_rchigh ff 1.62 85 high
        ff_1v62_85_rclow ff 1.62 85 low
        ss_1v62_85_rclow ss 1.62 85 low
        sf_1v62_m40 sf 1.62 -40 typical
        fs_1v62_m40 fs 1.62 -40 typical
    }
    variable header "corner,process,vdd,temp,res_cap,row,value,unit,bound,limit,statistic,status"
}

# the project's configuration with the crossings added as corners
proc crossed::config {path base} {
    variable corners
    set lines [list "include = \"$base\""]
    foreach {name process vdd temp rescap} $corners {
        lappend lines "" {[[corner]]} "name = \"$name\"" "process = \"$process\"" "vdd = $vdd" "temp = $temp"
        if {$rescap ne "typical"} {
            lappend lines "res = \"$rescap\"" "cap = \"$rescap\""
        }
    }
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}

# one record a row line of a run at one corner: {corner row value unit bound limit statistic status}
proc crossed::parse {text corner} {
    set number {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}
    set records {}
    foreach line [split $text \n] {
        if {![regexp {^row (\w+), ([^:]+): (.*)$} $line -> row status rest]} {
            continue
        }
        if {$status eq "not measured"} {
            lappend records [list $corner $row none "" "" "" "" "not measured"]
            continue
        }
        if {![regexp {^(met|missed) on the schematic$} $status -> word]} {
            error "crossed: row $row is '$status', not judged on the schematic"
        }
        set pattern "^(\\S+)(?: (\\S+))? \\(at (most|least) (\\S+)\\) at (\[^,;\]+)(?:, (\[^;\]+))?(?:;.*)?\$"
        if {![regexp $pattern $rest -> value unit side limit where statistic]} {
            error "crossed: cannot read '$line'"
        }
        foreach field [list $value $limit] {
            if {![regexp "^$number\$" $field]} {
                error "crossed: '$field' is not a number in '$line'"
            }
        }
        if {$where ne $corner} {
            error "crossed: row $row is at '$where', not at $corner"
        }
        set bound [expr {$side eq "most" ? "max" : "min"}]
        lappend records [list $corner $row $value $unit $bound $limit $statistic $word]
    }
    if {[llength $records] == 0} {
        error "crossed: no rows at $corner in the output"
    }
    return $records
}

# a row that a run left out is recorded as not measured, so it can't pass unseen
proc crossed::complete {records corner} {
    variable rows
    foreach row $rows {
        if {[lsearch -exact -index 1 $records $row] < 0} {
            lappend records [list $corner $row none "" "" "" "" "no row"]
        }
    }
    return $records
}

# the record of a row nearest its limit or furthest past it, where a row with no figure is the worst of all
proc crossed::worst {records row} {
    set worst ""
    foreach record $records {
        lassign $record corner name value unit bound limit
        if {$name ne $row} {
            continue
        }
        if {$value eq "none"} {
            set margin -Inf
        } elseif {$bound eq "max"} {
            set margin [expr {$limit - $value}]
        } else {
            set margin [expr {$value - $limit}]
        }
        if {$worst eq "" || $margin < $least} {
            set worst $record
            set least $margin
        }
    }
    if {$worst eq ""} {
        error "crossed: no records of $row"
    }
    return $worst
}

proc crossed::write {path records} {
    variable corners
    variable header
    variable runs
    set conditions [dict create]
    foreach {name process vdd temp rescap} $corners {
        dict set conditions $name [list $process $vdd $temp $rescap]
    }
    foreach record $records {
        set corner [lindex $record 0]
        if {![dict exists $conditions $corner]} {
            error "crossed: $corner is not a crossing"
        }
    }
    file mkdir [file dirname $path]
    set channel [open $path w]
    set benches [concat {*}[dict keys $runs]]
    puts $channel "# written by tcl/crossed.tcl (make crossed) from [join $benches {, }] runs with the pump core extracted, fingers merged"
    puts $channel $header
    foreach record $records {
        set corner [lindex $record 0]
        puts $channel [join [list $corner {*}[dict get $conditions $corner] {*}[lrange $record 1 end]] ,]
    }
    close $channel
}

proc crossed::main {base path jobs} {
    variable corners
    variable runs
    variable rows
    set config build/crossed/crossed.toml
    config $config $base

    set records {}
    foreach {name process vdd temp rescap} $corners {
        set found {}
        foreach {benches samples} $runs {
            set command [list signoff sim $config {*}$benches --corner $name --samples $samples \
                -j $jobs --out build/crossed/$name/[join $benches _]]
            # a run that misses a row exits non-zero and still prints every row
            catch {exec {*}$command 2>@1} output
            puts $output
            lappend found {*}[parse $output $name]
        }
        lappend records {*}[complete $found $name]
    }
    write $path $records

    set failed 0
    foreach row $rows {
        lassign [worst $records $row] corner name value unit bound limit statistic status
        puts "worst $row: $value $unit at $corner ($status)"
        if {$status ne "met"} {
            incr failed
        }
    }
    foreach record $records {
        if {[lindex $record end] ne "met"} {
            puts "not met: [join $record { }]"
        }
    }
    if {$failed} {
        error "crossed: $failed rows not met at every crossing, see $path"
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 3} {
        set status 1
        set message "usage: tclsh crossed.tcl CONFIG CSV JOBS"
    } else {
        set status [catch {crossed::main {*}$argv} message]
    }
    if {$status} {
        puts stderr $message
        exit 1
    }
}
