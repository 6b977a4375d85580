set output build/layout/pump_pair.gds

set track_pitch 0.4
set gap 0.7
set bus_pitch 0.8

# geometry helpers, in um on the 5 nm grid
proc um {value} {
    format %.3f [expr {round($value * 200.0) / 200.0}]
}

proc rect {layer x1 y1 x2 y2} {
    box [um [expr {min($x1, $x2)}]]um [um [expr {min($y1, $y2)}]]um \
        [um [expr {max($x1, $x2)}]]um [um [expr {max($y1, $y2)}]]um
    paint $layer
}

# metal pads reach 30 nm past each via in one direction, as via.5a and met2.5 ask
proc via1 {x y} {
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect metal2 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect metal2 [expr {$x - 0.185}] [expr {$y - 0.14}] [expr {$x + 0.185}] [expr {$y + 0.14}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

# finger pitch of the kit generator; below 0.26 um it staggers the gate contacts
proc finger_pitch {l nf} {
    expr {($l < 0.26 && $nf > 1) ? 0.48 : $l + 0.29}
}

# device cells, one generated cell for each size
array set kind {
    source      {pfet 15   0.5  2}
    pswitch     {pfet 6    0.15 8}
    preplica    {pfet 6    0.15 2}
    nswitch     {nfet 6    0.15 2}
    nreplica    {nfet 3    0.15 1}
    cascode     {nfet 6.25 0.3  2}
    sink        {nfet 6.25 0.6  2}
}

load pump_pair -silent
foreach name [array names kind] {
    lassign $kind($name) fet w l nf
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__${fet}_01v8 template w $w l $l nf $nf guard 0
    select cell template
    set cell($name) [instance list celldef]
    delete
}

proc width_of {name} {
    lassign $::kind($name) fet w l nf
    expr {$nf * [finger_pitch $l $nf] + 0.29}
}

# tracks: horizontal metal2, one for each net over a row, joined to the strips below
set tracks {}

proc track {id net y} {
    lappend ::tracks $id
    set ::track_net($id) $net
    set ::track_y($id) $y
    set ::track_x($id) {}
}

proc touch {id x} {
    lappend ::track_x($id) $x
}

proc connect {id x} {
    via1 $x $::track_y($id)
    touch $id $x
}

# distance from a row's centre to its ring line
proc reach {w gates} {
    if {$gates == 0} {
        return [expr {$w / 2.0 + 1.2}]
    }
    expr {$w / 2.0 + 0.85 + ($gates - 1) * $::track_pitch + 0.7}
}

proc row_width {slots} {
    set total [expr {-$::gap}]
    foreach slot $slots {
        set total [expr {$total + [width_of [lindex $slot 0]] + $::gap}]
    }
    return $total
}

# one row: slots are {kind even_net odd_net gate_net side}, or {kind dummy}
proc row {name yc w sd top bottom slots} {
    set count [llength $sd]
    set index 0
    foreach net $sd {
        track $name.$net $net [expr {$yc + (($count - 1) / 2.0 - $index) * $::track_pitch}]
        incr index
    }
    foreach side {top bottom} sign {1 -1} {
        set index 0
        foreach net [set $side] {
            track $name.$side.$net $net \
                [expr {$yc + $sign * ($w / 2.0 + 0.85 + $index * $::track_pitch)}]
            incr index
        }
    }

    set x [expr {-[row_width $slots] / 2.0}]
    set number 0
    foreach slot $slots {
        lassign $slot type even odd gate side
        lassign $::kind($type) fet dw l nf
        set pitch [finger_pitch $l $nf]
        set cx [expr {$x + [width_of $type] / 2.0}]
        set x [expr {$x + [width_of $type] + $::gap}]
        getcell $::cell($type) child 0 0 parent [um $cx]um [um $yc]um
        identify ${name}_[incr number]
        set first [expr {$cx - $nf * $pitch / 2.0}]
        set last [expr {$cx + $nf * $pitch / 2.0}]

        # dummies: gate, drain and source on the ring
        if {$even eq "dummy"} {
            set edge [expr {$dw / 2.0 + 0.435}]
            rect metal1 [expr {$first - 0.115}] [expr {$yc - $edge}] \
                [expr {$last + 0.115}] [expr {$yc + $edge}]
            set ring [expr {$cx < 0 ? $::ring_left : $::ring_right}]
            rect metal1 $cx [expr {$yc - 0.5}] $ring [expr {$yc + 0.5}]
            continue
        }

        # drain and source strips
        for {set strip 0} {$strip <= $nf} {incr strip} {
            set net [expr {$strip % 2 ? $odd : $even}]
            connect $name.$net [expr {$first + $strip * $pitch}]
        }

        # gate contacts joined on both sides, then a stub from the chosen side to its track
        set sign [expr {$side eq "top" ? 1 : -1}]
        set f0 [expr {$first + $pitch / 2.0}]
        set f1 [expr {$last - $pitch / 2.0}]
        # staggered contacts reach only every other finger, so poly joins them on the chosen side
        if {$l < 0.26 && $nf > 1} {
            rect poly [expr {$f0 - 0.165}] [expr {$yc + $sign * ($dw / 2.0 + 0.13)}] \
                [expr {$f1 + 0.165}] [expr {$yc + $sign * ($dw / 2.0 + 0.485)}]
        }
        foreach bar_sign {1 -1} {
            rect metal1 [expr {min($f0, $cx) - 0.2}] [expr {$yc + $bar_sign * ($dw / 2.0 + 0.16)}] \
                [expr {max($f1, $cx) + 0.2}] [expr {$yc + $bar_sign * ($dw / 2.0 + 0.435)}]
        }
        set bar [expr {$yc + $sign * ($dw / 2.0 + 0.16)}]
        set id $name.$side.$gate
        rect metal1 [expr {$cx - 0.13}] $bar [expr {$cx + 0.13}] \
            [expr {$::track_y($id) + $sign * 0.18}]
        connect $id $cx
    }
}

# guard ring on its centre lines: tap, local interconnect and metal1
proc ring {x1 y1 x2 y2 contact diffusion} {
    box [um $x1]um [um $y1]um [um $x2]um [um $y2]um
    suspendall
    tech unlock *
    sky130::guard_ring_draw $contact $diffusion
    tech revert
    resumeall
    foreach {a b c d} [list $x1 $y1 $x2 $y1  $x1 $y2 $x2 $y2] {
        rect mcon [expr {$a + 0.3}] [expr {$b - 0.085}] [expr {$c - 0.3}] [expr {$d + 0.085}]
        rect metal1 [expr {$a - 0.115}] [expr {$b - 0.115}] [expr {$c + 0.115}] [expr {$d + 0.115}]
    }
    foreach {a b c d} [list $x1 $y1 $x1 $y2  $x2 $y1 $x2 $y2] {
        rect mcon [expr {$a - 0.085}] [expr {$b + 0.3}] [expr {$c + 0.085}] [expr {$d - 0.3}]
        rect metal1 [expr {$a - 0.115}] [expr {$b - 0.115}] [expr {$c + 0.115}] [expr {$d + 0.115}]
    }
}

# a row of half units: each mirrored about the centre, dummies at both ends
proc halves {type units} {
    set half {M A M A RM RA A M A M}
    set slots [list [list $type dummy]]
    foreach part [concat $half [lreverse $half]] {
        lappend slots [dict get $units $part]
    }
    lappend slots [list $type dummy]
}

set rows(sources) [list 15 {SP_M RP_M VDD RP_A SP_A} {PG_M} {PG_A} [halves source {
    M  {source VDD SP_M PG_M top}
    A  {source VDD SP_A PG_A bottom}
    RM {source VDD RP_M PG_M top}
    RA {source VDD RP_A PG_A bottom}
}]]

set rows(cascodes) [list 6.25 {SN_M RN_M SC_M RC_M RC_A SC_A RN_A SN_A} {NC} {} [halves cascode {
    M  {cascode SC_M SN_M NC top}
    A  {cascode SC_A SN_A NC top}
    RM {cascode RC_M RN_M NC top}
    RA {cascode RC_A RN_A NC top}
}]]

set rows(sinks) [list 6.25 {SC_M RC_M VSS RC_A SC_A} {NB} {} [halves sink {
    M  {sink VSS SC_M NB top}
    A  {sink VSS SC_A NB top}
    RM {sink VSS RC_M NB top}
    RA {sink VSS RC_A NB top}
}]]

# steering switches: each pump's four and each replica's pair mirrored about the centre
proc switches {type dummy rail gates} {
    lassign $gates out dump sink_out sink_dump
    set slots [list [list $dummy dummy]]
    foreach {role pump} {out M  out A  dump M  dump A  RO M  RO A  RK A  RK M
            sink_dump A  sink_dump M  sink_out A  sink_out M} {
        set side [expr {$pump eq "M" ? "top" : "bottom"}]
        switch $role {
            out       {set slot [list ${type}switch SP_$pump OUT_$pump ${out}_$pump]}
            dump      {set slot [list ${type}switch SP_$pump DMP_$pump ${dump}_$pump]}
            sink_out  {set slot [list ${type}switch SN_$pump OUT_$pump ${sink_out}_$pump]}
            sink_dump {set slot [list ${type}switch SN_$pump DMP_$pump ${sink_dump}_$pump]}
            RO        {set slot [list ${type}replica RP_$pump REP_$pump $rail]}
            RK        {set slot [list ${type}replica RN_$pump REP_$pump $rail]}
        }
        lappend slots [concat $slot $side]
    }
    lappend slots [list $dummy dummy]
}

set switch_tracks {SP_M OUT_M DMP_M SN_M RP_M REP_M RN_M RN_A REP_A RP_A SN_A DMP_A OUT_A SP_A}
set rows(pswitches) [list 6 $switch_tracks {SRC_M SRCB_M SNK_M SNKB_M VSS} {SRC_A SRCB_A SNK_A SNKB_A VSS} \
    [switches p preplica VSS {SRCB SRC SNKB SNK}]]
set rows(nswitches) [list 6 $switch_tracks {SRC_M SRCB_M SNK_M SNKB_M VDD} {SRC_A SRCB_A SNK_A SNKB_A VDD} \
    [switches n nswitch VDD {SRC SRCB SNK SNKB}]]

# ring width from the widest row
set widest 0
foreach name [array names rows] {
    set widest [expr {max($widest, [row_width [lindex $rows($name) 4]])}]
}
set ring_left [expr {-$widest / 2.0 - 1.0}]
set ring_right [expr {$widest / 2.0 + 1.0}]

# rows from the top, sharing ring lines within each well
set lines {}
set y 0
foreach group {{sources pswitches} {nswitches cascodes sinks}} rail {VDD VSS} taps {{nsc nsd} {psc psd}} {
    set top_line $y
    lappend lines $y $rail
    foreach name $group {
        lassign $rows($name) w sd top bottom slots
        set yc [expr {$y - [reach $w [llength $top]]}]
        row $name $yc $w $sd $top $bottom $slots
        set y [expr {$yc - [reach $w [llength $bottom]]}]
        lappend lines $y $rail
        ring $ring_left $y $ring_right [expr {$yc + [reach $w [llength $top]]}] {*}$taps
    }
    if {$rail eq "VDD"} {
        rect nwell [expr {$ring_left - 0.4}] [expr {$y - 0.4}] [expr {$ring_right + 0.4}] [expr {$top_line + 0.4}]
    }
    set y [expr {$y - 2.5}]
}

# ring lines carry their rail on metal2 too
set number 0
foreach {y rail} $lines {
    set id ring[incr number]
    track $id $rail $y
    for {set x [expr {$ring_left + 1.0}]} {$x < $ring_right - 1.0} {set x [expr {$x + 4.0}]} {
        connect $id $x
    }
}

# vertical metal3 buses: main pump on the left, assist pump on the right
set bus_nets {SP RP OUT DMP REP SN RN SC RC SRC SRCB SNK SNKB VSS VDD}
set index 0
foreach net $bus_nets {
    set offset [expr {1.0 + $index * $bus_pitch}]
    if {$net in {VSS VDD}} {
        set bus(left,$net) [expr {$ring_left - $offset}]
        set bus(right,$net) [expr {$ring_right + $offset}]
    } else {
        set bus(left,${net}_M) [expr {$ring_left - $offset}]
        set bus(right,${net}_A) [expr {$ring_right + $offset}]
    }
    incr index
}
set edge_left [expr {$ring_left - 1.0 - $index * $bus_pitch}]
set edge_right [expr {$ring_right + 1.0 + $index * $bus_pitch}]

# ports: the named track runs on to the cell edge
set ports {
    VDD ring1 left  NB sinks.top.NB left  NC cascodes.top.NC left
    PG_M sources.top.PG_M left  PG_A sources.bottom.PG_A right
    OUT_M nswitches.OUT_M left  DMP_M nswitches.DMP_M left  REP_M nswitches.REP_M left
    OUT_A nswitches.OUT_A right  DMP_A nswitches.DMP_A right  REP_A nswitches.REP_A right
    SRC_M nswitches.top.SRC_M left  SRCB_M nswitches.top.SRCB_M left
    SNK_M nswitches.top.SNK_M left  SNKB_M nswitches.top.SNKB_M left
    SRC_A nswitches.bottom.SRC_A right  SRCB_A nswitches.bottom.SRCB_A right
    SNK_A nswitches.bottom.SNK_A right  SNKB_A nswitches.bottom.SNKB_A right
}
lappend ports VSS ring$number left
foreach {net id side} $ports {
    touch $id [set edge_$side]
    set port($id) [list $net $side]
}

# tracks drawn last, from their leftmost to their rightmost reach
foreach id $tracks {
    set net $track_net($id)
    set y $track_y($id)
    foreach side {left right} {
        if {[info exists bus($side,$net)]} {
            via2 $bus($side,$net) $y
            touch $id $bus($side,$net)
            lappend bus_y($side,$net) $y
        }
    }
    set xs [lsort -real $track_x($id)]
    set x1 [expr {[lindex $xs 0] - 0.2}]
    set x2 [expr {[lindex $xs end] + 0.2}]
    if {[info exists port($id)]} {
        lassign $port($id) name side
        set edge [set edge_$side]
        if {$side eq "left"} {
            set x1 $edge
            set inner [expr {$edge + 0.4}]
        } else {
            set x2 $edge
            set inner [expr {$edge - 0.4}]
        }
    }
    rect metal2 $x1 [expr {$y - 0.1}] $x2 [expr {$y + 0.1}]
    if {[info exists port($id)]} {
        rect metal2 $edge [expr {$y - 0.1}] $inner [expr {$y + 0.1}]
        label $name c metal2
        port make
    }
}

foreach key [array names bus_y] {
    set x $bus($key)
    set ys [lsort -real $bus_y($key)]
    rect metal3 [expr {$x - 0.2}] [expr {[lindex $ys 0] - 0.25}] [expr {$x + 0.2}] [expr {[lindex $ys end] + 0.25}]
}

select top cell
file mkdir [file dirname $output]
gds write $output
quit -noprompt
