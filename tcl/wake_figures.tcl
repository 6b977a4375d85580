# lock_ns, bias_margin_ns, reset_ps, ripple_mv and skew_ps from the files that benches/wake.sp writes
source [file join [file dirname [info script]] waveform.tcl]

namespace eval wake {
    variable lock_tolerance 0.002
    variable locked_record 100e-9
    variable settle_tolerance 0.005
    variable quiet_time 10e-9
    variable release_lead 0.5e-9
}

# reference edges, power-down release and lock, in seconds from the start of the run
proc wake::lock_state {table vdd} {
    variable lock_tolerance
    variable locked_record
    set times [waveform::column $table time]
    set half [expr {0.5 * $vdd}]
    set edges [waveform::crossings $times [waveform::column $table v(ref)] $half rise]
    if {[llength $edges] < 10} {
        error "wake: only [llength $edges] reference edges"
    }
    set release [waveform::crossings $times [waveform::column $table v(pd)] $half fall]
    if {[llength $release] != 1} {
        error "wake: expected one power-down release, found [llength $release]"
    }
    set fref [expr {([llength $edges] - 1) / ([lindex $edges end] - [lindex $edges 0])}]
    set target [waveform::tune_target $fref]
    set averages [waveform::period_averages $times [waveform::column $table v(vtune)] $edges]
    set locked [waveform::lock_time $averages $target $lock_tolerance]

    # a lock near the end of the record is not trusted
    set held [expr {[lindex $edges end] - $locked}]
    if {$held < $locked_record} {
        error [format "wake: locked for only %.1f ns at the end of the record" [expr {$held * 1e9}]]
    }
    return [dict create edges $edges release [lindex $release 0] locked $locked averages $averages target $target]
}

proc wake::lock_ns {table vdd} {
    set state [lock_state $table $vdd]
    return [expr {([dict get $state locked] - [dict get $state release]) * 1e9}]
}

# the reference edges that bound the whole periods after lock
proc wake::locked_edges {table vdd} {
    set state [lock_state $table $vdd]
    set edges {}
    foreach edge [dict get $state edges] {
        if {$edge >= [dict get $state locked]} {
            lappend edges $edge
        }
    }
    return $edges
}

# first and last reference edge of the locked record, and the whole periods between them
proc wake::locked_window {table vdd} {
    set edges [locked_edges $table $vdd]
    return [list [lindex $edges 0] [lindex $edges end] [expr {[llength $edges] - 1}]]
}

# mean time per locked period during which both pump lines are high
proc wake::reset_ps {table vdd} {
    lassign [locked_window $table $vdd] first last periods
    set times [waveform::column $table time]
    set half [expr {0.5 * $vdd}]
    set lines [dict create UP [waveform::column $table v(xdut.xcore.up)] DN [waveform::column $table v(xdut.xcore.dn)]]

    # every locked period must carry a pulse on each line
    dict for {name values} $lines {
        set pulses 0
        foreach t [waveform::crossings $times $values $half rise] {
            if {$t >= $first && $t <= $last} {
                incr pulses
            }
        }
        if {$pulses < $periods - 1} {
            error "wake: $name rises $pulses times in $periods locked periods"
        }
    }
    set both [waveform::both_high_time $times [dict get $lines UP] [dict get $lines DN] $half $first $last]
    return [expr {$both / $periods * 1e12}]
}

# largest mean offset over the locked periods between an edge of a pump line and the opposite edge of its
# complement, positive where the complement is late
proc wake::skew_ps {table vdd} {
    lassign [locked_window $table $vdd] first last periods
    set times [waveform::column $table time]
    set half [expr {0.5 * $vdd}]
    set worst 0.0
    foreach {line complement} {UP UPB DN DNB} {
        set values [waveform::column $table v(xdut.xcore.[string tolower $line])]
        set inverse [waveform::column $table v(xdut.xcore.[string tolower $complement])]
        foreach {direction opposite} {rise fall fall rise} {
            set others [waveform::crossings $times $inverse $half $opposite]
            if {[llength $others] == 0} {
                error "wake: $complement never switches to match a $direction of $line"
            }
            set edges [waveform::crossings $times $values $half $direction]
            set reach [expr {($last - $first) / $periods / 4}]
            set lags [waveform::edge_lags $edges $others $first $last $reach]
            set count [llength $lags]
            if {$count < $periods - 1} {
                error "wake: $line has $count edges of kind $direction in $periods locked periods"
            }
            set sum [tcl::mathop::+ {*}$lags]
            set mean [expr {$sum / $count * 1e12}]
            if {abs($mean) > abs($worst)} {
                set worst $mean
            }
        }
    }
    return $worst
}

# rms and largest deviation of the per-period averages from their target after lock, in mV
proc wake::wander_mv {table vdd} {
    set state [lock_state $table $vdd]
    set sum 0.0
    set largest 0.0
    set count 0
    foreach pair [dict get $state averages] {
        lassign $pair end value
        if {$end <= [dict get $state locked]} {
            continue
        }
        set deviation [expr {$value - [dict get $state target]}]
        set sum [expr {$sum + $deviation * $deviation}]
        set largest [expr {max($largest, abs($deviation))}]
        incr count
    }
    if {$count == 0} {
        error "wake: no period averages after lock"
    }
    return [list [expr {sqrt($sum / $count) * 1e3}] [expr {$largest * 1e3}]]
}

# vtune peak to peak over the locked periods
proc wake::ripple_mv {table vdd} {
    set edges [locked_edges $table $vdd]
    set times [waveform::column $table time]
    return [expr {[waveform::peak_to_peak $times [waveform::column $table v(vtune)] [lindex $edges 0] [lindex $edges end]] * 1e3}]
}

# settled: within settle_tolerance, for at least quiet_time, of the value release_lead ahead of the fall of
# PRESET. PRESET is the first step of the sequence that relies on the loops, and its switch starts to release
# charge onto FILT before PRESET crosses mid-supply.
proc wake::bias_margin_ns {table vdd} {
    variable settle_tolerance
    variable quiet_time
    variable release_lead
    set times [waveform::column $table time]
    set release [waveform::crossings $times [waveform::column $table v(xdut.preset)] [expr {0.5 * $vdd}] fall]
    if {[llength $release] != 1} {
        error "wake: expected one preset release, found [llength $release]"
    }
    set stop [expr {[lindex $release 0] - $release_lead}]
    set signals [dict create]
    foreach name {v(xdut.xcore.pg_m) v(xdut.xcore.pg_a) v(xdut.xcore.nb) v(xdut.xcore.nc)} {
        dict set signals $name [waveform::column $table $name]
    }
    foreach {follower input} {v(xdut.xcore.dmp_m) v(vmid) v(xdut.xcore.dmp_a) v(xdut.xcore.filt) v(xdut.xcore.filt) v(vmid)} {
        dict set signals "$follower-$input" [lmap a [waveform::column $table $follower] b [waveform::column $table $input] {expr {$a - $b}}]
    }
    set latest ""
    dict for {name values} $signals {
        set settled [waveform::settle_time $times $values $stop $settle_tolerance]
        if {$latest eq "" || $settled > $latest} {
            set latest $settled
        }
    }
    return [expr {($stop - $latest - $quiet_time) * 1e9}]
}

proc wake::main {directory vdd} {
    set lock [waveform::read_table [file join $directory wake_lock.txt]]
    set start [waveform::read_table [file join $directory wake_start.txt]]
    puts [format "lock_ns = %.2f" [lock_ns $lock $vdd]]
    puts [format "bias_margin_ns = %.2f" [bias_margin_ns $start $vdd]]
    puts [format "reset_ps = %.1f" [reset_ps $lock $vdd]]
    puts [format "ripple_mv = %.2f" [ripple_mv $lock $vdd]]
    puts [format "skew_ps = %.1f" [skew_ps $lock $vdd]]
    lassign [wander_mv $lock $vdd] rms largest
    puts [format "wander_rms_mv = %.3f" $rms]
    puts [format "wander_max_mv = %.3f" $largest]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    waveform::post wake wake::main
}
