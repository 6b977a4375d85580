set output build/layout/pump_pair.gds

set gap 0.7
set space 0.3
set gate_pitch 0.4

# geometry helpers, in um on the 5 nm grid
proc um {value} {
    format %.3f [expr {round($value * 200.0) / 200.0}]
}

proc rect {layer x1 y1 x2 y2} {
    box [um [expr {min($x1, $x2)}]]um [um [expr {min($y1, $y2)}]]um \
        [um [expr {max($x1, $x2)}]]um [um [expr {max($y1, $y2)}]]um
    paint $layer
}

# a column of via1 cuts on a strip, at least one cut high; metal1 reaches 30 nm past it at both
# ends and metal2 at both sides, as via.5a and met2.5 ask
proc via1 {x y1 y2} {
    set grow [expr {max(0.0, (0.26 - ($y2 - $y1)) / 2.0)}]
    set y1 [expr {$y1 - $grow}]
    set y2 [expr {$y2 + $grow}]
    rect metal1 [expr {$x - 0.13}] [expr {$y1 - 0.03}] [expr {$x + 0.13}] [expr {$y2 + 0.03}]
    rect metal2 [expr {$x - 0.16}] $y1 [expr {$x + 0.16}] $y2
    rect via1 [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $y2
}

# an array of via2 cuts where a metal3 strap crosses a metal2 track, at least one cut in size;
# metal2 runs 45 nm past it at both sides
proc via2 {x1 y1 x2 y2} {
    set grow [expr {max(0.0, (0.28 - ($y2 - $y1)) / 2.0)}]
    set y1 [expr {$y1 - $grow}]
    set y2 [expr {$y2 + $grow}]
    rect metal2 [expr {$x1 - 0.045}] $y1 [expr {$x2 + 0.045}] $y2
    rect via2 $x1 $y1 $x2 $y2
}

# metal3 over a track reaches past a one-cut via2 on a narrow track
proc cover {id} {
    expr {max($::track_w($id) / 2.0, 0.19)}
}

# finger pitch of the kit generator; below 0.26 um it staggers the gate contacts
proc finger_pitch {l nf} {
    expr {($l < 0.26 && $nf > 1) ? 0.48 : $l + 0.29}
}

# device cells, one generated cell for each size: model, finger width, l, fingers
array set kind {
    source      {pfet_01v8     15   0.5  2}
    pmid        {pfet_01v8_lvt 12   0.35 4}
    pmid_rep    {pfet_01v8_lvt 12   0.35 1}
    prail       {pfet_01v8     12.5 0.15 4}
    prail_rep   {pfet_01v8     12.5 0.15 1}
    nmid        {nfet_01v8_lvt 12   0.15 8}
    nmid_rep    {nfet_01v8_lvt 12   0.15 2}
    nrail       {nfet_01v8     12   0.15 1}
    nrail_rep   {nfet_01v8     3    0.15 1}
    cascode     {nfet_01v8     6.25 0.3  2}
    sink        {nfet_01v8     6.25 0.6  2}
}

load pump_pair -silent
foreach name [array names kind] {
    lassign $kind($name) model w l nf
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$model template w $w l $l nf $nf guard 0
    select cell template
    set cell($name) [instance list celldef]
    delete
}

proc width_of {name} {
    lassign $::kind($name) model w l nf
    expr {$nf * [finger_pitch $l $nf] + 0.29}
}

# tracks: horizontal metal2, one for each net over a row, joined to the strips below
set tracks {}

proc track {id net y width} {
    lappend ::tracks $id
    set ::track_net($id) $net
    set ::track_y($id) $y
    set ::track_w($id) $width
    set ::track_x($id) {}
}

proc touch {id x} {
    lappend ::track_x($id) $x
}

# a strip of a device of height h centred on yc meets its track
proc connect {id x yc h} {
    set half [expr {$::track_w($id) / 2.0}]
    set y1 [expr {max($::track_y($id) - $half + 0.05, $yc - $h / 2.0 + 0.03)}]
    set y2 [expr {min($::track_y($id) + $half - 0.05, $yc + $h / 2.0 - 0.03)}]
    via1 $x $y1 $y2
    touch $id $x
}

# distance from a row's centre to its ring line
proc reach {w gates} {
    if {$gates == 0} {
        return [expr {$w / 2.0 + 1.2}]
    }
    expr {$w / 2.0 + 0.85 + ($gates - 1) * $::gate_pitch + 0.7}
}

proc row_width {slots pitch} {
    if {$pitch > 0} {
        return [expr {([llength $slots] - 1) * $pitch + [width_of [lindex $slots 0 0]]}]
    }
    set total [expr {-$::gap}]
    foreach slot $slots {
        set total [expr {$total + [width_of [lindex $slot 0]] + $::gap}]
    }
    return $total
}

# one row. sd: strip tracks from the top, each {nets width}; a pair of nets puts the main
# pump's track on the left and the assist's on the right at one height; a net in local gets
# a short track over each device. top, bottom: gate tracks from the row outward, each {nets}.
# slots: {kind even_net odd_net gate_net side}, or {kind dummy}; pitch 0 packs them.
proc row {name yc w pitch sd top bottom slots {local {}}} {
    set band [expr {-$::space}]
    foreach entry $sd {
        set band [expr {$band + [lindex $entry 1] + $::space}]
    }
    set y [expr {$yc + $band / 2.0}]
    foreach entry $sd {
        lassign $entry nets width
        foreach net $nets {
            set ::level($name.$net) [expr {$y - $width / 2.0}]
            set ::level_w($name.$net) $width
            if {$net ni $local} {
                track $name.$net $net [expr {$y - $width / 2.0}] $width
            }
        }
        set y [expr {$y - $width - $::space}]
    }
    foreach side {top bottom} sign {1 -1} {
        set index 0
        foreach nets [set $side] {
            foreach net $nets {
                track $name.gate.$net $net \
                    [expr {$yc + $sign * ($w / 2.0 + 0.85 + $index * $::gate_pitch)}] 0.2
            }
            incr index
        }
    }

    set x [expr {-[row_width $slots $pitch] / 2.0}]
    set number 0
    foreach slot $slots {
        lassign $slot type even odd gate side
        lassign $::kind($type) model dw l nf
        set fp [finger_pitch $l $nf]
        if {$pitch > 0} {
            set cx [expr {-([llength $slots] - 1) * $pitch / 2.0 + $number * $pitch}]
        } else {
            set cx [expr {$x + [width_of $type] / 2.0}]
            set x [expr {$x + [width_of $type] + $::gap}]
        }
        getcell $::cell($type) child 0 0 parent [um $cx]um [um $yc]um
        identify ${name}_[incr number]
        set ::slot_x($name,$number) $cx
        set first [expr {$cx - $nf * $fp / 2.0}]
        set last [expr {$cx + $nf * $fp / 2.0}]

        # dummies: gate, drain and source on the ring
        if {$even eq "dummy"} {
            set edge [expr {$dw / 2.0 + 0.435}]
            rect metal1 [expr {$first - 0.115}] [expr {$yc - $edge}] \
                [expr {$last + 0.115}] [expr {$yc + $edge}]
            set ring [expr {$cx < 0 ? $::ring_left : $::ring_right}]
            rect metal1 $cx [expr {$yc - 0.5}] $ring [expr {$yc + 0.5}]
            continue
        }
        set ::slot_x($name,$even,$odd) $cx

        # drain and source strips, to a track of the row or to a short one of their own
        for {set strip 0} {$strip <= $nf} {incr strip} {
            set net [expr {$strip % 2 ? $odd : $even}]
            set id $name.$net
            if {$net in $local} {
                set id $name.$net.$number
                if {$id ni $::tracks} {
                    track $id $net $::level($name.$net) $::level_w($name.$net)
                }
            }
            connect $id [expr {$first + $strip * $fp}] $yc $dw
        }

        # gate contacts joined on both sides, then a stub from the chosen side to its track
        set sign [expr {$side eq "top" ? 1 : -1}]
        set f0 [expr {$first + $fp / 2.0}]
        set f1 [expr {$last - $fp / 2.0}]
        # staggered contacts reach only every other finger, so poly joins them on the chosen side
        if {$l < 0.26 && $nf > 1} {
            rect poly [expr {$f0 - 0.165}] [expr {$yc + $sign * ($dw / 2.0 + 0.13)}] \
                [expr {$f1 + 0.165}] [expr {$yc + $sign * ($dw / 2.0 + 0.485)}]
        }
        foreach bar_sign {1 -1} {
            rect metal1 [expr {min($f0, $cx) - 0.2}] [expr {$yc + $bar_sign * ($dw / 2.0 + 0.16)}] \
                [expr {max($f1, $cx) + 0.2}] [expr {$yc + $bar_sign * ($dw / 2.0 + 0.435)}]
        }
        set id $name.gate.$gate
        set bar [expr {$yc + $sign * ($dw / 2.0 + 0.16)}]
        set ty $::track_y($id)
        rect metal1 [expr {$cx - 0.13}] $bar [expr {$cx + 0.13}] [expr {$ty + $sign * 0.16}]
        via1 $cx [expr {$ty - 0.1}] [expr {$ty + 0.1}]
        touch $id $cx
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

# a row of half units on one pitch: each mirrored about the centre, dummies at both ends
proc halves {type units} {
    set half {M A M A RM RA A M A M}
    set slots [list [list $type dummy]]
    foreach part [concat $half [lreverse $half]] {
        lappend slots [dict get $units $part]
    }
    lappend slots [list $type dummy]
}

# the pitch of the widest half unit, so that sources, cascodes and sinks stand in columns
set pitch [expr {[width_of sink] + $gap}]

set rows(sources) [list 15 $pitch {{SP_M 3.4} {RP_M 0.6} {VDD 3.4} {RP_A 0.6} {SP_A 3.4}} {PG_M} {PG_A} \
    [halves source {
    M  {source VDD SP_M PG_M top}
    A  {source VDD SP_A PG_A bottom}
    RM {source VDD RP_M PG_M top}
    RA {source VDD RP_A PG_A bottom}
}]]

# each column's cascode meets its sink through a short track of its own and a strap, so the
# tracks along the sink row carry little current
set rows(cascodes) [list 6.25 $pitch {{SN_M 1.5} {SN_A 1.5} {RN_M 0.4} {RN_A 0.4} {{SC_M SC_A RC_M RC_A} 1.0}} \
    {NC} {} [halves cascode {
    M  {cascode SC_M SN_M NC top}
    A  {cascode SC_A SN_A NC top}
    RM {cascode RC_M RN_M NC top}
    RA {cascode RC_A RN_A NC top}
}] {SC_M SC_A RC_M RC_A}]

set rows(sinks) [list 6.25 $pitch {{SC_M 1.0} {SC_A 1.0} {RC_M 0.4} {RC_A 0.4} {VSS 2.0}} {NB} {} [halves sink {
    M  {sink VSS SC_M NB top}
    A  {sink VSS SC_A NB top}
    RM {sink VSS RC_M NB top}
    RA {sink VSS RC_A NB top}
}]]

# steering switches: the main pump's on the left, beside its buses, and the assist's mirrored
# on the right. each row lists the main pump's from the edge: the two to OUT beside the output
# strap (in the pmos row the sink one first, which carries the current at 1.3 v, in the nmos row
# the source one, which carries it at 0.5 v), then the two to DMP, then the replica pair
proc switches {roles dummy side} {
    set slots [list [list $dummy dummy]]
    foreach pump {M A} {
        set part {}
        foreach {type even odd gate} $roles {
            if {$gate ni {VDD VSS}} {
                set gate ${gate}_$pump
            }
            lappend part [list $type ${even}_$pump ${odd}_$pump $gate $side]
        }
        lappend slots {*}[expr {$pump eq "M" ? $part : [lreverse $part]}]
    }
    lappend slots [list $dummy dummy]
}

# the gate tracks of both rows in one order, so that each line's bus has the same length
set switch_gates {{SRC_M SRC_A} {SRCB_M SRCB_A} {SNK_M SNK_A} {SNKB_M SNKB_A}}
set rows(pswitches) [list 12 0 {{{SP_M SP_A} 2.4} {{OUT_M OUT_A} 2.4} {{DMP_M DMP_A} 1.6} {{SN_M SN_A} 2.0}
    {{RP_M RP_A} 0.5} {{REP_M REP_A} 0.5} {{RN_M RN_A} 0.5}} {} [concat $switch_gates VSS] [switches {
    prail     SN OUT SNKB
    pmid      SP OUT SRCB
    pmid      SP DMP SRC
    prail     SN DMP SNK
    pmid_rep  RP REP VSS
    prail_rep RN REP VSS
} prail_rep bottom]]
set rows(nswitches) [list 12 0 {{{SP_M SP_A} 2.4} {{OUT_M OUT_A} 2.4} {{RP_M RP_A} 0.5} {{REP_M REP_A} 0.5}
    {{DMP_M DMP_A} 1.6} {{SN_M SN_A} 2.0} {{RN_M RN_A} 0.5}} [concat [lreverse $switch_gates] VDD] {} [switches {
    nrail     SP OUT SRC
    nmid      SN OUT SNK
    nrail     SP DMP SRCB
    nmid      SN DMP SNKB
    nrail_rep RP REP VDD
    nmid_rep  RN REP VDD
} nrail top]]

# ring width from the widest row
set widest 0
foreach name [array names rows] {
    lassign $rows($name) w row_pitch sd top bottom slots
    set widest [expr {max($widest, [row_width $slots $row_pitch])}]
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
        lassign $rows($name) w row_pitch sd top bottom slots local
        set yc [expr {$y - [reach $w [llength $top]]}]
        row $name $yc $w $row_pitch $sd $top $bottom $slots $local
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
    track $id $rail $y 0.2
    for {set x [expr {$ring_left + 1.0}]} {$x < $ring_right - 1.0} {set x [expr {$x + 4.0}]} {
        via1 $x [expr {$y - 0.1}] [expr {$y + 0.1}]
        touch $id $x
    }
}

# vertical metal3 straps inside the core join a net's tracks in several rows
proc strap {x width ids} {
    set ys {}
    foreach id $ids {
        set half [expr {$::track_w($id) / 2.0}]
        via2 [expr {$x - $width / 2.0 + 0.03}] [expr {$::track_y($id) - $half + 0.05}] \
            [expr {$x + $width / 2.0 - 0.03}] [expr {$::track_y($id) + $half - 0.05}]
        touch $id [expr {$x - $width / 2.0}]
        touch $id [expr {$x + $width / 2.0}]
        lappend ys [expr {$::track_y($id) - [cover $id]}] [expr {$::track_y($id) + [cover $id]}]
    }
    set ys [lsort -real $ys]
    rect metal3 [expr {$x - $width / 2.0}] [lindex $ys 0] [expr {$x + $width / 2.0}] [lindex $ys end]
}

# each pump's source current comes down to its switches over each source switch, and its sink
# current goes down from over each sink switch; the replica branch has one strap a side
set sp_strap [expr {min(4.0, [width_of pmid] - 0.5)}]
foreach pump {M A} {
    strap $slot_x(pswitches,SP_$pump,OUT_$pump) $sp_strap \
        [list sources.SP_$pump pswitches.SP_$pump nswitches.SP_$pump]
    strap $slot_x(pswitches,SP_$pump,DMP_$pump) $sp_strap \
        [list sources.SP_$pump pswitches.SP_$pump nswitches.SP_$pump]
    strap $slot_x(pswitches,SN_$pump,OUT_$pump) 2.0 \
        [list pswitches.SN_$pump nswitches.SN_$pump cascodes.SN_$pump]
    strap $slot_x(pswitches,SN_$pump,DMP_$pump) 2.0 \
        [list pswitches.SN_$pump nswitches.SN_$pump cascodes.SN_$pump]
    strap $slot_x(pswitches,RP_$pump,REP_$pump) 0.8 \
        [list sources.RP_$pump pswitches.RP_$pump nswitches.RP_$pump]
    strap $slot_x(pswitches,RN_$pump,REP_$pump) 0.5 \
        [list pswitches.RN_$pump nswitches.RN_$pump cascodes.RN_$pump]
}

# each pump's output joins its two switch rows beside the switches, between the ring and the rows
set row_end [expr {-max([row_width [lindex $rows(pswitches) 5] 0], [row_width [lindex $rows(nswitches) 5] 0]) / 2.0}]
set out_width [expr {$row_end - $ring_left - 1.2}]
foreach pump {M A} sign {1 -1} {
    set out_x($pump) [expr {$sign * ($ring_left + 0.6 + $out_width / 2.0)}]
    strap $out_x($pump) $out_width [list pswitches.OUT_$pump nswitches.OUT_$pump]
}

# each column's cascode drops straight to its sink
for {set column 2} {$column <= 21} {incr column} {
    foreach net {SC_M SC_A RC_M RC_A} {
        if {[info exists track_net(cascodes.$net.$column)]} {
            strap $slot_x(cascodes,$column) 1.4 [list cascodes.$net.$column sinks.$net]
        }
    }
}

# vertical metal3 buses at the sides, main pump on the left and assist pump on the right,
# the widest nearest the core: each joins a net's tracks in the two switch rows, or the rails
set bus_nets {DMP 1.2 REP 0.4 SRC 0.4 SRCB 0.4 SNK 0.4 SNKB 0.4 VSS 1.0 VDD 1.0}
set offset 0.8
foreach {net width} $bus_nets {
    set offset [expr {$offset + $width / 2.0}]
    if {$net in {VSS VDD}} {
        set bus(left,$net) [expr {$ring_left - $offset}]
        set bus(right,$net) [expr {$ring_right + $offset}]
        set bus_w(left,$net) $width
        set bus_w(right,$net) $width
    } else {
        set bus(left,${net}_M) [expr {$ring_left - $offset}]
        set bus(right,${net}_A) [expr {$ring_right + $offset}]
        set bus_w(left,${net}_M) $width
        set bus_w(right,${net}_A) $width
    }
    set offset [expr {$offset + $width / 2.0 + 0.4}]
}
set edge_left [expr {$ring_left - $offset - 0.4}]
set edge_right [expr {$ring_right + $offset + 0.4}]

# the four gate lines of each pump run on to the same places, the outermost gate bus and the
# innermost steering switch, so that their wires match
foreach pump {M A} side {left right} {
    foreach net {SRC SRCB SNK SNKB} {
        touch pswitches.gate.${net}_$pump $bus($side,SNKB_$pump)
        foreach name {pswitches nswitches} {
            touch $name.gate.${net}_$pump $slot_x($name,SN_$pump,DMP_$pump)
        }
    }
}

# ports: the named track runs on to the cell edge; the rails have a pin at both edges
set ports {
    VDD sources.VDD left  VDD sources.VDD right  VSS sinks.VSS left  VSS sinks.VSS right
    NB sinks.gate.NB left  NC cascodes.gate.NC left
    PG_M sources.gate.PG_M left  PG_A sources.gate.PG_A right
    OUT_M nswitches.OUT_M left  DMP_M nswitches.DMP_M left  REP_M nswitches.REP_M left
    OUT_A nswitches.OUT_A right  DMP_A nswitches.DMP_A right  REP_A nswitches.REP_A right
    SRC_M nswitches.gate.SRC_M left  SRCB_M nswitches.gate.SRCB_M left
    SNK_M nswitches.gate.SNK_M left  SNKB_M nswitches.gate.SNKB_M left
    SRC_A nswitches.gate.SRC_A right  SRCB_A nswitches.gate.SRCB_A right
    SNK_A nswitches.gate.SNK_A right  SNKB_A nswitches.gate.SNKB_A right
}
foreach {net id side} $ports {
    touch $id [set edge_$side]
    lappend port($id) $net $side
}

# tracks drawn last, from their leftmost to their rightmost reach
foreach id $tracks {
    set net $track_net($id)
    set y $track_y($id)
    set half [expr {$track_w($id) / 2.0}]
    foreach side {left right} {
        if {[info exists bus($side,$net)]} {
            set bx $bus($side,$net)
            set bh [expr {$bus_w($side,$net) / 2.0}]
            via2 [expr {$bx - $bh + 0.03}] [expr {$y - $half + 0.05}] [expr {$bx + $bh - 0.03}] [expr {$y + $half - 0.05}]
            touch $id [expr {$bx - $bh}]
            touch $id [expr {$bx + $bh}]
            lappend bus_y($side,$net) [expr {$y - [cover $id]}] [expr {$y + [cover $id]}]
        }
    }
    set xs [lsort -real $track_x($id)]
    set x1 [expr {max([lindex $xs 0] - 0.2, $edge_left)}]
    set x2 [expr {min([lindex $xs end] + 0.2, $edge_right)}]
    rect metal2 $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
    if {[info exists port($id)]} {
        foreach {name side} $port($id) {
            set edge [set edge_$side]
            set inner [expr {$side eq "left" ? $edge + 0.4 : $edge - 0.4}]
            rect metal2 $edge [expr {$y - $half}] $inner [expr {$y + $half}]
            label $name c metal2
            port make
        }
    }
}

# outside the switches the output pins take the height of the SP track above them too
foreach pump {M A} side {left right} {
    set inner [expr {$out_x($pump) + ($side eq "left" ? 1 : -1) * $out_width / 2.0}]
    rect metal2 [set edge_$side] [expr {$track_y(nswitches.OUT_$pump) - $track_w(nswitches.OUT_$pump) / 2.0}] \
        $inner [expr {$track_y(nswitches.SP_$pump) + $track_w(nswitches.SP_$pump) / 2.0}]
}

foreach key [array names bus_y] {
    set x $bus($key)
    set h [expr {$bus_w($key) / 2.0}]
    set ys [lsort -real $bus_y($key)]
    rect metal3 [expr {$x - $h}] [lindex $ys 0] [expr {$x + $h}] [lindex $ys end]
}

select top cell
file mkdir [file dirname $output]
gds write $output
quit -noprompt
