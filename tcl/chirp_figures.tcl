# deviation of the tuning voltage from a straight line under the reference chirp that benches/chirp.sp writes:
# per-period means of vtune over the central 80 % of each ramp against that ramp's least-squares line, as the
# model bench takes them
source [file join [file dirname [info script]] model_figures.tcl]

namespace eval chirp {}

# a time in ns that the deck prints in its log, in seconds
proc chirp::logged {log name} {
    if {![regexp -line "^$name = (\[-+0-9.eE\]+)\\s*\$" $log -> value] || ![string is double -strict $value]} {
        error "chirp: no $name in the log"
    }
    return [expr {$value * 1e-9}]
}

# largest deviation of each ramp, rising first: {rising falling} in % of the span
proc chirp::ramp_deviations {averages apex ramp} {
    set worst {0.0 0.0}
    foreach point [model::chirp_points $averages $apex $ramp 2] {
        lassign $point t v deviation
        set k [expr {$t < $apex + $ramp ? 0 : 1}]
        lset worst $k [expr {max([lindex $worst $k], abs($deviation))}]
    }
    return $worst
}

proc chirp::main {directory vdd} {
    lassign [waveform::record_means $directory chirp_vtune.txt $vdd] log edges averages
    lassign [ramp_deviations $averages [logged $log apex_ns] [logged $log ramp_ns]] rising falling
    puts [format "rise_dev_pct = %.3f" $rising]
    puts [format "fall_dev_pct = %.3f" $falling]
    puts [format "dev_pct = %.3f" [expr {max($rising, $falling)}]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    waveform::post chirp chirp::main
}
