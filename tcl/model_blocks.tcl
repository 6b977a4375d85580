# parameters of the loop model from block runs at one corner
source [file join [file dirname [file normalize [info script]]] pfd_figures.tcl]

namespace eval blocks {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    # deck bodies under benches/model, except the two shared with the sign-off benches
    variable decks {
        network benches/model/network.sp
        nodes benches/model/nodes.sp
        pump benches/model/pump_sweep.sp
        ota benches/model/ota.sp
        buffer benches/model/buffer.sp
        noise benches/noise.sp
        pfd benches/pfd.sp
    }

    # deck parameters set for the block runs: the model reads no held-line currents of the pfd bench
    variable overrides {
        pfd {holds 0}
    }

    # each run folder gets its own start-up file, so that a run outside signoff has the same settings
    variable init {
        "set num_threads=1"
        "set ngbehavior=hsa"
        "set ng_nomodcheck"
        "set norefvalue"
    }

    # capacitances are read at 1 MHz; R1 and C1 are split near their own corner
    variable capacitance_frequency 1e6
    variable split_frequency 3.16227766e6
    variable pump_step 0.05
    variable settled_span 50e-9
    variable range_span 20e-9
    variable slew_steps {0.5 1.3}

    variable required {corner vdd r1 c1 c2 cx cfilt pump ota_gm ota_gain ota_pole ota_pole2 ota_isource ota_isink
        filt_min filt_max buffer_bw buffer_slew vtune_min vtune_max pfd_reset pfd_charge noise_ota noise_buffer}
}

# lines of a signoff configuration that hold its include, library, cells and spice settings, without the
# blank lines at its end
proc blocks::config_cut {source} {
    set channel [open $source r]
    set lines [split [read $channel] \n]
    close $channel
    set kept {}
    set keep 1
    foreach line $lines {
        if {[regexp {^\s*\[\[?\s*([A-Za-z_.]+)\s*\]\]?\s*$} $line -> table]} {
            set keep [expr {$table in {library cell spice}}]
        }
        if {$keep} {
            lappend kept $line
        }
    }
    while {[llength $kept] && [string trim [lindex $kept end]] eq ""} {
        set kept [lrange $kept 0 end-1]
    }
    return $kept
}

proc blocks::write_config {target first lines} {
    file mkdir [file dirname $target]
    set channel [open $target w]
    puts $channel $first
    puts $channel [join $lines \n]
    close $channel
}

# a deck body with its title first, the corner's header and the netlist after it; cell files that the body
# includes are dropped because the netlist holds every cell
proc blocks::deck {body header netlist {overrides {}}} {
    variable root
    if {![file readable $body]} {
        error "blocks: cannot read $body"
    }
    set channel [open $body r]
    set lines [split [read $channel] \n]
    close $channel
    if {[string trim [lindex $lines 0]] eq ""} {
        error "blocks: $body has no title line"
    }
    set text [list [lindex $lines 0] ".include $header" ".include $netlist"]
    set set {}
    foreach line [lrange $lines 1 end] {
        if {[regexp -nocase {^\.include\s+\$ROOT/spice/} $line]} {
            continue
        }
        if {[regexp {^\.param\s+(\w+)=\S+\s*$} $line -> name] && [dict exists $overrides $name]} {
            set line ".param $name=[dict get $overrides $name]"
            lappend set $name
        }
        lappend text [string map [list {$ROOT} $root] $line]
    }
    foreach name [dict keys $overrides] {
        if {$name ni $set} {
            error "blocks: $body has no line .param $name=VALUE"
        }
    }
    return [join $text \n]
}

# lines of an ngspice log that void its results
proc blocks::log_errors {text} {
    set patterns {
        {^\s*(error|fatal)\b}
        {error:}
        {simulation\(s\) aborted}
        {timestep too small}
        {no such command}
        {no such vector}
        {is not available}
        {is not a valid}
        {undefined parameter}
        {unable to open}
        {source stepping failed}
        {failed!}
    }
    set found {}
    foreach line [split $text \n] {
        foreach pattern $patterns {
            if {[regexp -nocase $pattern $line]} {
                lappend found [string trim $line]
                break
            }
        }
    }
    return $found
}

# writes NAME.sp into directory, runs it there on one thread and returns its log
proc blocks::simulate {directory name body header netlist} {
    variable init
    variable overrides
    set channel [open [file join $directory $name.sp] w]
    puts $channel [deck $body $header $netlist [expr {[dict exists $overrides $name] ? [dict get $overrides $name] : {}}]]
    close $channel
    set channel [open [file join $directory .spiceinit] w]
    puts $channel [join $init \n]
    close $channel

    set saved [pwd]
    set had_init [info exists ::env(SPICE_USERINIT_DIR)]
    if {$had_init} {
        set old_init $::env(SPICE_USERINIT_DIR)
    }
    set ::env(SPICE_USERINIT_DIR) [file normalize $directory]
    cd $directory
    set failed [catch {exec ngspice -b $name.sp >& $name.log} message]
    cd $saved
    if {$had_init} {
        set ::env(SPICE_USERINIT_DIR) $old_init
    } else {
        unset ::env(SPICE_USERINIT_DIR)
    }

    set log [file join $directory $name.log]
    set text ""
    if {[file readable $log]} {
        set channel [open $log r]
        set text [read $channel]
        close $channel
    }
    if {$failed} {
        error "blocks: ngspice failed on $name.sp: $message"
    }
    set errors [log_errors $text]
    if {[llength $errors]} {
        error "blocks: $name.sp: [lindex $errors 0] (see $log)"
    }
    return $text
}

# complex ac table of wrdata: {frequency {f ...} NAME {{re im} ...} ...}
proc blocks::read_ac {path} {
    if {![file readable $path]} {
        error "blocks: cannot read $path"
    }
    set channel [open $path r]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    if {[llength $lines] < 3} {
        error "blocks: $path holds no data"
    }
    set header [lindex $lines 0]
    if {[lindex $header 0] ne "frequency" || [llength $header] % 2 == 0} {
        error "blocks: $path is not an ac table (header '$header')"
    }
    set names {}
    foreach {first second} [lrange $header 1 end] {
        if {$first ne $second} {
            error "blocks: $path: $first is not written as real and imaginary parts"
        }
        lappend names $first
    }
    set table [dict create frequency {}]
    foreach name $names {
        dict set table $name {}
    }
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        if {[llength $line] != [llength $header]} {
            error "blocks: $path line $number has [llength $line] fields, expected [llength $header]"
        }
        foreach value $line {
            if {![string is double -strict $value]} {
                error "blocks: $path line $number: '$value' is not a number"
            }
        }
        dict lappend table frequency [lindex $line 0]
        foreach name $names {first second} [lrange $line 1 end] {
            dict lappend table $name [list $first $second]
        }
    }
    return $table
}

proc blocks::column {table name} {
    if {![dict exists $table $name]} {
        error "blocks: no column $name (have [dict keys $table])"
    }
    return [dict get $table $name]
}

# index of the row at frequency f, which must be on the table's grid
proc blocks::row_at {table f} {
    set index 0
    foreach frequency [column $table frequency] {
        if {abs($frequency - $f) <= 1e-3 * $f} {
            return $index
        }
        incr index
    }
    error [format "blocks: no row at %.4g Hz" $f]
}

# every frequency column must match, so that admittances of different runs can be added
proc blocks::same_grid {args} {
    set reference [column [lindex $args 0] frequency]
    foreach table [lrange $args 1 end] {
        set frequencies [column $table frequency]
        if {[llength $frequencies] != [llength $reference]} {
            error "blocks: ac tables on different frequency grids"
        }
        foreach a $reference b $frequencies {
            if {abs($a - $b) > 1e-6 * $a} {
                error "blocks: ac tables on different frequency grids"
            }
        }
    }
}

proc blocks::omega {f} {
    return [expr {2.0 * acos(-1) * $f}]
}

# R1, C1 and C2 of the network from the current into FILT with X driven, and its capacitance to ground at
# each end. The lowest frequency gives C1 + C2; near the R1 C1 corner the series branch is solved exactly.
proc blocks::network {x_table filt_table} {
    variable capacitance_frequency
    variable split_frequency
    same_grid $x_table $filt_table
    set frequencies [column $x_table frequency]
    set through [column $x_table i(vf)]

    set low [lindex $frequencies 0]
    if {$low > 0.01 * $split_frequency} {
        error [format "blocks: network table starts at %.4g Hz, too high for C1 + C2" $low]
    }
    set total [expr {[lindex $through 0 1] / [omega $low]}]

    set index [row_at $x_table $split_frequency]
    set w [omega [lindex $frequencies $index]]
    lassign [lindex $through $index] conductance susceptance
    set missing [expr {$total - $susceptance / $w}]
    if {$conductance <= 0 || $missing <= 0} {
        error "blocks: the network shows no series resistance"
    }
    set a [expr {$w * $missing / $conductance}]
    set r1 [expr {$a * $a / ((1.0 + $a * $a) * $conductance)}]
    set c1 [expr {$a / ($w * $r1)}]
    set c2 [expr {$total - $c1}]
    if {$c2 <= 0} {
        error "blocks: the network shows no C2"
    }

    set index [row_at $x_table $capacitance_frequency]
    set w [omega $capacitance_frequency]
    set cx [expr {[lindex [column $x_table i(vg)] $index 1] / $w}]
    set cfilt [expr {[lindex [column $filt_table i(vg)] $index 1] / $w}]
    return [dict create r1 $r1 c1 $c1 c2 $c2 cx $cx cfilt $cfilt]
}

# capacitance that the blocks around the network add at X and FILT, from the current that each held node
# draws from its source
proc blocks::nodes {x_table filt_table} {
    variable capacitance_frequency
    set w [omega $capacitance_frequency]
    set cx [expr {-[lindex [column $x_table i(vx)] [row_at $x_table $capacitance_frequency] 1] / $w}]
    set cfilt [expr {-[lindex [column $filt_table i(vf)] [row_at $filt_table $capacitance_frequency] 1] / $w}]
    return [dict create cx $cx cfilt $cfilt]
}

# log-interpolated frequency where the magnitude first falls through level
proc blocks::falls_through {frequencies magnitudes level} {
    set previous_f ""
    foreach f $frequencies m $magnitudes {
        if {$previous_f ne "" && $previous_m > $level && $m <= $level} {
            set fraction [expr {log($previous_m / $level) / log($previous_m / $m)}]
            return [expr {$previous_f * ($f / $previous_f) ** $fraction}]
        }
        set previous_f $f
        set previous_m $m
    }
    return ""
}

# phase in radians relative to the first point, unwrapped along the list
proc blocks::phases {values} {
    set result {}
    set previous 0.0
    set pi [expr {acos(-1)}]
    lassign [lindex $values 0] re0 im0
    foreach value $values {
        lassign $value re im
        # angle of value / first
        set phase [expr {atan2($im * $re0 - $re * $im0, $re * $re0 + $im * $im0)}]
        while {$phase - $previous > $pi} {
            set phase [expr {$phase - 2 * $pi}]
        }
        while {$phase - $previous < -$pi} {
            set phase [expr {$phase + 2 * $pi}]
        }
        lappend result $phase
        set previous $phase
    }
    return $result
}

# transconductance from X into FILT, and the poles of the gain from X to FILT with the network and every
# block at FILT as load and X as an ideal virtual ground. The second pole is the single pole that gives the
# transconductance's own phase lag at the unity-gain frequency.
proc blocks::ota_poles {nodes_x nodes_filt network_filt} {
    same_grid $nodes_x $nodes_filt $network_filt
    set frequencies [column $nodes_x frequency]
    set gains {}
    set magnitudes {}
    foreach gm [column $nodes_x i(vf)] own [column $nodes_filt i(vf)] network [column $network_filt i(vf)] {
        lassign $gm gm_re gm_im
        set gm_re [expr {-$gm_re}]
        set gm_im [expr {-$gm_im}]
        lassign $own own_re own_im
        lassign $network network_re network_im
        set load_re [expr {-$own_re - $network_re}]
        set load_im [expr {-$own_im - $network_im}]
        set load [expr {hypot($load_re, $load_im)}]
        if {$load == 0} {
            error "blocks: no load at FILT"
        }
        lappend gains [list $gm_re $gm_im]
        lappend magnitudes [expr {hypot($gm_re, $gm_im) / $load}]
    }
    set transconductance [lindex $gains 0 0]
    if {$transconductance <= 0} {
        error "blocks: the ota's output does not fall when X rises"
    }
    set dc [lindex $magnitudes 0]
    set pole [falls_through $frequencies $magnitudes [expr {$dc / sqrt(2.0)}]]
    set unity [falls_through $frequencies $magnitudes 1.0]
    if {$pole eq "" || $unity eq ""} {
        error "blocks: the ota's gain does not fall through its pole and unity within the sweep"
    }

    # phase lag of the transconductance at the unity-gain frequency, on a log-frequency interpolation
    set lags [phases $gains]
    set lag ""
    foreach f0 [lrange $frequencies 0 end-1] f1 [lrange $frequencies 1 end] p0 [lrange $lags 0 end-1] p1 [lrange $lags 1 end] {
        if {$f0 <= $unity && $unity <= $f1} {
            set fraction [expr {log($unity / $f0) / log($f1 / $f0)}]
            set lag [expr {-($p0 + $fraction * ($p1 - $p0))}]
            break
        }
    }
    if {$lag eq "" || $lag <= 0 || $lag >= acos(-1) / 2} {
        error "blocks: no usable phase lag of the transconductance at [format %.4g $unity] Hz"
    }
    return [dict create ota_gm $transconductance ota_pole $pole ota_pole2 [expr {$unity / tan($lag)}] unity $unity]
}

# {state side v i} for both pumps in every state, from 0 V to vdd in 50 mV steps; the latest sample at each
# voltage is kept, so the rows held at a rail give their settled value
proc blocks::pumps {table vdd} {
    variable pump_step
    set half [expr {0.5 * $vdd}]
    set up [waveform::column $table v(up)]
    set dn [waveform::column $table v(dn)]
    set sides [list main [waveform::column $table v(x)] [waveform::column $table i(vx)] \
        assist [waveform::column $table v(filt)] [waveform::column $table i(vf)]]
    set expected [expr {int(floor($vdd / $pump_step + 1e-6)) + 1}]
    if {abs($vdd - ($expected - 1) * $pump_step) > 1e-6} {
        incr expected
    }

    set result {}
    foreach state {up dn both} {
        foreach {side voltages currents} $sides {
            set points [dict create]
            foreach u $up d $dn v $voltages i $currents {
                set held [expr {$u > $half ? ($d > $half ? "both" : "up") : ($d > $half ? "dn" : "")}]
                if {$held ne $state} {
                    continue
                }
                set step [expr {$v / $pump_step}]
                if {abs($step - round($step)) > 1e-4 && abs($v - $vdd) > 1e-4} {
                    continue
                }
                dict set points [format %.4f $v] $i
            }
            set voltages_found [lsort -real [dict keys $points]]
            if {[dict size $points] != $expected || abs([lindex $voltages_found 0]) > 1e-4
                    || abs([lindex $voltages_found end] - $vdd) > 1e-4} {
                error "blocks: the $side pump in state $state has [dict size $points] points from\
                    [lindex $voltages_found 0] to [lindex $voltages_found end] V, expected $expected from 0 to $vdd V"
            }
            foreach v $voltages_found {
                lappend result [list $state $side $v [dict get $points $v]]
            }
        }
    }
    return $result
}

# {v gain} at each level of the ota deck, in rising v
proc blocks::ota_gain {table} {
    set points {}
    foreach v [waveform::column $table filt] gain [waveform::column $table gain] {
        if {$gain < 0} {
            error "blocks: negative gain magnitude $gain"
        }
        lappend points [list $v $gain]
    }
    if {[llength $points] < 3} {
        error "blocks: only [llength $points] ota gain points"
    }
    return [lsort -real -index 0 $points]
}

# linear interpolation of v at time t
proc blocks::value_at {times values t} {
    set previous_t ""
    foreach time $times value $values {
        if {$time >= $t} {
            if {$previous_t eq "" || $time == $previous_t} {
                return $value
            }
            return [expr {$previous_v + ($value - $previous_v) * ($t - $previous_t) / ($time - $previous_t)}]
        }
        set previous_t $time
        set previous_v $value
    }
    error [format "blocks: no sample at %.4g s" $t]
}

# last time at which the input sits within 1 mV of level
proc blocks::level_end {times inputs level} {
    set end ""
    foreach t $times v $inputs {
        if {abs($v - $level) <= 1e-3} {
            set end $t
        }
    }
    if {$end eq ""} {
        error "blocks: the input never sits at $level V"
    }
    return $end
}

# mean of values over the span before the input leaves level
proc blocks::settled {times inputs values level span} {
    set end [level_end $times $inputs $level]
    return [expr {[pfd::integral $times $values [expr {$end - $span}] $end] / $span}]
}

# output current limits and output range of the ota, currents counted positive
proc blocks::ota_step {hold_table free_table} {
    variable settled_span
    set times [waveform::column $hold_table time]
    set inputs [waveform::column $hold_table v(inp)]
    set currents [waveform::column $hold_table i(vhold)]
    set sink [expr {-[settled $times $inputs $currents 0.5 $settled_span]}]
    set source [settled $times $inputs $currents 1.3 $settled_span]
    if {$sink <= 0 || $source <= 0} {
        error [format "blocks: the ota's output current does not follow its input (%.4g and %.4g A)" $sink $source]
    }
    set times [waveform::column $free_table time]
    set inputs [waveform::column $free_table v(inp)]
    set outputs [waveform::column $free_table v(filt)]
    set low [settled $times $inputs $outputs 0.5 $settled_span]
    set high [settled $times $inputs $outputs 1.3 $settled_span]
    if {$low >= $high} {
        error "blocks: the ota's output range is empty"
    }
    return [dict create ota_isource $source ota_isink $sink filt_min $low filt_max $high]
}

# closed-loop -3 dB frequency against the lowest frequency of the table
proc blocks::bandwidth {table name} {
    set magnitudes [lmap value [column $table $name] {expr {hypot([lindex $value 0], [lindex $value 1])}}]
    set bandwidth [falls_through [column $table frequency] $magnitudes [expr {[lindex $magnitudes 0] / sqrt(2.0)}]]
    if {$bandwidth eq ""} {
        error "blocks: no -3 dB point in the sweep"
    }
    return $bandwidth
}

# 20 to 80 % slope of the output after the input step from one level to the other
proc blocks::slew {times inputs outputs from to} {
    set direction [expr {$to > $from ? "rise" : "fall"}]
    set step [expr {$to - $from}]
    set edge ""
    foreach t [waveform::crossings $times $inputs [expr {$from + 0.5 * $step}] $direction] {
        if {abs([value_at $times $inputs [expr {$t - 1e-9}]] - $from) < 0.01
                && abs([value_at $times $inputs [expr {$t + 1e-9}]] - $to) < 0.01} {
            set edge $t
            break
        }
    }
    if {$edge eq ""} {
        error "blocks: no input step from $from to $to V"
    }
    set marks {}
    foreach fraction {0.2 0.8} {
        set mark ""
        foreach t [waveform::crossings $times $outputs [expr {$from + $fraction * $step}] $direction] {
            if {$t >= $edge} {
                set mark $t
                break
            }
        }
        if {$mark eq ""} {
            error "blocks: the output never reaches [expr {int($fraction * 100)}] % of the step from $from to $to V"
        }
        lappend marks $mark
    }
    return [expr {0.6 * abs($step) / ([lindex $marks 1] - [lindex $marks 0])}]
}

# bandwidth, the lower of the rising and falling slew rates, and the output range of the buffer
proc blocks::buffer {ac_table step_table vdd} {
    variable slew_steps
    variable range_span
    set times [waveform::column $step_table time]
    set inputs [waveform::column $step_table v(bin)]
    set outputs [waveform::column $step_table v(vtune)]
    lassign $slew_steps low high
    set rising [slew $times $inputs $outputs $low $high]
    set falling [slew $times $inputs $outputs $high $low]
    return [dict create buffer_bw [bandwidth $ac_table v(vtune)] buffer_slew [expr {min($rising, $falling)}] \
        vtune_min [settled $times $inputs $outputs 0.0 $range_span] \
        vtune_max [settled $times $inputs $outputs $vdd $range_span]]
}

# time per period during which UP and DN are both high, in the settled window at zero phase offset
proc blocks::pfd_reset {table vdd} {
    set times [waveform::column $table time]
    set half [expr {0.5 * $vdd}]
    foreach window [pfd::settled $table $vdd] {
        lassign $window kind offset start stop count
        if {$kind eq "offset" && abs($offset) <= $pfd::offset_tolerance} {
            set high [waveform::both_high_time $times [waveform::column $table v(up)] [waveform::column $table v(dn)] \
                $half $start $stop]
            if {$high <= 0} {
                error "blocks: UP and DN are never high together at zero offset"
            }
            return [expr {$high / $count}]
        }
    }
    error "blocks: no settled window at zero phase offset"
}

# values printed as "name = number", the last of each name
proc blocks::printed {text names} {
    set result [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*(\w+)\s*=\s*(\S+)\s*$} $line -> name value] && $name in $names} {
            if {![string is double -strict $value]} {
                error "blocks: $name is '$value', not a number"
            }
            dict set result $name $value
        }
    }
    foreach name $names {
        if {![dict exists $result $name]} {
            error "blocks: no value of $name in the log"
        }
    }
    return $result
}

# the parameter file: entries {name value ...} in order, tables as repeated names
proc blocks::write_params {path corner entries} {
    variable required
    set found [dict create]
    foreach entry $entries {
        set name [lindex $entry 0]
        set values [lrange $entry 1 end]
        if {![regexp {^[a-z][a-z0-9_]*$} $name] || [llength $values] == 0} {
            error "blocks: malformed entry '$entry'"
        }
        set numbers $values
        if {$name in {corner pump}} {
            set numbers [lrange $values [expr {$name eq "pump" ? 2 : 1}] end]
        }
        foreach value $numbers {
            if {![string is double -strict $value] || [regexp -nocase {^[-+]?(inf|nan)} $value]} {
                error "blocks: $name has '$value', not a finite number"
            }
        }
        dict incr found $name
    }
    foreach name $required {
        if {![dict exists $found $name]} {
            error "blocks: no $name"
        }
    }

    set pumps {}
    set offsets {}
    foreach entry $entries {
        switch -- [lindex $entry 0] {
            pump {lappend pumps [lrange $entry 1 2]}
            pfd_charge {lappend offsets [lindex $entry 1]}
        }
    }
    foreach state {up dn both} {
        foreach side {main assist} {
            if {[lsearch -exact $pumps [list $state $side]] < 0} {
                error "blocks: no pump table for $side in state $state"
            }
        }
    }
    set offsets [lsort -real $offsets]
    if {[llength $offsets] < 5 || [lindex $offsets 0] > -39e-12 || [lindex $offsets end] < 39e-12} {
        error "blocks: the pfd charge table must hold 5 or more offsets from -40 to +40 ps"
    }

    set lines [list "# generated by blocks::characterise (tcl/model_blocks.tcl) from block runs at $corner"]
    foreach entry $entries {
        set name [lindex $entry 0]
        set fields [list $name]
        foreach value [lrange $entry 1 end] {
            if {[string is double -strict $value]} {
                set value [format %.6g $value]
            }
            lappend fields $value
        }
        lappend lines [join $fields " "]
    }
    file mkdir [file dirname $path]
    set channel [open $path.new w]
    puts $channel [join $lines \n]
    close $channel
    file rename -force $path.new $path
}

proc blocks::characterise {directory header netlist vdd corner path} {
    variable root
    variable decks
    file mkdir $directory
    foreach {name body} $decks {
        set logs($name) [simulate $directory $name [file join $root $body] $header $netlist]
    }

    set folder [file normalize $directory]
    set network [network [read_ac $folder/network_x.txt] [read_ac $folder/network_filt.txt]]
    set nodes_x [read_ac $folder/nodes_x.txt]
    set nodes_filt [read_ac $folder/nodes_filt.txt]
    set nodes [nodes $nodes_x $nodes_filt]
    set ota [ota_poles $nodes_x $nodes_filt [read_ac $folder/network_filt.txt]]
    set step [ota_step [waveform::read_table $folder/ota_hold.txt] [waveform::read_table $folder/ota_free.txt]]
    set buffer [buffer [read_ac $folder/buffer_ac.txt] [waveform::read_table $folder/buffer_step.txt] $vdd]
    set noise [printed $logs(noise) {ota_nv buffer_nv}]
    set lines [waveform::read_table $folder/pfd_lines.txt]

    set entries [list [list corner $corner] [list vdd $vdd]]
    foreach name {r1 c1 c2} {
        lappend entries [list $name [dict get $network $name]]
    }
    foreach name {cx cfilt} {
        lappend entries [list $name [expr {[dict get $network $name] + [dict get $nodes $name]}]]
    }
    foreach point [pumps [waveform::read_table $folder/pump_sweep.txt] $vdd] {
        lappend entries [list pump {*}$point]
    }
    lappend entries [list ota_gm [dict get $ota ota_gm]]
    foreach point [ota_gain [waveform::read_table $folder/ota_gain.txt]] {
        lappend entries [list ota_gain {*}$point]
    }
    foreach name {ota_pole ota_pole2} {
        lappend entries [list $name [dict get $ota $name]]
    }
    foreach name {ota_isource ota_isink filt_min filt_max} {
        lappend entries [list $name [dict get $step $name]]
    }
    foreach name {buffer_bw buffer_slew vtune_min vtune_max} {
        lappend entries [list $name [dict get $buffer $name]]
    }
    lappend entries [list pfd_reset [pfd_reset $lines $vdd]]
    foreach record [pfd::charges $lines $vdd] {
        lappend entries [list pfd_charge [lindex $record 0] [lindex $record 1]]
    }
    lappend entries [list noise_ota [expr {[dict get $noise ota_nv] * 1e-9}]]
    lappend entries [list noise_buffer [expr {[dict get $noise buffer_nv] * 1e-9}]]
    write_params $path $corner $entries
}
