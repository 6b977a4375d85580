source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $root tcl merge_fingers.tcl]
set channel [open [file join $root tests cases extracted_fingers.spice]]
set netlist [read $channel]
close $channel

proc devices {text} {
    lmap line [split $text \n] {
        if {![string match X* $line]} continue
        set line
    }
}

test merge-fingers {two fingers drawn either way round become one device with their areas summed} -body {
    lindex [devices [merge::netlist $netlist]] 0
} -result {X0 OUT A mid VSS sky130_fd_pr__nfet_01v8 w=12 l=0.3 nf=2 ad=1.8 as=2.7 pd=13 ps=19.5}

test merge-lengths {devices of another length stay apart} -body {
    lrange [devices [merge::netlist $netlist]] 1 2
} -result {{X3 VSS B mid VSS sky130_fd_pr__nfet_01v8 w=6 l=0.6 nf=1 ad=1.8 as=1.8 pd=13 ps=13} {X4 VSS B mid VSS sky130_fd_pr__nfet_01v8 w=6 l=1.2 nf=1 ad=1.8 as=1.8 pd=13 ps=13}}

test merge-dummies {a shorted dummy goes, a dummy on a signal net stays} -body {
    set names [lmap line [devices [merge::netlist $netlist]] {lindex $line 0}]
} -result {X0 X3 X4 X5}

test merge-wires {wire capacitors and the subcircuit lines are kept} -body {
    set text [merge::netlist $netlist]
    list [regexp -line {^Cw0 OUT VSS 2.5e-15$} $text] [regexp -line {^Cw1 A mid 1e-16$} $text] \
        [regexp -line {^\.ends cell$} [lindex [split [string trimright $text] \n] end]]
} -result {1 1 1}

test merge-garbled {an unreadable parameter fails} -body {
    merge::netlist [string map {w=2 w=2x} $netlist]
} -returnCodes error -match glob -result {*unread parameter 'w=2x'*}

test merge-no-width {a device without its width fails} -body {
    merge::netlist [string map {" w=2 l=0.15" " l=0.15"} $netlist]
} -returnCodes error -match glob -result {*no w in*}

test merge-no-ends {a netlist cut short fails} -body {
    merge::netlist [string map {.ends {}} $netlist]
} -returnCodes error -match glob -result {*no .ends*}

cleanupTests
