# the model and agreement benches: block runs at the corner, the real-number model, and for the agreement
# one transistor wake run at the same corner, start phase and offset
source [file join [file dirname [info script]] model_figures.tcl]
source [file join [file dirname [info script]] model_blocks.tcl]
source [file join [file dirname [info script]] wake_figures.tcl]

namespace eval bench {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable fnom 456.25e6
    # the wake bench's case: its start phase and the slower of its two offsets
    variable start_phase 0.375
    variable offset -5e6
    variable release 20.025e-9
    variable lock_stop_ns 900
    variable chirp_start_ns 1200
    variable chirp_ns 2000
    variable ramps 4
}

proc bench::run {directory name args} {
    set log [file join $directory $name.log]
    if {[catch {exec {*}$args > $log 2>@1} message]} {
        error "bench: $name failed: $message (see $log)"
    }
    set channel [open $log r]
    set text [read $channel]
    close $channel
    return $text
}

proc bench::compile {directory name sources} {
    variable root
    set image [file join $directory $name.vvp]
    run $directory compile_$name iverilog -g2012 -Wall -o $image {*}[lmap source $sources {file join $root $source}]
    return $image
}

proc bench::model_lock {directory params fref} {
    variable start_phase
    variable lock_stop_ns
    variable release
    set image [compile $directory lock {rtl/wake_sequencer.sv model/loop_model.sv model/sequenced_loop.sv model/lock_bench.sv}]
    set trace [file join $directory model_lock.txt]
    run $directory lock vvp -n $image +params=$params +fref=$fref +stop_ns=$lock_stop_ns +phase=$start_phase \
        +trace=$trace
    return [model::lock_ns [model::read_trace $trace] $fref $release]
}

# the wake deck as signoff runs it, with this corner's header and netlist and the agreement's offset
proc bench::transistor_lock {directory header netlist vdd fref} {
    variable root
    variable offset
    variable start_phase
    set channel [open [file join $root benches wake.sp] r]
    set deck [read $channel]
    close $channel
    set lines [split $deck \n]
    set title [lindex $lines 0]
    set body [string map [list {$ROOT} $root] [join [lrange $lines 1 end] \n]]
    if {![regsub -line {^\.param ref_offset=.*$} $body ".param ref_offset=$offset" body]
            || ![regsub -line {^\.param start_phase=.*$} $body ".param start_phase=$start_phase" body]} {
        error "bench: the wake deck has no ref_offset or start_phase parameter"
    }
    set deck [join [list $title ".include $header" ".include $netlist" $body] \n]
    set path [file join $directory wake.sp]
    set channel [open $path w]
    puts $channel $deck
    close $channel
    set channel [open [file join $directory .spiceinit] w]
    puts $channel "set ngbehavior=hsa"
    puts $channel "set num_threads=1"
    puts $channel "osdi [file join $root build va vco_divider.osdi]"
    close $channel
    set here [pwd]
    cd $directory
    set failed [catch {run $directory wake ngspice -b $path} message]
    cd $here
    if {$failed} {
        error $message
    }
    set table [waveform::read_table [file join $directory wake_lock.txt]]
    return [wake::lock_ns $table $vdd]
}

proc bench::loop_figures {directory params} {
    set image [compile $directory gain {model/loop_model.sv model/gain_bench.sv}]
    set text [run $directory gain vvp -n $image +params=$params]
    set sweeps [model::read_gain $text]
    lassign [model::worst_loop $sweeps] bandwidth bandwidth_at margin margin_at

    # curves for the datasheet: the low and the high end of the reference range
    foreach fref [lsort -real [dict keys $sweeps]] name {loop_gain_low loop_gain_high} {
        set channel [open [file join $directory $name.txt] w]
        puts $channel "frequency gain_db phase_deg"
        foreach point [model::bode [dict get $sweeps $fref]] {
            puts $channel [format "%.6e %.4f %.3f" {*}[lrange $point 0 2]]
        }
        close $channel
    }
    puts [format "bandwidth_mhz = %.3f" [expr {$bandwidth * 1e-6}]]
    puts [format "bandwidth_fref_mhz = %.2f" [expr {$bandwidth_at * 1e-6}]]
    puts [format "phase_margin_deg = %.2f" $margin]
    puts [format "phase_margin_fref_mhz = %.2f" [expr {$margin_at * 1e-6}]]
    puts [format "tune_noise_nv = %.5f" [expr {[model::read_value $text noise] * 1e9}]]
}

proc bench::chirp {directory params} {
    variable chirp_start_ns
    variable chirp_ns
    variable ramps
    set image [compile $directory chirp {rtl/wake_sequencer.sv model/loop_model.sv model/sequenced_loop.sv model/chirp_bench.sv}]
    set trace [file join $directory model_chirp.txt]
    run $directory chirp vvp -n $image +params=$params +start_ns=$chirp_start_ns +chirp_ns=$chirp_ns \
        +ramps=$ramps +phase=0 +trace=$trace
    set averages [model::read_trace $trace]
    set start [expr {$chirp_start_ns * 1e-9}]
    set ramp [expr {$chirp_ns * 0.5e-9}]
    set channel [open [file join $directory chirp.txt] w]
    puts $channel "time vtune deviation_pct"
    foreach point [model::chirp_points $averages $start $ramp $ramps] {
        puts $channel [format "%.6e %.6f %.5f" {*}$point]
    }
    close $channel
    set deviation [model::chirp_dev_pct $averages $start $ramp $ramps]
    puts [format "chirp_dev_pct = %.4f" $deviation]
}

# lock of the model at eight start phases and both offsets, for each parameter file: corner,phase,offset,lock
proc bench::phases {directory files out} {
    variable fnom
    variable start_phase
    set records {}
    foreach params $files {
        if {![regexp {params_(.+)\.txt$} [file tail $params] -> corner]} {
            error "bench: $params is not named params_CORNER.txt"
        }
        foreach offset {-5e6 5e6} {
            foreach phase {0.0 0.125 0.25 0.375 0.5 0.625 0.75 0.875} {
                set start_phase $phase
                # a run that does not lock is recorded as such, and is the worst of all
                if {[catch {model_lock $directory $params [expr {$fnom + $offset}]} lock]} {
                    puts "$corner phase $phase offset $offset: $lock"
                    set lock none
                } else {
                    set lock [format %.2f $lock]
                }
                lappend records [list $corner $phase $offset $lock]
                puts [format "%s phase %.3f offset %+.0f MHz: lock %s ns" $corner $phase [expr {$offset * 1e-6}] $lock]
            }
        }
    }
    set channel [open $out w]
    puts $channel "# written by tcl/model_bench.tcl (make model BENCH=phases) from the model at each corner's parameters"
    puts $channel "corner,start_phase,ref_offset_hz,lock_ns"
    foreach record $records {
        puts $channel [join $record ,]
    }
    close $channel
    set worst [lindex [lsort -real -decreasing -index 3 [lmap record $records {
        lreplace $record 3 3 [expr {[lindex $record 3] eq "none" ? 1e9 : [lindex $record 3]}]
    }]] 0]
    puts "worst: [lindex $worst 0], start phase [lindex $worst 1], offset [lindex $worst 2] Hz, [lindex $worst 3] ns"
}

proc bench::main {kind} {
    variable fnom
    variable offset
    variable chirp_start_ns
    variable chirp_ns
    variable ramps
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD SIGNOFF_CORNER} {
        if {![info exists ::env($name)]} {
            error "bench: $name is not set"
        }
    }
    set directory $::env(SIGNOFF_DIR)
    set params [file join $directory params.txt]
    blocks::characterise $directory $::env(SIGNOFF_HEADER) $::env(SIGNOFF_NETLIST) $::env(SIGNOFF_VDD) \
        $::env(SIGNOFF_CORNER) $params

    if {$kind eq "model"} {
        loop_figures $directory $params
        chirp $directory $params
        # the wake bench's case, for the datasheet's lock beside the transistors'; no row reads it
        if {[catch {model_lock $directory $params [expr {$fnom + $offset}]} lock]} {
            puts "model lock: $lock"
        } else {
            puts [format "model_lock_ns = %.2f" $lock]
        }
    } elseif {$kind eq "agreement"} {
        set fref [expr {$fnom + $offset}]
        set model_lock [model_lock $directory $params $fref]
        puts [format "model_lock_ns = %.2f" $model_lock]
        set transistor_lock [transistor_lock $directory $::env(SIGNOFF_HEADER) $::env(SIGNOFF_NETLIST) \
            $::env(SIGNOFF_VDD) $fref]
        puts [format "transistor_lock_ns = %.2f" $transistor_lock]
        puts [format "lock_error_pct = %.2f" [model::lock_error_pct $model_lock $transistor_lock]]
    } else {
        error "bench: model or agreement, not '$kind'"
    }
}

# the project's configuration cut to its include, library, cells and spice settings, with the agreement bench,
# which CI does not run (see the README's simulation cost)
proc bench::config {source target} {
    set kept [blocks::config_cut $source]
    lappend kept "" {[[bench]]} {name = "agreement"} {command = "tclsh tcl/model_bench.tcl agreement"} \
        {cell = ["pfd", "pump_pair", "replica_amp", "dump_follower", "ota", "tune_buffer", "bias", "filter_network",} \
        {        "sky130_fd_sc_hd__and2b_1", "sky130_fd_sc_hd__clkbuf_1", "sky130_fd_sc_hd__buf_2",} \
        {        "sky130_fd_sc_hd__buf_4", "sky130_fd_sc_hd__inv_4", "sky130_fd_sc_hd__inv_2"]} \
        {minutes = 90}
    blocks::write_config $target "# written by tcl/model_bench.tcl from $source" $kept
}

# agreement figures of signoff's output lines: {corner model_lock transistor_lock error}, error "none" where a
# corner gave no figure
proc bench::agreement_records {text corners} {
    set records {}
    foreach corner $corners {
        set record [list $corner none none none]
        foreach line [split $text \n] {
            if {![regexp "^agreement $corner: (.*)\$" $line -> figures]} {
                continue
            }
            set index 1
            foreach name {model_lock_ns transistor_lock_ns lock_error_pct} {
                if {[regexp "(^|, )$name=(\[^,\]*)" $figures -> - value]} {
                    model::number $value $line
                    lset record $index $value
                }
                incr index
            }
        }
        lappend records $record
    }
    return $records
}

proc bench::agreement {source corners out} {
    variable root
    if {[catch {exec git -C $root status --porcelain --untracked-files=no} changes] || $changes ne ""} {
        error "bench: the work tree differs from its commit, so the record could not name the circuit"
    }
    set commit [exec git -C $root rev-parse --short=7 HEAD]
    set config [file join $root build agreement agreement.toml]
    config $source $config
    catch {exec signoff sim $config agreement --corner [join $corners ,] -j [llength $corners] \
        --out [file join $root build agreement run] 2>@1} text
    puts $text
    set channel [open $out w]
    puts $channel "# written by tcl/model_bench.tcl (make agreement) from the agreement bench, model against transistors"
    puts $channel "commit,corner,model_lock_ns,transistor_lock_ns,lock_error_pct"
    foreach record [agreement_records $text $corners] {
        puts $channel [join [linsert $record 0 $commit] ,]
    }
    close $channel
}

# alone, from a committed parameter file: lock, chirp, gain or phases
proc bench::alone {kind directory args} {
    variable fnom
    variable offset
    variable start_phase
    file mkdir $directory
    switch -- $kind {
        lock {
            lassign $args params offset start_phase
            puts [format "lock_ns = %.2f" [model_lock $directory $params [expr {$fnom + $offset}]]]
        }
        chirp {
            chirp $directory [lindex $args 0]
        }
        gain {
            loop_figures $directory [lindex $args 0]
        }
        phases {
            phases $directory [lrange $args 1 end] [lindex $args 0]
        }
        agreement {
            agreement [lindex $args 0] [lrange $args 2 end] [lindex $args 1]
        }
        default {
            error "bench: lock, chirp, gain, phases or agreement, not '$kind'"
        }
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] == 1} {
        set failed [catch {bench::main [lindex $argv 0]} message]
    } elseif {[llength $argv] >= 3} {
        set failed [catch {bench::alone {*}$argv} message]
    } else {
        set failed 1
        set message "usage: tclsh model_bench.tcl model|agreement, or lock|chirp|gain|phases DIR ARGS"
    }
    if {$failed} {
        puts stderr $message
        exit 1
    }
}
