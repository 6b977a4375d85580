# lock_ns and bias_margin_ns from the files that benches/wake.sp writes
source [file join [file dirname [info script]] waveform.tcl]

namespace eval wake {
    variable lock_tolerance 0.002
    variable settle_tolerance 0.005
    variable quiet_time 10e-9
    variable release_lead 0.5e-9
}

proc wake::lock_ns {table vdd} {
    variable lock_tolerance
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
    return [expr {($locked - [lindex $release 0]) * 1e9}]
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
    foreach name {v(xdut.pg_m) v(xdut.pg_a) v(xdut.nb) v(xdut.nc)} {
        dict set signals $name [waveform::column $table $name]
    }
    foreach {follower input} {v(xdut.dmp_m) v(vmid) v(xdut.dmp_a) v(xdut.filt) v(xdut.filt) v(vmid)} {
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
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {![info exists env(SIGNOFF_DIR)] || ![info exists env(SIGNOFF_VDD)]} {
        puts stderr "wake: SIGNOFF_DIR and SIGNOFF_VDD must be set"
        exit 1
    }
    if {[catch {wake::main $env(SIGNOFF_DIR) $env(SIGNOFF_VDD)} message]} {
        puts stderr $message
        exit 1
    }
}
