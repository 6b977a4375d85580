# merges the fingers of an extracted netlist into one transistor per device and drops shorted dummies
# usage: tclsh tcl/merge_fingers.tcl IN OUT

namespace eval merge {}

# one transistor line: name, nets d g s b, model and its parameters
proc merge::parse {line} {
    set words [regexp -all -inline {\S+} $line]
    if {[llength $words] < 6} {
        error "merge: short device line: $line"
    }
    lassign $words name d g s b model
    set params [dict create]
    foreach word [lrange $words 6 end] {
        if {![regexp {^([a-z]+)=([-+0-9.eE]+)(meg|[fpnumk]?)$} $word -> key value suffix]} {
            error "merge: unread parameter '$word' in: $line"
        }
        dict set params $key [expr {$value * [dict get {"" 1 f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6} $suffix]}]
    }
    foreach key {w l ad as pd ps} {
        if {![dict exists $params $key]} {
            error "merge: no $key in: $line"
        }
    }
    if {![dict exists $params nf]} {
        dict set params nf 1
    }
    return [list $name $d $g $s $b $model $params]
}

# drain first by name, so that fingers drawn either way round meet; source and drain areas swap with them
proc merge::oriented {d s params} {
    if {[string compare $d $s] <= 0} {
        return [list $d $s $params]
    }
    set swapped [dict replace $params ad [dict get $params as] as [dict get $params ad] \
        pd [dict get $params ps] ps [dict get $params pd]]
    return [list $s $d $swapped]
}

proc merge::netlist {text} {
    set out {}
    set groups [dict create]
    set order {}
    foreach line [split $text \n] {
        if {[string match {\**} $line]} {
            continue
        }
        if {![regexp {^[Xx]} $line]} {
            lappend out $line
            continue
        }
        lassign [parse $line] name d g s b model params
        # a shorted dummy: every terminal on one net
        if {$d eq $g && $g eq $s && $s eq $b} {
            continue
        }
        lassign [oriented $d $s $params] d s params
        set width [expr {[dict get $params w] / [dict get $params nf]}]
        set key [list $d $g $s $b $model [dict get $params l] $width]
        if {![dict exists $groups $key]} {
            lappend order $key
            dict set groups $key [dict create name $name w 0 nf 0 ad 0 as 0 pd 0 ps 0]
        }
        set sum [dict get $groups $key]
        foreach field {w nf ad as pd ps} {
            dict set sum $field [expr {[dict get $sum $field] + [dict get $params $field]}]
        }
        dict set groups $key $sum
    }
    set devices {}
    foreach key $order {
        lassign $key d g s b model l
        set sum [dict get $groups $key]
        lappend devices [format "%s %s %s %s %s %s w=%.6g l=%s nf=%d ad=%.6g as=%.6g pd=%.6g ps=%.6g" \
            [dict get $sum name] $d $g $s $b $model [dict get $sum w] $l [dict get $sum nf] \
            [dict get $sum ad] [dict get $sum as] [dict get $sum pd] [dict get $sum ps]]
    }
    # devices go in front of the .ends line
    set ends [lsearch -regexp $out {^\.ends}]
    if {$ends < 0} {
        error "merge: no .ends line"
    }
    return [join [concat [lrange $out 0 [expr {$ends - 1}]] $devices [lrange $out $ends end]] \n]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh tcl/merge_fingers.tcl IN OUT"
        exit 1
    }
    lassign $argv in out
    if {[catch {
        set file [open $in]
        set text [read $file]
        close $file
        set merged [merge::netlist $text]
        set file [open $out w]
        puts -nonewline $file "* written by tcl/merge_fingers.tcl from [file tail $in]: fingers merged, shorted dummies dropped\n$merged"
        close $file
    } message]} {
        puts stderr $message
        exit 1
    }
}
