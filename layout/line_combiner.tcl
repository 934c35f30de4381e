set root [pwd]
set kit $env(PDK_ROOT)/ihp-sg13g2
set out $root/build/layout
file mkdir $out
file delete -force $out/line_combiner.gds
snap internal

# Fixed seed, so that gencell names and the GDS repeat from run to run
random seed 1

# GEOMETRY
# Tracks are metal3 running the whole cell width, drops are metal2 (metal4 for MIM plates).
set track_width 0.4
set track_pitch 0.8
set drop_width 0.3
set pad 0.4

proc grid {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

proc rect {layer x1 y1 x2 y2} {
    box [grid [expr {min($x1, $x2)}]] [grid [expr {min($y1, $y2)}]] \
        [grid [expr {max($x1, $x2)}]] [grid [expr {max($y1, $y2)}]]
    paint $layer
}

proc square {layer x y size} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Straight or L-shaped wire, horizontal leg first.
proc wire {layer x1 y1 x2 y2 width} {
    set half [expr {$width / 2.0}]
    if {$y1 != $y2 || $x1 == $x2} {
        rect $layer [expr {$x2 - $half}] [expr {min($y1, $y2) - $half}] \
            [expr {$x2 + $half}] [expr {max($y1, $y2) + $half}]
    }
    if {$x1 != $x2} {
        rect $layer [expr {min($x1, $x2) - $half}] [expr {$y1 - $half}] \
            [expr {max($x1, $x2) + $half}] [expr {$y1 + $half}]
    }
}

# Via stack between two of m1 .. m5 and tm1. A via1 sits on a flat metal1 pad, so that it fits on a
# gate bar or an npn13G2 terminal strip, and its metal2 pad grows towards the drop (side n or s)
# or lies flat under a strap (side h).
proc via_stack {x y from to {side ""}} {
    global pad
    set metals {m1 m2 m3 m4 m5 m6}
    set vias {via1 via2 via3 via4 via5}
    set low [lsearch $metals $from]
    set high [lsearch $metals $to]
    if {$low > $high} {set swap $low; set low $high; set high $swap}
    for {set level $low} {$level < $high} {incr level} {
        set lower [lindex $metals $level]
        set upper [lindex $metals [expr {$level + 1}]]
        if {$upper eq "m6"} {
            square $lower $x $y 0.84
            square m6 $x $y 1.8
            square via5 $x $y 0.62
        } elseif {$lower eq "m1"} {
            rect m1 [expr {$x - 0.25}] [expr {$y - 0.105}] [expr {$x + 0.25}] [expr {$y + 0.105}]
            switch $side {
                n {rect m2 [expr {$x - 0.15}] [expr {$y - 0.105}] [expr {$x + 0.15}] [expr {$y + 0.4}]}
                s {rect m2 [expr {$x - 0.15}] [expr {$y - 0.4}] [expr {$x + 0.15}] [expr {$y + 0.105}]}
                h {rect m2 [expr {$x - 0.25}] [expr {$y - 0.15}] [expr {$x + 0.25}] [expr {$y + 0.15}]}
                default {rect m2 [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {$y + 0.25}]}
            }
            square via1 $x $y 0.2
        } else {
            square $lower $x $y $pad
            square $upper $x $y $pad
            square [lindex $vias $level] $x $y 0.2
        }
    }
}

# Drop onto a track. The track itself encloses the via2, and the metal2 pad is no wider than the drop,
# so that neighbouring drops 0.6 um apart keep their spacing.
proc track_via {x y} {
    rect m2 [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {$y + 0.25}]
    square via2 $x $y 0.2
}

proc port_label {net layer x1 y1 x2 y2 index} {
    box [grid $x1] [grid $y1] [grid $x2] [grid $y2]
    label $net c $layer
    select area label
    port make $index
    select clear
}

# DEVICE PLACEMENT
# Every placer returns a dict of terminals, each {layer x y}, in the cell's coordinates, and the
# device's bounding box under the key bbox.

proc child_offset {instance} {
    global current_cell
    select cell $instance
    set outer [box values]
    set parent $current_cell
    set definition [instance list celldef $instance]
    load $definition
    select top cell
    set inner [box values]
    select area labels
    set labels {}
    foreach item [lindex [what -list] 1] {
        set text [lindex $item 0]
        findlabel $text
        lappend labels $text [lrange [box values] 0 1]
    }
    load $parent
    select clear
    set dx [expr {[lindex $outer 0] - [lindex $inner 0]}]
    set dy [expr {[lindex $outer 1] - [lindex $inner 1]}]
    return [list $dx $dy $outer $labels]
}

# MOS from the kit generator. w is the schematic's total width, split over ng fingers. The generator's
# own vias are left out: drains get vias near the top of each finger and sources near the bottom, a
# metal2 strap joins each side, and the drain strap leaves to the right of the guard ring. A single
# finger has its drain and source on metal1 at mid height instead. The bulk leaves on a metal1 stub
# left of the ring.
proc place_mos {name type w l ng x y} {
    set finger [expr {$w / $ng}]
    box [grid $x] [grid $y] [grid $x] [grid $y]
    magic::gencell sg13g2::$type $name w $finger l $l nf $ng guard 1 conn_gates 0 \
        viadrn 0 viasrc 0 viagate 0
    lassign [child_offset $name] dx dy bbox labels
    foreach {text point} $labels {
        set px [expr {[lindex $point 0] + $dx}]
        set py [expr {[lindex $point 1] + $dy}]
        if {[regexp {^([DS])([0-9]*)$} $text -> side index]} {
            if {$index eq ""} {set index [expr {$side eq "D" ? 0 : 1}]}
            set stripe_x($index) $px
            set center_y $py
        }
        if {[string match G* $text]} {set gate_y $py}
        if {$text eq "B"} {set bulk_y $py}
    }
    set first $stripe_x(0)
    set pitch [expr {$stripe_x(1) - $first}]
    set drains {}
    set sources {}
    for {set k 0} {$k <= $ng} {incr k} {
        set sx [expr {$first + $k * $pitch}]
        if {$k % 2 == 0} {lappend drains $sx} else {lappend sources $sx}
    }
    set top [expr {$center_y + $finger / 2.0}]
    set bottom [expr {$center_y - $finger / 2.0}]
    lassign $bbox left lower right upper

    # Gate bars
    set gate_left [expr {$first + $pitch / 2.0}]
    set gate_right [expr {$first + ($ng - 0.5) * $pitch}]
    set gate_low [expr {2 * $center_y - $gate_y}]
    set overhang [expr {max(0.13, 0.25 - abs($gate_right - $gate_left) / 2.0)}]
    foreach bar_y [list $gate_y $gate_low] {
        rect m1 [expr {min($gate_left, $gate_right) - $overhang}] [expr {$bar_y - 0.105}] \
            [expr {max($gate_left, $gate_right) + $overhang}] [expr {$bar_y + 0.105}]
    }

    if {$ng > 1} {
        set drain_y [expr {$top - 0.3}]
        set source_y [expr {$bottom + 0.3}]
        foreach sx $drains {via_stack $sx $drain_y m1 m2 h}
        foreach sx $sources {via_stack $sx $source_y m1 m2 h}
        wire m2 [lindex $drains 0] $drain_y [expr {$right + 0.5}] $drain_y 0.3
        wire m2 [lindex $sources 0] $source_y [lindex $sources end] $source_y 0.3
        dict set terminals d [list m2 [expr {$right + 0.5}] $drain_y]
        dict set terminals s [list m2 [lindex $sources [expr {[llength $sources] / 2}]] $source_y]
    } else {
        dict set terminals d [list m1 [lindex $drains 0] $center_y]
        dict set terminals s [list m1 [lindex $sources 0] $center_y]
    }
    dict set terminals g [list m1 [expr {($gate_left + $gate_right) / 2.0}] $gate_y]

    # Bulk stub
    set ring [expr {$first - 0.51}]
    rect m1 [expr {$ring - 0.6}] [expr {$center_y - 0.105}] $ring [expr {$center_y + 0.105}]
    dict set terminals b [list m1 [expr {$ring - 0.4}] $center_y]
    dict set terminals bbox [list [expr {min($left, $ring - 0.8)}] $lower [expr {$right + 0.8}] $upper]
    return $terminals
}

# Poly resistor with a substrate guard ring. bar 0 keeps the contact bar out (CntB.h1). The generator
# puts via1 and metal2 on both heads, and the ring leaves on a metal1 stub on its left, as for the MOS.
proc place_rppd {name w l x y} {
    box [grid $x] [grid $y] [grid $x] [grid $y]
    magic::gencell sg13g2::rppd $name w $w l $l bar 0
    lassign [child_offset $name] dx dy bbox labels
    foreach {text point} $labels {
        set px [expr {[lindex $point 0] + $dx}]
        set py [expr {[lindex $point 1] + $dy}]
        switch $text {
            R1 {dict set terminals plus [list m2 $px $py]}
            R2 {dict set terminals minus [list m2 $px $py]}
        }
    }
    lassign $bbox left lower right upper
    set middle [expr {($lower + $upper) / 2.0}]
    set ring [expr {$left + 0.46}]
    rect m1 [expr {$ring - 0.6}] [expr {$middle - 0.105}] $ring [expr {$middle + 0.105}]
    dict set terminals b [list m1 [expr {$ring - 0.4}] $middle]
    dict set terminals bbox [list [expr {$left - 0.6}] $lower $right $upper]
    return $terminals
}

# MIM capacitor. The top plate leaves on TopMetal1 above the plate and comes down to metal5 there;
# the bottom plate is reached by a via4 in its margin below the MIM. Both exits are metal5 points.
proc place_cmim {name w l x y} {
    box [grid $x] [grid $y] [grid $x] [grid $y]
    magic::gencell sg13g2::cap_cmim $name w $w l $l
    lassign [child_offset $name] dx dy bbox labels
    lassign $bbox left lower right upper
    set center [expr {($left + $right) / 2.0}]
    set exit_y [expr {$upper + 1.2}]
    rect m6 [expr {$center - 1.0}] [expr {($lower + $upper) / 2.0}] [expr {$center + 1.0}] [expr {$exit_y + 0.9}]
    via_stack $center $exit_y m5 m6
    dict set terminals plus [list m5 $center $exit_y]
    dict set terminals minus [list m5 $center [expr {$lower + 0.3}]]
    dict set terminals bbox $bbox
    return $terminals
}

# npn13G2 from the kit's own cells, read as GDS so that the layers the LVS deck needs are kept.
# Offsets are from the emitter centre of the first emitter (the cell origin).
array set npn_geometry {
    1 {collector {0 1.13} base {0 -1.14} emitter {0.6 -0.6}}
    2 {collector {0.925 1.24} base {0.925 -1.14} emitter {1.525 -0.6}}
}

proc place_npn {name nx x y} {
    global npn_geometry
    set cell [expr {$nx == 1 ? "npn13G2" : "npn13G2_nx2"}]
    box [grid $x] [grid $y] [grid $x] [grid $y]
    getcell $cell
    identify $name
    lassign [child_offset $name] dx dy bbox labels
    set geometry $npn_geometry($nx)
    foreach {terminal layer} {collector m1 base m1 emitter m2} {
        lassign [dict get $geometry $terminal] ox oy
        dict set terminals [string index $terminal 0] [list $layer [expr {$ox + $dx}] [expr {$oy + $dy}]]
    }
    dict set terminals bbox $bbox
    return $terminals
}

# TRACKS AND HOOKUP
# A cell has a bundle of tracks above its devices and one below. hookup runs a drop from a
# terminal straight up or down to the net's track.

proc tracks {cell_left cell_right above below row_bottom row_top} {
    global track_pitch track_width
    set table {}
    set y [expr {$row_top + 1.0}]
    foreach net $above {
        dict lappend table $net $y
        rect m3 $cell_left [expr {$y - $track_width / 2}] $cell_right [expr {$y + $track_width / 2}]
        set y [expr {$y + $track_pitch}]
    }
    set y [expr {$row_bottom - 1.0}]
    foreach net $below {
        dict lappend table $net $y
        rect m3 $cell_left [expr {$y - $track_width / 2}] $cell_right [expr {$y + $track_width / 2}]
        set y [expr {$y - $track_pitch}]
    }
    return $table
}

proc hookup {terminal net table side} {
    global drop_width
    lassign $terminal layer x y
    set target ""
    foreach candidate [dict get $table $net] {
        if {($side eq "n" && $candidate > $y) || ($side eq "s" && $candidate < $y)} {
            if {$target eq "" || abs($candidate - $y) < abs($target - $y)} {set target $candidate}
        }
    }
    if {$target eq ""} {error "no track of $net on side $side"}
    set half [expr {$drop_width / 2.0}]
    switch $layer {
        m1 {
            via_stack $x $y m1 m2 $side
            rect m2 [expr {$x - $half}] $y [expr {$x + $half}] $target
            track_via $x $target
        }
        m2 {
            rect m2 [expr {$x - $half}] $y [expr {$x + $half}] $target
            track_via $x $target
        }
        m5 {
            via_stack $x $y m4 m5
            rect m4 [expr {$x - $half}] $y [expr {$x + $half}] $target
            via_stack $x $target m3 m4
        }
    }
}

# A net with a track above and below is joined on metal4 at the cell's left edge.
proc join_tracks {net table x} {
    global drop_width
    set ys [dict get $table $net]
    if {[llength $ys] < 2} return
    set low [tcl::mathfunc::min {*}$ys]
    set high [tcl::mathfunc::max {*}$ys]
    foreach y $ys {via_stack $x $y m3 m4}
    wire m4 $x $low $x $high $drop_width
}

proc label_ports {ports table x} {
    global track_width
    set index 1
    foreach net $ports {
        set y [lindex [dict get $table $net] 0]
        port_label $net m3 $x [expr {$y - $track_width / 2}] [expr {$x + 0.4}] [expr {$y + $track_width / 2}] $index
        incr index
    }
}

proc start_cell {name} {
    global current_cell
    set current_cell $name
    load $name
    box 0 0 0 0
}

# LEAF CELLS

proc right_of {terminals gap} {
    return [expr {[lindex [dict get $terminals bbox] 2] + $gap}]
}

proc top_of {args} {
    set top 0
    foreach terminals $args {set top [expr {max($top, [lindex [dict get $terminals bbox] 3])}]}
    return $top
}

# Node capacitors xc1 and xc2 of circuits/stage.sp, drawn over the loads. stage_mim 0 leaves them out.
set stage_mim 0
set stage_mim_w 7
set stage_mim_l 7.8

# Metal4 straps of the folded line cross the stage over re and qt, where the stage has no metal4 of
# its own: {net {x width}} from the stage's far edge. vcc runs between vpg and vtb, because 73 fF from
# the load gates to the tail bias cut the vctrl bandwidth at ss from 139 to 59 MHz.
set stage_straps {vpg {2.0 0.8} vcc {3.8 2.0} vtb {5.6 0.8} gnd {7.6 2.0}}

# The line reaches every stage from its right edge, so the pair and the loads sit on that side and
# the tap tracks run only from the pair to the edge. A free slot (-) keeps the tap tracks apart.
proc cell_stage {} {
    global stage_mim stage_mim_w stage_mim_l track_width
    start_cell stage
    set x 1.0
    set re [place_rppd xre 1 3.6 $x 0];                 set x [right_of $re 1.0]
    set qt [place_npn xqt 2 $x 0];                       set x [right_of $qt 0.5]
    set q1 [place_npn xq1 1 $x 0];                       set x [right_of $q1 0.5]
    set q2 [place_npn xq2 1 $x 0];                       set x [right_of $q2 2.0]

    # Loads, 2 um from the pair's nwell (npnG2.d.NWell), each capacitor over its pmos
    set mp1 [place_mos xmp1 sg13_hv_pmos 24 0.5 6 $x 0]; set x [right_of $mp1 1.0]
    set devices [list $re $qt $q1 $q2 $mp1]
    if {$stage_mim} {
        set c1 [place_cmim xc1 $stage_mim_w $stage_mim_l [lindex [dict get $mp1 bbox] 0] 0.5]
        lappend devices $c1
    }
    set rl1 [place_rppd xrl1 1 14 $x 0];                set x [right_of $rl1 1.0]
    if {$stage_mim} {set x [expr {max($x, [lindex [dict get $c1 bbox] 2] + 0.8)}]}
    set mp2 [place_mos xmp2 sg13_hv_pmos 24 0.5 6 $x 0]; set x [right_of $mp2 1.0]
    if {$stage_mim} {
        set c2 [place_cmim xc2 $stage_mim_w $stage_mim_l [lindex [dict get $mp2 bbox] 0] 0.5]
        lappend devices $c2
    }
    set rl2 [place_rppd xrl2 1 14 $x 0];                set x [right_of $rl2 1.0]
    if {$stage_mim} {set x [expr {max($x, [lindex [dict get $c2 bbox] 2] + 0.8)}]}
    set right $x
    lappend devices $rl1 $mp2 $rl2
    set top [top_of {*}$devices]
    set table [track_heights {vpg - outp - outn - gnd tail} {- inp - inn - tail vcc gnd emit vtb} 0 [expr {$top + 1.2}]]

    # Drops. The loads' top heads take the outputs (rppd ends are interchangeable).
    set wiring [list \
        $re plus gnd n $re minus emit s $re b gnd s \
        $qt c tail n $qt b vtb s $qt e emit s \
        $q1 c outn n $q1 b inp s $q1 e tail s \
        $q2 c outp n $q2 b inn s $q2 e tail s \
        $mp1 d outn n $mp1 g vpg n $mp1 s vcc s $mp1 b vcc s \
        $mp2 d outp n $mp2 g vpg n $mp2 s vcc s $mp2 b vcc s \
        $rl1 plus outn n $rl1 minus vcc s $rl1 b gnd s \
        $rl2 plus outp n $rl2 minus vcc s $rl2 b gnd s]
    if {$stage_mim} {
        lappend wiring $c1 plus outn n $c1 minus vcc s $c2 plus outp n $c2 minus vcc s
    }
    set spans {}
    foreach {device terminal net side} $wiring {
        set point [dict get $device $terminal]
        set y [hookup_height $point $net $table $side]
        set spans [widen_span $spans [list $net $y] [lindex $point 1]]
        hookup $point $net $table $side
    }

    # Joins: tail beside the pair, gnd at the far edge clear of the straps
    set tail_x [expr {[lindex [dict get $q1 e] 1] + 0.4}]
    foreach y [dict get $table tail] {set spans [widen_span $spans [list tail $y] $tail_x]}
    join_tracks tail $table $tail_x
    join_tracks gnd $table 0.6

    # Tracks. Supply and bias run the whole width. Each tap track runs from the pair to the right
    # edge, p from where n starts, so that both carry the same length.
    foreach net {outp outn inp inn} {
        set y [lindex [dict get $table $net] 0]
        lassign [dict get $spans [list $net $y]] low
        set first($net) $low
    }
    foreach {p n} {outp outn inp inn} {
        set first($p) [expr {min($first($p), $first($n)) - 0.5}]
        set first($n) $first($p)
    }
    dict for {net ys} $table {
        if {$net eq "-"} continue
        foreach y $ys {
            if {$net in {vpg vtb vcc gnd}} {
                set low 0
                set high $right
            } elseif {$net in {outp outn inp inn}} {
                set low $first($net)
                set high $right
            } else {
                lassign [dict get $spans [list $net $y]] low high
                set low [expr {$low - 0.5}]
                set high [expr {$high + 0.5}]
            }
            rect m3 $low [expr {$y - $track_width / 2}] $high [expr {$y + $track_width / 2}]
        }
    }
    label_ports {inp inn outp outn vpg vtb vcc gnd} $table [expr {$right - 0.6}]
}

# Devices placed left to right from x, each {name placer arguments gap}. Returns the terminals of each by
# name, the row's right edge and its top.
proc place_row {devices x} {
    set placed [dict create]
    set top 0
    foreach device $devices {
        lassign $device name placer arguments gap
        set x [expr {$x + $gap}]
        set terminals [$placer $name {*}$arguments $x 0]
        dict set placed $name $terminals
        set x [right_of $terminals 1.0]
        set top [expr {max($top, [lindex [dict get $terminals bbox] 3])}]
    }
    return [list $placed [expr {$x + 1.0}] $top]
}

# Generic leaf: devices placed left to right, each {name placer arguments gap}, then every
# {name terminal net side} hooked to its track. Nets in joins get a metal4 riser at the left edge.
proc build_leaf {cell devices wiring above below joins ports} {
    start_cell $cell
    set x [expr {1.0 + 0.8 * [llength $joins]}]
    lassign [place_row $devices $x] placed right top
    set table [tracks 0 $right $above $below 0 [expr {$top + 0.5}]]
    foreach connection $wiring {
        lassign $connection name terminal net side
        hookup [dict get $placed $name $terminal] $net $table $side
    }
    set x 0.6
    foreach net $joins {
        join_tracks $net $table $x
        set x [expr {$x + 0.8}]
    }
    label_ports $ports $table [expr {$right - 0.6}]
}

# TRIMMED TRACKS
# A fast net's track runs only over its own drops, not the whole leaf, because a full-width track
# couples about 0.1 fF/um to each neighbour. Joined nets get their metal4 riser beside their drops.

# Track heights as tracks draws them, without drawing
proc track_heights {above below row_bottom row_top} {
    global track_pitch
    set table {}
    set y [expr {$row_top + 1.0}]
    foreach net $above {
        dict lappend table $net $y
        set y [expr {$y + $track_pitch}]
    }
    set y [expr {$row_bottom - 1.0}]
    foreach net $below {
        dict lappend table $net $y
        set y [expr {$y - $track_pitch}]
    }
    return $table
}

# The track that hookup takes from a terminal
proc hookup_height {terminal net table side} {
    lassign $terminal layer x y
    set target ""
    foreach candidate [dict get $table $net] {
        if {($side eq "n" && $candidate > $y) || ($side eq "s" && $candidate < $y)} {
            if {$target eq "" || abs($candidate - $y) < abs($target - $y)} {set target $candidate}
        }
    }
    if {$target eq ""} {error "no track of $net on side $side"}
    return $target
}

proc near_any {x values distance} {
    foreach value $values {if {abs($value - $x) < $distance} {return 1}}
    return 0
}

proc widen_span {spans key x} {
    if {[dict exists $spans $key]} {
        lassign [dict get $spans $key] low high
        dict set spans $key [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
    } else {
        dict set spans $key [list $x $x]
    }
    return $spans
}

# As build_leaf, with every track cut to its drops and risers, and at least 6 um long so that the
# level above can land on it. The ports' track spans and the risers are kept for the level above.
proc build_leaf_trimmed {cell devices wiring above below joins ports} {
    global track_width leaf_span leaf_risers
    start_cell $cell
    set x 1.0
    lassign [place_row $devices $x] placed right top
    set table [track_heights $above $below 0 [expr {$top + 0.5}]]

    # Drops
    set spans {}
    set drops {}
    foreach connection $wiring {
        lassign $connection name terminal net side
        set point [dict get $placed $name $terminal]
        set y [hookup_height $point $net $table $side]
        set spans [widen_span $spans [list $net $y] [lindex $point 1]]
        dict lappend drops $net [lindex $point 1]
        hookup $point $net $table $side
    }

    # Risers next to the net's drops, clear of each other
    set taken {}
    set leaf_risers($cell) {}
    foreach net $joins {
        set xs [lsort -real [dict get $drops $net]]
        set x [lindex $xs [expr {[llength $xs] / 2}]]
        set x [expr {$x + 0.4}]
        while {[near_any $x $taken 1.0]} {set x [expr {$x + 1.0}]}
        lappend taken $x
        set ys [dict get $table $net]
        foreach y $ys {set spans [widen_span $spans [list $net $y] $x]}
        join_tracks $net $table $x
        lappend leaf_risers($cell) [list [expr {$x - 0.2}] [expr {[tcl::mathfunc::min {*}$ys] - 0.2}] \
            [expr {$x + 0.2}] [expr {[tcl::mathfunc::max {*}$ys] + 0.2}]]
    }

    # Tracks
    dict for {key span} $spans {
        lassign $key net y
        lassign $span low high
        set middle [expr {($low + $high) / 2.0}]
        set low [expr {max(0.0, min($low - 0.5, $middle - 3.0))}]
        set high [expr {min($right, max($high + 0.5, $middle + 3.0))}]
        dict set spans $key [list $low $high]
        rect m3 $low [expr {$y - $track_width / 2}] $high [expr {$y + $track_width / 2}]
    }

    # Ports on the first track of each net
    set index 1
    foreach net $ports {
        set y [lindex [dict get $table $net] 0]
        lassign [dict get $spans [list $net $y]] low high
        set leaf_span($cell,$net) [list $low $high]
        port_label $net m3 [expr {$high - 0.5}] [expr {$y - $track_width / 2}] [expr {$high - 0.1}] \
            [expr {$y + $track_width / 2}] $index
        incr index
    }
}

# In the input and the mux pairs a free slot keeps outn off the vcc track, which loaded it about 4 fF
# more than outp.
proc cell_combiner_input {} {
    build_leaf_trimmed combiner_input {
        {xr_p place_rppd {1 3.46} 0}
        {xq_p1 place_npn 1 0.5}
        {xq_n1 place_npn 1 0}
        {xq_n2 place_npn 1 0}
        {xq_p2 place_npn 1 0}
        {xr_n place_rppd {1 3.46} 0}
        {xm_tail place_mos {sg13_hv_nmos 20 1 10} 0.5}
    } {
        {xr_p plus vcc n} {xr_p minus outp s} {xr_p b gnd s}
        {xr_n plus vcc n} {xr_n minus outn s} {xr_n b gnd s}
        {xq_p1 c outn n} {xq_p1 b inp s} {xq_p1 e tail s}
        {xq_p2 c outn n} {xq_p2 b inp s} {xq_p2 e tail s}
        {xq_n1 c outp n} {xq_n1 b inn s} {xq_n1 e tail s}
        {xq_n2 c outp n} {xq_n2 b inn s} {xq_n2 e tail s}
        {xm_tail d tail n} {xm_tail g vb n} {xm_tail s gnd s} {xm_tail b gnd s}
    } {vcc - outn outp vb tail} {inp inn tail outp outn gnd} {tail outp outn} {inp inn outp outn vb vcc gnd}
}

proc cell_combiner_mux {} {
    build_leaf_trimmed combiner_mux {
        {xr_p place_rppd {1 4.38} 0}
        {xq_xp place_npn 1 0.5}
        {xq_xn place_npn 1 0}
        {xq_yp place_npn 1 0}
        {xq_yn place_npn 1 0}
        {xq_c0 place_npn 1 0}
        {xq_c1 place_npn 1 0}
        {xr_n place_rppd {1 4.38} 0}
        {xm_x place_mos {sg13_hv_nmos 16 1 8} 0.5}
        {xm_y place_mos {sg13_hv_nmos 16 1 8} 0}
        {xm_c place_mos {sg13_hv_nmos 16 1 8} 0}
    } {
        {xr_p plus vcc n} {xr_p minus outp s} {xr_p b gnd s}
        {xr_n plus vcc n} {xr_n minus outn s} {xr_n b gnd s}
        {xq_xp c outn n} {xq_xp b xp s} {xq_xp e tailx s}
        {xq_xn c outp n} {xq_xn b xn s} {xq_xn e tailx s}
        {xq_yp c outn n} {xq_yp b yp s} {xq_yp e taily s}
        {xq_yn c outp n} {xq_yn b yn s} {xq_yn e taily s}
        {xq_c0 c outp n} {xq_c0 b vcc s} {xq_c0 e hold s}
        {xq_c1 c outn n} {xq_c1 b hold s} {xq_c1 e hold s}
        {xm_x d tailx n} {xm_x g gx n} {xm_x s gnd s} {xm_x b gnd s}
        {xm_y d taily n} {xm_y g gy n} {xm_y s gnd s} {xm_y b gnd s}
        {xm_c d hold n} {xm_c g gc n} {xm_c s gnd s} {xm_c b gnd s}
    } {vcc outn outp gx gy gc tailx taily hold} {xp xn yp yn vcc hold tailx taily outp outn gnd} \
      {vcc hold tailx taily outp outn} {xp xn yp yn outp outn gx gy gc vcc gnd}
}

# Mux in two leaves of about half the width: the pairs with their loads, and the three tails.
proc cell_combiner_mux_pairs {} {
    build_leaf_trimmed combiner_mux_pairs {
        {xr_p place_rppd {1 4.38} 0}
        {xq_xp place_npn 1 0.5}
        {xq_xn place_npn 1 0}
        {xq_yp place_npn 1 0}
        {xq_yn place_npn 1 0}
        {xq_c0 place_npn 1 0}
        {xq_c1 place_npn 1 0}
        {xr_n place_rppd {1 4.38} 0}
    } {
        {xr_p plus vcc n} {xr_p minus outp s} {xr_p b gnd s}
        {xr_n plus vcc n} {xr_n minus outn s} {xr_n b gnd s}
        {xq_xp c outn n} {xq_xp b xp s} {xq_xp e tailx s}
        {xq_xn c outp n} {xq_xn b xn s} {xq_xn e tailx s}
        {xq_yp c outn n} {xq_yp b yp s} {xq_yp e taily s}
        {xq_yn c outp n} {xq_yn b yn s} {xq_yn e taily s}
        {xq_c0 c outp n} {xq_c0 b vcc s} {xq_c0 e hold s}
        {xq_c1 c outn n} {xq_c1 b hold s} {xq_c1 e hold s}
    } {vcc - outn outp} {xp xn yp yn vcc hold tailx taily outp outn gnd} \
      {vcc outp outn} {xp xn yp yn outp outn tailx taily hold vcc gnd}
}

proc cell_combiner_mux_tails {} {
    build_leaf_trimmed combiner_mux_tails {
        {xm_x place_mos {sg13_hv_nmos 16 1 8} 0}
        {xm_y place_mos {sg13_hv_nmos 16 1 8} 0}
        {xm_c place_mos {sg13_hv_nmos 16 1 8} 0}
    } {
        {xm_x d tailx n} {xm_x g gx n} {xm_x s gnd s} {xm_x b gnd s}
        {xm_y d taily n} {xm_y g gy n} {xm_y s gnd s} {xm_y b gnd s}
        {xm_c d hold n} {xm_c g gc n} {xm_c s gnd s} {xm_c b gnd s}
    } {tailx taily hold gx gy gc} {gnd} {} {tailx taily hold gx gy gc gnd}
}

# Series-gated cell, drawn once for every tail size in use (25 uA a unit).
proc cell_combiner_cell {name units} {
    build_leaf $name [list \
        {xq_y1 place_npn 1 0} \
        {xq_y2 place_npn 1 0} \
        {xq_x1 place_npn 1 0} \
        {xq_x2 place_npn 1 0} \
        [list xm_tail place_mos [list sg13_hv_nmos [expr {2 * $units}] 1 $units] 0.5] \
    ] {
        {xq_y1 c mid n} {xq_y1 b yp s} {xq_y1 e tail s}
        {xq_y2 c outp n} {xq_y2 b yn s} {xq_y2 e tail s}
        {xq_x1 c outn n} {xq_x1 b xp s} {xq_x1 e mid s}
        {xq_x2 c outp n} {xq_x2 b xn s} {xq_x2 e mid s}
        {xm_tail d tail n} {xm_tail g gate n} {xm_tail s gnd s} {xm_tail b gnd s}
    } {outn outp mid tail gate} {xp xn yp yn mid tail gnd} {mid tail} {xp xn yp yn outp outn gate gnd}
}

# AND of two series-gated cells with their levels swapped, drawn flat: cell a takes x above and the
# shifted y below, cell b the reverse. The loads sit between the two cells and the tails at the ends,
# so that the output tracks span the transistors only. outn has three drops to the five of outp, so its
# collectors end the row on both sides and its longer track makes up the difference. A free slot keeps
# outp off the full-width vb track, which loaded it 4 fF more than outn.
proc cell_combiner_and {name units rload} {
    set length [expr {($rload - 60.0) / 260.0}]
    set tail [list sg13_hv_nmos [expr {2 * $units}] 1 $units]
    build_leaf_trimmed $name [list \
        [list xm_a place_mos $tail 0] \
        {xq_x1a place_npn 1 0.5} {xq_x2a place_npn 1 0} {xq_y2a place_npn 1 0} {xq_y1a place_npn 1 0} \
        [list xr_p place_rppd [list 1 $length] 0.5] \
        [list xr_n place_rppd [list 1 $length] 0] \
        {xq_y1b place_npn 1 0.5} {xq_y2b place_npn 1 0} {xq_x2b place_npn 1 0} {xq_x1b place_npn 1 0} \
        [list xm_b place_mos $tail 0.5] \
    ] {
        {xr_p plus vcc n} {xr_p minus outp s} {xr_p b gnd s}
        {xr_n plus vcc n} {xr_n minus outn s} {xr_n b gnd s}
        {xq_y1a c mida n} {xq_y1a b ylp s} {xq_y1a e taila s}
        {xq_y2a c outp n} {xq_y2a b yln s} {xq_y2a e taila s}
        {xq_x1a c outn n} {xq_x1a b xp s} {xq_x1a e mida s}
        {xq_x2a c outp n} {xq_x2a b xn s} {xq_x2a e mida s}
        {xm_a d taila n} {xm_a g vb n} {xm_a s gnd s} {xm_a b gnd s}
        {xq_y1b c midb n} {xq_y1b b xlp s} {xq_y1b e tailb s}
        {xq_y2b c outp n} {xq_y2b b xln s} {xq_y2b e tailb s}
        {xq_x1b c outn n} {xq_x1b b yp s} {xq_x1b e midb s}
        {xq_x2b c outp n} {xq_x2b b yn s} {xq_x2b e midb s}
        {xm_b d tailb n} {xm_b g vb n} {xm_b s gnd s} {xm_b b gnd s}
    } {vcc outn outp - vb mida midb taila tailb} \
      {xp xn xlp xln yp yn ylp yln mida midb taila tailb outp outn gnd} \
      {mida midb taila tailb outp outn} {xp xn xlp xln yp yn ylp yln outp outn vb vcc gnd}
}

proc cell_combiner_gate {} {
    build_leaf combiner_gate {
        {xm_pass place_mos {sg13_hv_nmos 1 0.45 1} 0}
        {xm_off place_mos {sg13_hv_nmos 1 0.45 1} 0}
    } {
        {xm_pass d vb s} {xm_pass g sel n} {xm_pass s gate s} {xm_pass b gnd s}
        {xm_off d gate s} {xm_off g selb n} {xm_off s gnd s} {xm_off b gnd s}
    } {sel selb} {vb gate gnd} {} {sel selb vb gate gnd}
}

proc cell_combiner_bias {} {
    build_leaf combiner_bias {
        {xr_ref place_rppd {0.5 54} 0}
        {xm_ref place_mos {sg13_hv_nmos 4 1 2} 0}
    } {
        {xr_ref plus vcc n} {xr_ref minus vb s} {xr_ref b gnd s}
        {xm_ref d vb n} {xm_ref g vb n} {xm_ref s gnd s} {xm_ref b gnd s}
    } {vcc vb} {vb gnd} {vb} {vb vcc gnd}
}

proc cell_combiner_decode {} {
    build_leaf combiner_decode {
        {xm_n1 place_mos {sg13_hv_nmos 2 0.45 1} 0}
        {xm_n2 place_mos {sg13_hv_nmos 2 0.45 1} 0}
        {xm_n3 place_mos {sg13_hv_nmos 2 0.45 1} 0}
        {xm_n4 place_mos {sg13_hv_nmos 0.5 0.45 1} 0}
        {xm_n5 place_mos {sg13_hv_nmos 0.5 0.45 1} 0}
        {xm_n6 place_mos {sg13_hv_nmos 0.5 0.45 1} 0}
        {xm_n7 place_mos {sg13_hv_nmos 0.5 0.45 1} 0}
        {xm_n8 place_mos {sg13_hv_nmos 0.5 0.45 1} 0}
        {xm_p1 place_mos {sg13_hv_pmos 0.3 5 1} 1.0}
        {xm_p2 place_mos {sg13_hv_pmos 0.3 5 1} 0.5}
        {xm_p4 place_mos {sg13_hv_pmos 1 0.45 1} 0.5}
        {xm_p5 place_mos {sg13_hv_pmos 1 0.45 1} 0.5}
        {xm_p6 place_mos {sg13_hv_pmos 1 0.45 1} 0.5}
        {xm_p7 place_mos {sg13_hv_pmos 1 0.45 1} 0.5}
        {xm_p8 place_mos {sg13_hv_pmos 1 0.45 1} 0.5}
    } {
        {xm_n1 d sel4b s} {xm_n1 g m1 n} {xm_n1 s gnd s} {xm_n1 b gnd s}
        {xm_n2 d sel2b s} {xm_n2 g m0 n} {xm_n2 s gnd s} {xm_n2 b gnd s}
        {xm_n3 d sel2b s} {xm_n3 g m1 n} {xm_n3 s gnd s} {xm_n3 b gnd s}
        {xm_n4 d sel4 s} {xm_n4 g sel4b n} {xm_n4 s gnd s} {xm_n4 b gnd s}
        {xm_n5 d sel2 s} {xm_n5 g sel2b n} {xm_n5 s gnd s} {xm_n5 b gnd s}
        {xm_n6 d only2 s} {xm_n6 g sel4 n} {xm_n6 s gnd s} {xm_n6 b gnd s}
        {xm_n7 d only2 s} {xm_n7 g sel2b n} {xm_n7 s gnd s} {xm_n7 b gnd s}
        {xm_n8 d only2b s} {xm_n8 g only2 n} {xm_n8 s gnd s} {xm_n8 b gnd s}
        {xm_p1 d sel4b s} {xm_p1 g gnd n} {xm_p1 s vcc s} {xm_p1 b vcc s}
        {xm_p2 d sel2b s} {xm_p2 g gnd n} {xm_p2 s vcc s} {xm_p2 b vcc s}
        {xm_p4 d sel4 s} {xm_p4 g sel4b n} {xm_p4 s vcc s} {xm_p4 b vcc s}
        {xm_p5 d sel2 s} {xm_p5 g sel2b n} {xm_p5 s vcc s} {xm_p5 b vcc s}
        {xm_p6 d only2 s} {xm_p6 g sel4 n} {xm_p6 s stack s} {xm_p6 b vcc s}
        {xm_p7 d stack s} {xm_p7 g sel2b n} {xm_p7 s vcc s} {xm_p7 b vcc s}
        {xm_p8 d only2b s} {xm_p8 g only2 n} {xm_p8 s vcc s} {xm_p8 b vcc s}
    } {m0 m1 sel4 sel4b sel2b only2 gnd} {sel4 sel4b sel2 sel2b only2 only2b stack vcc gnd} \
      {sel4 sel4b sel2b only2 gnd} {m0 m1 sel4 sel4b sel2 sel2b only2 only2b vcc gnd}
}

# Follower, drawn once for every tail size in use (25 uA a unit)
proc cell_combiner_follower {name units} {
    set tail [list sg13_hv_nmos [expr {2 * $units}] 1 $units]
    build_leaf_trimmed $name [list \
        {xq_p place_npn 1 0} \
        {xq_n place_npn 1 0} \
        [list xm_p place_mos $tail 0.5] \
        [list xm_n place_mos $tail 0] \
    ] {
        {xq_p c vcc n} {xq_p b inp s} {xq_p e outp s}
        {xq_n c vcc n} {xq_n b inn s} {xq_n e outn s}
        {xm_p d outp n} {xm_p g vb n} {xm_p s gnd s} {xm_p b gnd s}
        {xm_n d outn n} {xm_n g vb n} {xm_n s gnd s} {xm_n b gnd s}
    } {vcc vb outp outn} {inp inn outp outn gnd} {outp outn} {inp inn outp outn vb vcc gnd}
}

# FOLDED LINE
# Two columns of stages with a channel of tap lines between them. The channel lines are metal4 and
# run the full height, so every tap has the same line length whatever its place in the line.
set stage_gap 0.96
set line_pitch 2.0;  # p to n, 1.6 um apart, a quarter of the coupling at minimum space
set pair_pitch 4.0;  # pair to pair, so that neighbouring taps, whose risers end on different levels, hardly couple
set channel_margin 1.0

# Full rectangles of a placed child's labels, {name {x1 y1 x2 y2}} in the cell's coordinates, for
# an instance that may be turned half round (turned 1) or upside down (turned 2). child_offset
# only returns lower left corners and assumes no turn.
proc child_pins {instance {turned 0}} {
    global current_cell
    select cell $instance
    set outer [box values]
    set parent $current_cell
    load [instance list celldef $instance]
    select top cell
    set inner [box values]
    select area labels
    set rectangles {}
    foreach item [lindex [what -list] 1] {
        set text [lindex $item 0]
        findlabel $text
        lappend rectangles $text [box values]
    }
    load $parent
    select clear
    set dx [expr {[lindex $outer 0] - [lindex $inner 0]}]
    set dy [expr {[lindex $outer 1] - [lindex $inner 1]}]
    set pins {}
    foreach {text rectangle} $rectangles {
        lassign $rectangle x1 y1 x2 y2
        if {$turned == 1} {
            set sum [expr {[lindex $outer 0] + [lindex $outer 2]}]
            lassign [list [expr {$sum - $x2 - $dx}] [expr {$sum - $x1 - $dx}]] x1 x2
        } else {
            set x1 [expr {$x1 + $dx}]
            set x2 [expr {$x2 + $dx}]
        }
        if {$turned} {
            set sum [expr {[lindex $outer 1] + [lindex $outer 3]}]
            lassign [list [expr {$sum - $y2 - $dy}] [expr {$sum - $y1 - $dy}]] y1 y2
        } else {
            set y1 [expr {$y1 + $dy}]
            set y2 [expr {$y2 + $dy}]
        }
        lappend pins $text [list $x1 $y1 $x2 $y2]
    }
    return [list $outer $pins]
}

# Stage with its lower left at x, y. Turned half round, its inputs face the stage above and its
# right edge, where the tap tracks end, still faces the channel.
proc place_stage {name x y turn} {
    box [grid $x] [grid $y] [grid $x] [grid $y]
    getcell stage
    identify $name
    if {$turn} {
        upsidedown
        sideways
    }
    lassign [child_pins $name $turn] bbox pins
    set tracks {}
    foreach {text rectangle} $pins {
        if {$text in {inp inn outp outn vpg vtb vcc gnd}} {
            dict set tracks $text [expr {([lindex $rectangle 1] + [lindex $rectangle 3]) / 2.0}]
        }
    }
    return [list $bbox $tracks]
}

proc cell_line_stages {} {
    global stage_gap line_pitch pair_pitch channel_margin stage_straps
    start_cell line_stages
    load stage
    select top cell
    lassign [box values] stage_left stage_bottom stage_right stage_top
    start_cell line_stages
    set stage_pitch [grid [expr {$stage_top - $stage_bottom + $stage_gap}]]
    set stage_width [expr {$stage_right - $stage_left}]

    # Columns
    set left_column {xrefbuf xst1 xst2 xst3 xst4}
    set right_column {xst5 xst6 xst7 xst8 xdummy}
    set level 0
    foreach name $left_column {
        set placed($name) [place_stage $name 0 [expr {$level * $stage_pitch}] 0]
        incr level
    }
    lassign [lindex $placed(xrefbuf) 0] column_left bottom channel_left
    set column_top [lindex $placed(xst4) 0 3]

    # Channel: the left half takes the taps of the left column, the right half those of the right
    # column and t4, and t0 and t8 meet at the middle. The reference lines, which stop at refbuf,
    # lie outside a grounded line at the left end, and another closes the right end, so that every
    # tap line has the same neighbours over its whole length.
    set lines {refp refn shield t3p t3n t2p t2n t1p t1n t0p t0n t8p t8n t7p t7n t6p t6n t5p t5n t4p t4n shield}
    set x [expr {$channel_left + $channel_margin}]
    set shields {}
    set previous ""
    foreach net $lines {
        if {$previous ne ""} {
            set pair [expr {$net ne "shield" && [string range $net 0 end-1] eq [string range $previous 0 end-1]}]
            set x [expr {$x + ($pair ? $line_pitch : $pair_pitch)}]
        }
        if {$net eq "shield"} {lappend shields $x} else {dict set line_x $net $x}
        set previous $net
    }
    set middle [expr {[dict get $line_x t0n] + $pair_pitch / 2.0}]
    set channel_right [expr {$x + $channel_margin}]

    set level 4
    foreach name $right_column {
        set placed($name) [place_stage $name $channel_right [expr {$level * $stage_pitch}] 1]
        incr level -1
    }

    # Tap wiring, {instance track net}
    set taps {}
    set previous ref
    foreach name {xrefbuf xst1 xst2 xst3 xst4 xst5 xst6 xst7 xst8 xdummy} tap {t0 t1 t2 t3 t4 t5 t6 t7 t8 {}} {
        lappend taps [list $name inp ${previous}p] [list $name inn ${previous}n]
        if {$tap ne ""} {lappend taps [list $name outp ${tap}p] [list $name outn ${tap}n]}
        set previous $tap
    }

    # Spurs: metal3 from the stage edge. A tap met from one side only gets spurs that reach the
    # middle of the channel past its line, so that its spur length equals that of t4, which is met
    # from both sides.
    set bottom_edge [expr {$bottom - 8.0}]
    set top_edge [expr {$column_top + 1.0}]
    foreach tap $taps {
        lassign $tap name track net
        set y [dict get [lindex $placed($name) 1] $track]
        set x [dict get $line_x $net]
        set from_left [expr {$name in $left_column}]
        set both [expr {[string match t4* $net] || [string match ref* $net]}]
        if {$from_left} {
            set edge [lindex $placed($name) 0 2]
            set end [expr {$both ? $x + 0.2 : max($x + 0.2, $middle - 0.3)}]
        } else {
            set edge [lindex $placed($name) 0 0]
            set end [expr {$both ? $x - 0.2 : min($x - 0.2, $middle + 0.3)}]
        }
        rect m3 $edge [expr {$y - 0.2}] $end [expr {$y + 0.2}]
        via_stack $x $y m3 m4
        dict lappend spur_length $net [expr {abs($end - $edge)}]
        if {$net in {refp refn}} {dict set ref_y $net $y}
    }

    # Lines
    dict for {net x} $line_x {
        set low $bottom_edge
        set high $top_edge
        if {$net in {refp refn}} {set high [dict get $ref_y $net]}
        rect m4 [expr {$x - 0.2}] $low [expr {$x + 0.2}] $high
    }
    foreach x $shields {rect m4 [expr {$x - 0.2}] $bottom_edge [expr {$x + 0.2}] $top_edge}

    # SUPPLY AND BIAS STRAPS
    # Metal4 straps over each column where the stage leaves room, down to metal5 straps under the
    # columns. Each is {x in the stage, width, y below the columns}; the widths carry about 3 mA of
    # supply current in ten stages.
    set straps {}
    foreach {net depth} {vcc -1.6 gnd -4.0 vpg -5.8 vtb -7.0} {
        dict set straps $net [list {*}[dict get $stage_straps $net] $depth]
    }
    set columns [list $left_column [lindex $placed(xrefbuf) 0 0] 0 $right_column [lindex $placed(xst5) 0 0] 1]
    set strap_x {}
    foreach {column column_x turned} $columns {
        dict for {net geometry} $straps {
            lassign $geometry offset width strap_y
            if {$turned} {set offset [expr {$stage_width - $offset}]}
            set x [expr {$column_x + $offset}]
            set half [expr {$width / 2.0}]
            set vias 0
            if {$width > 1.0} {set vias {-0.6 0 0.6}}
            rect m4 [expr {$x - $half}] [expr {$bottom + $strap_y - $half}] [expr {$x + $half}] $column_top
            foreach name $column {
                set y [dict get [lindex $placed($name) 1] $net]
                foreach step $vias {via_stack [expr {$x + $step}] $y m3 m4}
            }
            foreach step $vias {via_stack [expr {$x + $step}] [expr {$bottom + $strap_y}] m4 m5}
            dict lappend strap_x $net $x
        }
    }
    dict for {net geometry} $straps {
        lassign $geometry offset width strap_y
        lassign [dict get $strap_x $net] x1 x2
        set half [expr {$width / 2.0}]
        set y [expr {$bottom + $strap_y}]
        dict set strap_box $net [list [expr {$x1 - $half}] [expr {$y - $half}] [expr {$x2 + $half}] [expr {$y + $half}]]
        rect m5 {*}[dict get $strap_box $net]
    }
    set y [expr {$bottom + [lindex [dict get $straps gnd] 2]}]
    foreach x $shields {via_stack $x $y m4 m5}

    # Ports: taps at the top of their lines, the reference inputs at the bottom
    set index 1
    foreach net {refp refn t0p t0n t1p t1n t2p t2n t3p t3n t4p t4n t5p t5n t6p t6n t7p t7n t8p t8n} {
        set x [dict get $line_x $net]
        set y [expr {$net in {refp refn} ? $bottom_edge + 0.2 : $top_edge - 0.2}]
        port_label $net m4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}] $index
        incr index
    }
    foreach net {vpg vtb vcc gnd} {
        port_label $net m5 {*}[dict get $strap_box $net] $index
        incr index
    }


    # Lengths
    puts [format "line_stages: %.2f x %.2f um" [expr {$channel_right + [lindex $placed(xst5) 0 2] - [lindex $placed(xst5) 0 0]}] [expr {$top_edge - $bottom_edge}]]
    foreach net [dict keys $line_x] {
        set spurs [dict get $spur_length $net]
        set line [expr {[string match ref* $net] ? [dict get $ref_y $net] - $bottom_edge : $top_edge - $bottom_edge}]
        puts [format "line_stages: %-5s line %7.2f spurs %s um" $net $line [lmap spur $spurs {format %.2f $spur}]]
    }
}

# TOP CELL
set stub_length 2.0
set bus_pitch 2.0;  # 1.6 um apart, where a level and a riser carry about the same capacitance per um

# Dead ends (um) added to the levels so that every tap carries the same load, fitted by
# layout/tap_trim.tcl to the tt extraction of the whole block. The channel ends, the t8 crossing and the combiner's rows of inputs
# leave the taps up to 2.4 fF apart without them.
set tap_trim {t0p 32.8 t0n 17.2 t1p 19.5 t1n 18.0 t2p 7.6 t2n 24.9 t3p 19.2 t3n 19.8 t4p 35.6 t4n 36.2 t5p 31.8 t5n 38.3 t6p 41.1 t6n 34.1 t7p 32.5 t7n 41.5 t8p 2.6 t8n 0.0}
set supply_width 2.0

# Row of vias between two metals across a strap, on pads joined into one bar
proc via_row {x y from to width} {
    set count [expr {max(1, int(($width - 0.2) / 0.6))}]
    set first [expr {$x - ($count - 1) * 0.3}]
    set last [expr {$x + ($count - 1) * 0.3}]
    for {set k 0} {$k < $count} {incr k} {via_stack [expr {$first + $k * 0.6}] $y $from $to}
    foreach layer [list $from $to] {rect $layer [expr {$first - 0.2}] [expr {$y - 0.2}] [expr {$last + 0.2}] [expr {$y + 0.2}]}
}

proc cell_line_combiner {} {
    global stub_length supply_width
    start_cell line_combiner
    box 0 0 0 0
    getcell line_stages
    identify xstages
    lassign [child_pins xstages] bbox pins
    lassign $bbox left bottom right top
    set taps {}
    foreach net {t0p t0n t1p t1n t2p t2n t3p t3n t4p t4n t5p t5n t6p t6n t7p t7n t8p t8n} {
        lassign [dict get $pins $net] x1 y1 x2 y2
        dict set taps $net [list [grid [expr {($x1 + $x2) / 2.0}]] $y2]
    }
    set lines [lmap net {t0p t0n t1p t1n t2p t2n t3p t3n t4p t4n t5p t5n t6p t6n t7p t7n} {
        lindex [dict get $taps $net] 0
    }]
    set combined [expr {[info commands cell_combiner] ne "" && [info commands cell_combiner_load] ne ""}]
    if {$combined} {
        set placement [place_combiner $right $top [expr {[tcl::mathop::+ {*}$lines] / [llength $lines]}] $taps]
        set left [expr {min($left, [lindex [dict get $placement combiner_box] 0])}]
        set right [expr {max($right, [lindex [dict get $placement combiner_box] 2], [lindex [dict get $placement load_box] 2])}]
    }
    set cell_left [expr {$left - 2 * $supply_width}]
    set cell_right [expr {$right + 2 * $supply_width}]

    # Tap and reference stubs at the bottom edge, all of one length
    set index 1
    foreach net {refp refn t0p t0n t1p t1n t2p t2n t3p t3n t4p t4n t5p t5n t6p t6n t7p t7n t8p t8n} {
        lassign [dict get $pins $net] x1 y1 x2 y2
        set x [grid [expr {($x1 + $x2) / 2.0}]]
        rect m4 [expr {$x - 0.2}] [expr {$bottom - $stub_length}] [expr {$x + 0.2}] [expr {$bottom + 0.2}]
        port_label $net m4 [expr {$x - 0.2}] [expr {$bottom - $stub_length}] [expr {$x + 0.2}] \
            [expr {$bottom - $stub_length + 0.4}] $index
        incr index
    }

    # Bias straps out to the left edge
    foreach net {vpg vtb} {
        lassign [dict get $pins $net] x1 y1 x2 y2
        rect m5 $cell_left $y1 [expr {$x1 + 0.5}] $y2
        port_label $net m5 $cell_left $y1 [expr {$cell_left + 1.0}] $y2 $index
        incr index
    }

    # Supply: vcc leaves on the left, gnd on the right
    lassign [dict get $pins vcc] x1 y1 x2 y2
    rect m5 $cell_left $y1 [expr {$x1 + 0.5}] $y2
    dict set supply vcc [list [expr {$cell_left + $supply_width / 2.0}] [grid [expr {($y1 + $y2) / 2.0}]] $x2]
    lassign [dict get $pins gnd] x1 y1 x2 y2
    rect m5 [expr {$x2 - 0.5}] $y1 $cell_right $y2
    dict set supply gnd [list [expr {$cell_right - $supply_width / 2.0}] [grid [expr {($y1 + $y2) / 2.0}]]]

    if {$combined} {
        set index [route_combiner $placement $taps $supply $index]
    } else {
        puts "line_combiner: no combiner cells yet, so m0, m1, outp and outn are not drawn"
    }

    foreach net {vcc gnd} {
        lassign [dict get $supply $net] x y
        set half [expr {$supply_width / 2.0}]
        port_label $net m5 [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}] $index
        incr index
    }
}

# Combiner above the tap bus, its tap pins centred on the channel at x, and combiner_load upside
# down beside line_stages with its inputs at the top, under the bus, so that t8 is no longer the
# longest tap. The combiner moves sideways in steps of 0.25 um until no two tap risers block each
# other. Returns both cells' boxes and pins.
proc place_combiner {stages_right stages_top center taps} {
    global bus_pitch supply_width
    set bus_bottom [expr {$stages_top + 1.0}]
    set levels 28;  # eighteen taps, with a shield below, between and above the pairs
    set combiner_bottom [grid [expr {$bus_bottom + ($levels + 1) * $bus_pitch + 1.0}]]
    box 0 $combiner_bottom 0 $combiner_bottom
    getcell combiner
    identify xcomb
    lassign [child_pins xcomb] combiner_box combiner_pins
    select cell xcomb
    delete

    # Load, with room on its left for its vcc riser
    load combiner_load
    select top cell
    lassign [box values] x1 y1 x2 y2
    load line_combiner
    select clear
    set x [grid [expr {$stages_right + 3 * $supply_width}]]
    set y [grid [expr {$stages_top - ($y2 - $y1)}]]
    box $x $y $x $y
    getcell combiner_load
    identify xcload8
    upsidedown
    lassign [child_pins xcload8 2] load_box load_pins

    set sum 0
    foreach net {t0p t0n t1p t1n t2p t2n t3p t3n t4p t4n t5p t5n t6p t6n t7p t7n} {
        if {![dict exists $combiner_pins $net]} {error "no pin $net on the combiner"}
        lassign [dict get $combiner_pins $net] x1 y1 x2 y2
        set sum [expr {$sum + ($x1 + $x2) / 2.0}]
    }
    set start [grid [expr {$center - $sum / 16.0}]]
    set found ""
    foreach paired {1 0} {
        for {set step 0} {$step <= 80 && $found eq ""} {incr step} {
            set shift [expr {($step % 2 ? 1 : -1) * (($step + 1) / 2) * 0.25 + $start}]
            if {[level_order $taps [tap_targets $taps $combiner_pins $load_pins $shift] $paired] ne ""} {
                set found $shift
            }
        }
        if {$found ne ""} break
    }
    if {$found eq ""} {error "tap risers cross wherever the combiner is placed"}
    if {!$paired} {puts "line_combiner: p and n of some taps take levels apart"}

    set x [grid $found]
    box $x $combiner_bottom $x $combiner_bottom
    getcell combiner
    identify xcomb
    lassign [child_pins xcomb] combiner_box combiner_pins
    return [dict create bus_bottom $bus_bottom combiner_bottom $combiner_bottom paired $paired \
        combiner_box $combiner_box combiner_pins $combiner_pins load_box $load_box load_pins $load_pins]
}

# A strap label may be a point or a line: reach at least 0.2 um either side of it.
proc strap_span {rectangle} {
    lassign $rectangle x1 y1 x2 y2
    set middle [expr {($y1 + $y2) / 2.0}]
    return [list $x1 [expr {min($y1, $middle - 0.2)}] $x2 [expr {max($y2, $middle + 0.2)}]]
}

# Order of the bus levels from the bottom, or nothing if there is none: a tap whose line riser
# would pass under another tap's pin riser takes the lower level. t8 drops to combiner_load
# beside line_stages, so it takes the lowest levels and blocks no one. Paired, p and n of a tap
# take neighbouring levels, so that every pair has the same neighbours. The clearance keeps a line
# riser from running alongside another tap's pin riser too: at 0.7 um (collisions only) t0p and t1n
# ran 0.8 um apart over 22 um and t0p came out 4 fF heavier than t6p.
set riser_clearance 1.7
proc level_order {taps target {paired 0}} {
    global riser_clearance
    set nets [dict keys $taps]
    set units {}
    foreach net $nets {
        set unit($net) [expr {$paired ? [string range $net 0 end-1] : $net}]
        if {$unit($net) ni $units} {lappend units $unit($net)}
    }
    foreach name $units {
        set before($name) {}
        set inside($name) {}
    }
    foreach net $nets {
        set line_x [lindex [dict get $taps $net] 0]
        foreach other $nets {
            if {$other eq $net || [string match t8* $other]} continue
            if {abs($line_x - [lindex [dict get $target $other] 0]) >= $riser_clearance} continue
            if {$unit($net) eq $unit($other)} {
                lappend inside($unit($net)) $net
            } elseif {$unit($net) ni $before($unit($other))} {
                lappend before($unit($other)) $unit($net)
            }
        }
    }
    set order {}
    while {[llength $order] < [llength $units]} {
        set progress 0
        foreach name $units {
            if {$name in $order} continue
            set ready 1
            foreach lower $before($name) {if {$lower ni $order} {set ready 0}}
            if {$ready} {lappend order $name; set progress 1}
        }
        if {!$progress} {return {}}
    }
    set order [concat [lsearch -all -inline $order t8*] [lsearch -all -inline -not $order t8*]]
    if {!$paired} {return $order}

    # A pair whose line riser meets its partner's pin riser puts that line lower
    set levels {}
    foreach name $order {
        switch [llength $inside($name)] {
            0 {lappend levels ${name}p ${name}n}
            1 {lappend levels $inside($name) [expr {$inside($name) eq "${name}p" ? "${name}n" : "${name}p"}]}
            default {return {}}
        }
    }
    return $levels
}

# Centre of every tap pin on the grid, since a label's centre may fall between grid points and a
# via drawn there comes out too small to be written. Also the pin's width. The shift moves the
# combiner's pins only.
proc tap_targets {taps combiner_pins load_pins shift} {
    dict for {net line} $taps {
        set load [string match t8* $net]
        set source [expr {$load ? $load_pins : $combiner_pins}]
        set pin [expr {$load ? [string map {t8 in} $net] : $net}]
        if {![dict exists $source $pin]} {error "no pin $pin on the combiner cells"}
        lassign [dict get $source $pin] x1 y1 x2 y2
        dict set target $net [list [grid [expr {($x1 + $x2) / 2.0 + ($load ? 0 : $shift)}]] [grid [expr {($y1 + $y2) / 2.0}]] [expr {$x2 - $x1}]]
    }
    return $target
}

# Every tap rises on metal4 from the top of its line to a metal5 level of its own, runs across to
# its pin and rises again on metal4. A level shorter than the longest runs on past its ends as a
# dead end, so that every tap carries the same length of wire. Grounded levels lie below, between
# and above the pairs, as shields do in the channel. Returns the next port index.
proc route_combiner {placement taps supply index} {
    global bus_pitch supply_width tap_trim
    dict with placement {}
    set count [dict size $taps]

    set target [tap_targets $taps $combiner_pins $load_pins 0]
    set nets [dict keys $taps]
    set order [level_order $taps $target $paired]
    if {$order eq ""} {error "tap risers cross whatever the level order"}

    # Levels, with a grounded one below, between and above the pairs
    set level [expr {$bus_bottom + $bus_pitch}]
    set shield_levels {}
    foreach net $order {
        if {[llength $shield_levels] * 2 <= [lsearch $order $net]} {
            lappend shield_levels $level
            set level [expr {$level + $bus_pitch}]
        }
        set level_y($net) $level
        set level [expr {$level + $bus_pitch}]
    }
    lappend shield_levels $level
    if {$level > $combiner_bottom - $bus_pitch - 1.0} {error "tap bus runs into the combiner"}

    # Wire of each tap: the line riser up to its level, the level, and the pin riser up to the
    # combiner or down to combiner_load. t8 has far less riser than the rest and makes it up on
    # its level.
    set longest 0
    foreach net $nets {
        lassign [dict get $taps $net] line_x line_top
        lassign [dict get $target $net] pin_x pin_y
        set rise($net) [expr {$level_y($net) - $line_top + abs($pin_y - $level_y($net))}]
        set longest [expr {max($longest, abs($pin_x - $line_x) + $rise($net))}]
    }

    # Tap bus
    set limit_left [expr {[lindex [dict get $supply vcc] 0] + $supply_width}]
    lassign [dict get $supply gnd] ground_x
    set limit_right [expr {$ground_x - $supply_width}]
    foreach net $order {
        set level $level_y($net)
        lassign [dict get $taps $net] line_x line_top
        lassign [dict get $target $net] pin_x pin_y pin_width
        set near [expr {min($line_x, $pin_x)}]
        set far [expr {max($line_x, $pin_x)}]
        set extra [expr {[dict exists $tap_trim $net] ? [dict get $tap_trim $net] : 0.0}]
        set short [expr {$longest + $extra - ($far - $near) - $rise($net)}]
        set high [expr {min($limit_right, $far + $short)}]
        set low [expr {max($limit_left, $near - ($short - ($high - $far)))}]
        if {abs($high - $low + $rise($net) - $longest - $extra) > 0.01} {error "no room to make up the bus of $net"}
        rect m4 [expr {$line_x - 0.2}] [expr {$line_top - 0.2}] [expr {$line_x + 0.2}] $level
        via_stack $line_x $level m4 m5
        rect m5 [expr {$low - 0.2}] [expr {$level - 0.2}] [expr {$high + 0.2}] [expr {$level + 0.2}]
        via_stack $pin_x $level m4 m5
        set half [expr {$pin_width > 0 ? min(0.2, $pin_width / 2.0) : 0.1}]
        set edge [expr {$pin_y > $level ? $combiner_bottom : [lindex $load_box 3]}]
        rect m4 [expr {$pin_x - 0.2}] $level [expr {$pin_x + 0.2}] $edge
        rect m4 [expr {$pin_x - $half}] $level [expr {$pin_x + $half}] $pin_y
        if {abs($pin_x - $line_x) < 0.7} {rect m4 $line_x [expr {$level - 0.2}] $pin_x [expr {$level + 0.2}]}
        puts [format "line_combiner: %-4s bus %.2f um, level %.2f, from %.2f to %.2f" $net [expr {$high - $low + $rise($net)}] $level $low $high]
    }
    foreach y $shield_levels {
        rect m5 [expr {$limit_left - 0.2}] [expr {$y - 0.2}] $ground_x [expr {$y + 0.2}]
        via_row $ground_x $y m4 m5 $supply_width
    }

    # Control and output ports on the combiner's own pins
    foreach net {m0 m1 outp outn} {
        if {![dict exists $combiner_pins $net]} {error "no pin $net on the combiner"}
        lassign [dict get $combiner_pins $net] x1 y1 x2 y2
        if {$x1 == $x2} {set x1 [expr {$x1 - 0.1}]; set x2 [expr {$x2 + 0.1}]}
        if {$y1 == $y2} {set y1 [expr {$y1 - 0.1}]; set y2 [expr {$y2 + 0.1}]}
        rect m4 $x1 $y1 $x2 $y2
        port_label $net m4 $x1 $y1 $x2 $y2 $index
        incr index
    }

    # Supply risers: vcc on the left and gnd on the right up to the combiner, gnd across to
    # combiner_load on the way, and a vcc riser between line_stages and combiner_load from the
    # vcc strap under the line.
    set half [expr {$supply_width / 2.0}]
    foreach pins [list $combiner_pins $load_pins] {
        foreach net {vcc gnd} {if {![dict exists $pins $net]} {error "no supply pins on the combiner cells"}}
    }
    foreach net {vcc gnd} {
        lassign [dict get $supply $net] x y
        lassign [strap_span [dict get $combiner_pins $net]] x1 y1 x2 y2
        set combiner_y [grid [expr {($y1 + $y2) / 2.0}]]
        rect m4 [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$combiner_y + $half}]
        via_row $x $y m4 m5 $supply_width
        via_row $x $combiner_y m4 m5 $supply_width
        if {$net eq "vcc"} {
            rect m5 [expr {$x - $half}] $y1 [expr {$x1 + 0.5}] $y2
        } else {
            rect m5 [expr {$x2 - 0.5}] $y1 [expr {$x + $half}] $y2
            lassign [strap_span [dict get $load_pins gnd]] x1 y1 x2 y2
            rect m5 [expr {$x2 - 0.5}] $y1 [expr {$x + $half}] $y2
            via_row $x [grid [expr {($y1 + $y2) / 2.0}]] m4 m5 $supply_width
        }
    }
    lassign [dict get $supply vcc] x y strap_right
    set x [expr {[lindex $load_box 0] - 1.5 * $supply_width}]
    lassign [strap_span [dict get $load_pins vcc]] x1 y1 x2 y2
    set load_y [grid [expr {($y1 + $y2) / 2.0}]]
    rect m5 [expr {$strap_right - 0.5}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    rect m4 [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$load_y + $half}]
    via_row $x $y m4 m5 $supply_width
    via_row $x $load_y m4 m5 $supply_width
    rect m5 [expr {$x - $half}] $y1 [expr {$x1 + 0.5}] $y2
    return $index
}

# COMBINER ASSEMBLY
# Leaves are placed whole, by their lower left corner, and their metal3 port tracks are joined on
# metal4 columns and metal5 rows, both on a 0.8 um grid. A net whose ends share a free column takes
# one metal4 run; other nets take a metal5 trunk. Supplies drop onto metal5 straps that cross the cell.

proc leaf_bounds {cell} {
    global current_cell
    set parent $current_cell
    load $cell
    select top cell
    set bounds [box values]
    set metals {}
    foreach layer {m4 m5} {
        select clear
        select area $layer
        lappend metals [select bbox]
    }
    select clear
    load $parent
    box 0 0 0 0
    return [list $bounds {*}$metals]
}

proc reset_routing {} {
    global column_use row_use leaf_box leaf_port leaf_row leaf_cell leaf_offset leaf_shift leaf_orient
    set column_use {}
    set row_use {}
    array unset leaf_box
    array unset leaf_port
    array unset leaf_row
    array unset leaf_cell
    array unset leaf_offset
    array unset leaf_shift
    array unset leaf_orient
}

proc column_index {x} {return [expr {int(ceil(($x - 0.4) / 0.8 - 1e-6))}]}
proc column_x {index} {return [expr {0.4 + 0.8 * $index}]}
proc row_y {index} {return [expr {0.4 + 0.8 * $index}]}

proc span_free {table index low high} {
    if {![dict exists $table $index]} {return 1}
    foreach span [dict get $table $index] {
        lassign $span used_low used_high
        if {$low < $used_high + 0.8 && $used_low < $high + 0.8} {return 0}
    }
    return 1
}

proc take_column {index low high} {
    global column_use
    dict lappend column_use $index [list [expr {min($low, $high)}] [expr {max($low, $high)}]]
}

proc take_row {index low high} {
    global row_use
    dict lappend row_use $index [list [expr {min($low, $high)}] [expr {max($low, $high)}]]
}

# Keep metal4 columns off an area, with room for a via pad
proc block_columns {x1 y1 x2 y2} {
    for {set index [column_index [expr {$x1 - 0.6}]]} {[column_x $index] <= $x2 + 0.6} {incr index} {
        take_column $index $y1 $y2
    }
}

proc block_rows {y1 y2 x1 x2} {
    for {set index [expr {int(floor(($y1 - 1.2) / 0.8))}]} {[row_y $index] <= $y2 + 1.2} {incr index} {
        if {[row_y $index] >= $y1 - 1.0} {take_row $index $x1 $x2}
    }
}

# Leaf point to cell point, for a leaf placed as drawn or mirrored sideways
proc leaf_point {name x y} {
    global leaf_box leaf_offset leaf_shift leaf_orient
    lassign $leaf_box($name) left lower right upper
    set x [expr {$x + $leaf_offset($name)}]
    set y [expr {$y + $leaf_shift($name)}]
    if {$leaf_orient($name) eq "sideways"} {set x [expr {$left + $right - $x}]}
    return [list $x $y]
}

proc leaf_area {name x1 y1 x2 y2} {
    lassign [leaf_point $name $x1 $y1] a b
    lassign [leaf_point $name $x2 $y2] c d
    return [list [expr {min($a, $c)}] [expr {min($b, $d)}] [expr {max($a, $c)}] [expr {max($b, $d)}]]
}

# Place a leaf, keep its m4 and m5 out of the routing and record its port tracks
proc place_leaf {name cell x y row {orient ""}} {
    global leaf_box leaf_port leaf_row leaf_cell leaf_offset leaf_shift leaf_orient leaf_risers
    lassign [leaf_bounds $cell] bounds metal4 metal5
    box [grid $x] [grid $y] [grid $x] [grid $y]
    getcell $cell
    identify $name
    if {$orient ne ""} {
        select cell $name
        $orient
    }
    lassign [child_offset $name] dx dy bbox labels
    set leaf_box($name) $bbox
    set leaf_row($name) $row
    set leaf_cell($name) $cell
    set leaf_offset($name) $dx
    set leaf_shift($name) $dy
    set leaf_orient($name) $orient
    if {[info exists leaf_risers($cell)]} {
        foreach riser $leaf_risers($cell) {
            block_columns {*}[leaf_area $name {*}$riser]
        }
    } elseif {[lindex $metal4 2] - [lindex $metal4 0] > 0.01} {
        block_columns {*}[leaf_area $name {*}$metal4]
    }
    if {[lindex $metal5 2] - [lindex $metal5 0] > 0.01} {
        lassign [leaf_area $name {*}$metal5] x1 y1 x2 y2
        block_rows $y1 $y2 [expr {$x1 - 1.0}] [expr {$x2 + 1.0}]
    }
    set ports {}
    foreach {text point} $labels {
        lassign $point label_x label_y
        dict set ports $text [lindex [leaf_point $name $label_x [expr {$label_y + 0.2}]] 1]
    }
    set leaf_port($name) $ports
    return $bbox
}

# An end is {layer low high y}: a metal3 track (m3) or a metal5 trunk (m5) usable from low to high.
proc leaf_end {name port} {
    global leaf_box leaf_port leaf_cell leaf_span
    lassign $leaf_box($name) left lower right upper
    set y [dict get $leaf_port($name) $port]
    set cell $leaf_cell($name)
    if {[info exists leaf_span($cell,$port)]} {
        lassign $leaf_span($cell,$port) low high
        lassign [leaf_area $name $low 0 $high 0] low - high
        return [list m3 [expr {$low + 0.3}] [expr {$high - 0.3}] $y]
    }
    global leaf_orient
    if {$leaf_orient($name) eq "sideways"} {return [list m3 [expr {$left + 1.4}] [expr {$right - 0.8}] $y]}
    return [list m3 [expr {$left + 0.8}] [expr {$right - 1.4}] $y]
}

proc pick_column {low_x high_x low_y high_y prefer} {
    global column_use
    set first [column_index $low_x]
    set last [column_index $high_x]
    if {[column_x $last] > $high_x} {incr last -1}
    set best ""
    for {set index $first} {$index <= $last} {incr index} {
        if {![span_free $column_use $index $low_y $high_y]} continue
        set distance [expr {abs([column_x $index] - $prefer)}]
        if {$best eq "" || $distance < $best_distance} {
            set best $index
            set best_distance $distance
        }
    }
    return $best
}

proc end_via {layer x y} {
    if {$layer eq "m3"} {via_stack $x $y m3 m4} else {via_stack $x $y m4 m5}
}

# A short column is as wide as its via pads, so that two pads leave no notch
proc draw_column {x low high} {
    set half [expr {$high - $low < 1.0 ? 0.2 : 0.15}]
    rect m4 [expr {$x - $half}] $low [expr {$x + $half}] $high
}

proc draw_row {y low high} {
    rect m5 $low [expr {$y - 0.2}] $high [expr {$y + 0.2}]
}

# Join ends on one column or a trunk. A trunk comes back as an m5 end, so that row trunks can be joined.
proc route_ends {net ends {trunk 0}} {
    global column_use row_use static_nets trunk_stretch trunk_limit
    if {[llength $ends] < 2} {return [lindex $ends 0]}
    set low_x -1e9
    set high_x 1e9
    set ys {}
    set centre 0
    foreach end $ends {
        lassign $end layer low high y
        set low_x [expr {max($low_x, $low)}]
        set high_x [expr {min($high_x, $high)}]
        lappend ys $y
        set centre [expr {$centre + ($low + $high) / 2.0}]
    }
    set centre [expr {$centre / [llength $ends]}]
    set bottom [tcl::mathfunc::min {*}$ys]
    set top [tcl::mathfunc::max {*}$ys]

    # One column
    if {!$trunk && $low_x <= $high_x} {
        set index [pick_column $low_x $high_x $bottom $top [expr {max($low_x, min($high_x, $centre))}]]
        if {$index ne ""} {
            set x [column_x $index]
            take_column $index $bottom $top
            draw_column $x $bottom $top
            foreach end $ends {end_via [lindex $end 0] $x [lindex $end 3]}
            return [list m4 $x $x $bottom]
        }
    }

    # Trunk on the nearest free row
    set middle [expr {($bottom + $top) / 2.0}]
    set start [expr {int(round(($middle - 0.4) / 0.8))}]
    for {set step 0} {$step < 400} {incr step} {
        set row [expr {$start + ($step % 2 ? ($step + 1) / 2 : -$step / 2)}]
        set y [row_y $row]
        if {$y < 1.0} continue
        set saved $column_use
        set columns {}
        set failed 0
        foreach end $ends {
            lassign $end layer low high end_y
            if {$layer eq "m5" && abs($end_y - $y) < 0.01} {
                lappend columns [list "" [expr {max($low, min($high, $centre))}] $end]
                continue
            }
            set index [pick_column $low $high [expr {min($end_y, $y)}] [expr {max($end_y, $y)}] \
                [expr {max($low, min($high, $centre))}]]
            if {$index eq ""} {set failed 1; break}
            take_column $index $end_y $y
            lappend columns [list $index [column_x $index] $end]
        }
        if {$failed} {set column_use $saved; continue}
        set xs {}
        foreach column $columns {lappend xs [lindex $column 1]}
        set left [tcl::mathfunc::min {*}$xs]
        set right [tcl::mathfunc::max {*}$xs]
        if {[dict exists $trunk_stretch $net]} {
            set stretch [dict get $trunk_stretch $net]
            if {$left + $stretch <= $trunk_limit} {
                set right [expr {max($right, $left + $stretch)}]
            } else {
                set left [expr {min($left, $right - $stretch)}]
            }
        }
        if {![span_free $row_use $row $left $right]} {set column_use $saved; continue}
        # Free rows either side keep fast trunks from coupling along their length, four for a long one
        if {$net in $static_nets} {
            set margin 1
        } else {
            set margin [expr {$right - $left > 100 ? 4 : 2}]
        }
        for {set near -$margin} {$near <= $margin} {incr near} {take_row [expr {$row + $near}] $left $right}
        draw_row $y [expr {$left - 0.2}] [expr {$right + 0.2}]
        foreach column $columns {
            lassign $column index x end
            lassign $end layer low high end_y
            if {$index eq ""} continue
            draw_column $x [expr {min($end_y, $y)}] [expr {max($end_y, $y)}]
            end_via $layer $x $end_y
            via_stack $x $y m4 m5
        }
        return [list m5 $left $right $y]
    }
    error "no route for $net"
}

# Ends in one leaf row meet on a trunk first, then the row trunks are joined.
proc route_net {net named_ends} {
    global leaf_row static_nets

    # Static nets are chained from end to end, bottom up, on short routes
    if {$net in $static_nets && [llength $named_ends] > 4} {
        set ends {}
        foreach {name end} $named_ends {lappend ends $end}
        set ends [lsort -real -index 3 $ends]
        for {set k 1} {$k < [llength $ends]} {incr k} {
            route_ends $net [list [lindex $ends [expr {$k - 1}]] [lindex $ends $k]]
        }
        return
    }
    set groups {}
    foreach {name end} $named_ends {dict lappend groups $leaf_row($name) $end}
    if {[dict size $groups] == 1 || [llength $named_ends] <= 6} {
        set ends {}
        foreach {name end} $named_ends {lappend ends $end}
        return [route_ends $net $ends]
    }
    set trunks {}
    foreach row [lsort -integer [dict keys $groups]] {
        set group [dict get $groups $row]
        if {[llength $group] == 1} {
            lappend trunks [lindex $group 0]
        } else {
            lappend trunks [route_ends $net $group 1]
        }
    }
    return [route_ends $net $trunks]
}

# A supply end drops to the nearest strap that a free column reaches
proc route_supply {net end straps} {
    lassign $end layer low high y
    set order [lsort -real -index 0 [lmap strap $straps {list [expr {abs($strap - $y)}] $strap}]]
    foreach candidate $order {
        set strap [lindex $candidate 1]
        set index [pick_column $low $high [expr {min($y, $strap)}] [expr {max($y, $strap)}] $high]
        if {$index eq ""} continue
        set x [column_x $index]
        take_column $index $y $strap
        draw_column $x [expr {min($y, $strap)}] [expr {max($y, $strap)}]
        end_via m3 $x $y
        via_stack $x $strap m4 m5
        return
    }
    error "no strap reached by $net at $y"
}

# Instances are {name cell x y row {port net ...}}. Pins are {net name port} in left to right
# order, bottom (metal4 stubs down to y = 0) or top (stubs up to the cell's top edge).
proc assemble {instances bottom_pins top_pins supply_rows right {taps {}} {bus {}} {dead_ends {}}} {
    global static_nets
    reset_routing
    foreach instance $instances {
        lassign $instance name cell x y row connections orient
        place_leaf $name $cell $x $y $row $orient
    }

    # Supply straps, vcc joined at the left edge and gnd at the right
    set vcc_straps {}
    set gnd_straps {}
    foreach {vcc_y gnd_y} $supply_rows {
        foreach net {vcc gnd} strap_y [list $vcc_y $gnd_y] {
            rect m5 0 [expr {$strap_y - 0.6}] $right [expr {$strap_y + 0.6}]
            block_rows [expr {$strap_y - 0.6}] [expr {$strap_y + 0.6}] 0 $right
            lappend ${net}_straps $strap_y
        }
    }
    foreach net {vcc gnd} x [list 0.5 [expr {$right - 0.5}]] {
        set straps [set ${net}_straps]
        set low [tcl::mathfunc::min {*}$straps]
        set high [tcl::mathfunc::max {*}$straps]
        if {$net eq "gnd" && [llength $taps] > 0} {set low [expr {min($low, [lindex $bus 0])}]}
        rect m4 [expr {$x - 0.5}] [expr {$low - 0.5}] [expr {$x + 0.5}] [expr {$high + 0.5}]
        block_columns [expr {$x - 0.5}] $low [expr {$x + 0.5}] $high
        foreach strap $straps {
            via_stack $x $strap m4 m5
        }
    }

    # Bottom pins
    set nets {}
    foreach instance $instances {
        lassign $instance name cell x y row connections
        foreach {port net} $connections {dict lappend nets $net $name $port}
    }
    set index 1
    set pin_ends {}
    set previous -1
    if {[llength $taps] > 0} {
        set previous [route_taps $taps [expr {$right - 0.5}] {*}$bus]
        set index [expr {[llength $taps] + 1}]
        foreach pin $taps {dict set pin_ends [lindex $pin 0] 1}
    }
    foreach pin $bottom_pins {
        lassign $pin net name port
        set end [leaf_end $name $port]
        lassign $end layer low high y
        if {$net eq "m0"} {
            set prefer $low
        } elseif {$net eq "m1"} {
            set prefer $high
        } else {
            set prefer [expr {($low + $high) / 2.0 + ($index % 2 ? -0.8 : 0.8)}]
        }
        set column [pick_column [expr {max($low, $previous + 1.6)}] $high 0 $y $prefer]
        if {$column eq ""} {error "no column for pin $net"}
        set x [column_x $column]
        if {$x <= $previous} {error "pin $net is out of order"}
        set previous $x
        take_column $column 0 $y
        draw_column $x 0 $y
        end_via m3 $x $y
        rect m4 [expr {$x - 0.15}] 0 [expr {$x + 0.15}] 0.5
        port_label $net m4 [expr {$x - 0.15}] 0 [expr {$x + 0.15}] 0.5 $index
        incr index
        dict set pin_ends $net 1
    }

    # Signal nets, fast ones first
    set order {}
    foreach net [dict keys $nets] {if {$net ni $static_nets} {lappend order $net}}
    foreach net [dict keys $nets] {if {$net in $static_nets} {lappend order $net}}
    foreach net $order {
        if {$net in {vcc gnd} || [dict exists $pin_ends $net]} continue
        set named {}
        foreach {name port} [dict get $nets $net] {lappend named $name [leaf_end $name $port]}
        if {[llength $named] > 2} {route_net $net $named}
    }
    # Dead ends that match a net to one that crosses a leaf row more
    foreach dead_end $dead_ends {
        lassign $dead_end name port length
        lassign [leaf_end $name $port] layer low high y
        set column [pick_column $low $high [expr {$y + $length}] $y [expr {($low + $high) / 2.0}]]
        if {$column eq ""} {error "no room for the dead end on $name $port"}
        take_column $column [expr {$y + $length}] $y
        draw_column [column_x $column] [expr {$y + $length}] $y
        end_via m3 [column_x $column] $y
    }

    foreach net {vcc gnd} {
        foreach {name port} [dict get $nets $net] {
            route_supply $net [leaf_end $name $port] [set ${net}_straps]
        }
    }

    # Top pins reach the top edge
    select top cell
    set top [lindex [box values] 3]
    foreach pin $top_pins {
        lassign $pin net name port
        set end [leaf_end $name $port]
        lassign $end layer low high y
        set column [pick_column $low $high $y $top [expr {($low + $high) / 2.0 + ($index % 2 ? -2 : 2)}]]
        if {$column eq ""} {error "no column for pin $net"}
        set x [column_x $column]
        take_column $column $y $top
        draw_column $x $y $top
        end_via m3 $x $y
        port_label $net m4 [expr {$x - 0.15}] [expr {$top - 0.5}] [expr {$x + 0.15}] $top $index
        incr index
    }
    foreach net {vcc gnd} {
        set strap [lindex [set ${net}_straps] 0]
        port_label $net m5 2 [expr {$strap - 0.6}] 4 [expr {$strap + 0.6}] $index
        incr index
    }
}

# TAP BUS
# Tap pins sit together at the bottom edge, 1.6 um apart, under a band of metal5 levels below the
# inputs. Each tap runs on a level of its own to a metal4 riser onto its input's track, and runs on
# past it as a dead end until every tap carries the same length, at least length. Grounded levels lie
# below, between and above the pairs. Returns the last pin's x; tap_length keeps the length run.
set tap_pitch 1.6
set level_pitch 1.0

proc route_taps {pins ground_x bottom low_limit high_limit centre {length 0}} {
    global tap_pitch level_pitch column_use tap_length
    set count [llength $pins]
    set first [column_index [expr {$centre - ($count - 1) * $tap_pitch / 2.0}]]
    set step [expr {int(round($tap_pitch / 0.8))}]
    set pairs [expr {$count / 2}]
    block_rows [expr {$bottom - 0.2}] [expr {$bottom + 3 * $pairs * $level_pitch + 0.2}] 0 $ground_x

    # Pins first, so that no riser takes a pin's column
    set index 1
    set pin_routes {}
    foreach pin $pins {
        lassign $pin net name port
        set position [expr {$index - 1}]
        set pin_column [expr {$first + $position * $step}]
        set level [expr {$bottom + (3 * ($position / 2) + 1 + $position % 2) * $level_pitch}]
        if {![span_free $column_use $pin_column 0 $level]} {error "tap pin column blocked for $net"}
        take_column $pin_column 0 $level
        lappend pin_routes [list $net $name $port [column_x $pin_column] $level $index]
        incr index
    }

    # Riser onto each input, then the longest run
    set routes {}
    set longest $length
    foreach route $pin_routes {
        lassign $route net name port pin_x level index
        lassign [leaf_end $name $port] layer low high y
        set column [pick_column $low $high $level $y $pin_x]
        if {$column eq ""} {error "no riser for tap $net"}
        set x [column_x $column]
        take_column $column $level $y
        set length [expr {$y + abs($x - $pin_x)}]
        set longest [expr {max($longest, $length)}]
        lappend routes [list $net $pin_x $level $x $y $length $index]
    }

    # Pins, risers and levels
    foreach route $routes {
        lassign $route net pin_x level x y length index
        draw_column $pin_x 0 $level
        via_stack $pin_x $level m4 m5
        port_label $net m4 [expr {$pin_x - 0.15}] 0 [expr {$pin_x + 0.15}] 0.5 $index
        draw_column $x $level $y
        via_stack $x $level m4 m5
        end_via m3 $x $y
        set spare [expr {$longest - $length}]
        set low [expr {min($x, $pin_x)}]
        set high [expr {max($x, $pin_x)}]
        if {$x < $pin_x} {
            set low [expr {$low - $spare}]
            if {$low < $low_limit} {set high [expr {$high + $low_limit - $low}]; set low $low_limit}
        } else {
            set high [expr {$high + $spare}]
            if {$high > $high_limit} {set low [expr {$low - ($high - $high_limit)}]; set high $high_limit}
        }
        draw_row $level [expr {$low - 0.2}] [expr {$high + 0.2}]
        puts [format "line_combiner: %-4s in the cell %.2f um" $net [expr {$high - $low + $y}]]
    }

    set tap_length $longest

    # Grounded levels, tied to the gnd riser, which assemble runs down to the lowest level
    for {set pair 0} {$pair <= $pairs} {incr pair} {
        set level [expr {$bottom + 3 * $pair * $level_pitch}]
        draw_row $level [expr {$low_limit - 0.4}] $ground_x
        via_stack $ground_x $level m4 m5
    }
    return [column_x [expr {$first + ($count - 1) * $step}]]
}

set static_nets {vb g4 g4c g2 g1 g2only sel4 sel4b sel2 sel2b only2 only2b}

# Shortest trunk of a net, for nets that must carry as much wire as the rest of their set
set trunk_stretch {}
set trunk_limit 1e9

array set port_order {
    combiner_bias {vb vcc gnd}
    combiner_decode {m0 m1 sel4 sel4b sel2 sel2b only2 only2b vcc gnd}
    combiner_gate {sel selb vb gate gnd}
    combiner_input {inp inn outp outn vb vcc gnd}
    combiner_mux {xp xn yp yn outp outn gx gy gc vcc gnd}
    combiner_mux_pairs {xp xn yp yn outp outn tailx taily hold vcc gnd}
    combiner_mux_tails {tailx taily hold gx gy gc gnd}
    combiner_follower {inp inn outp outn vb vcc gnd}
    combiner_follower_wide {inp inn outp outn vb vcc gnd}
    combiner_and {xp xn xlp xln yp yn ylp yln outp outn vb vcc gnd}
    combiner_and_out {xp xn xlp xln yp yn ylp yln outp outn vb vcc gnd}
}

# Instance {name cell x y row} joined with its nets in the subcircuit's port order
proc leaf_instance {name cell x y row nets} {
    global port_order
    set connections {}
    foreach port $port_order($cell) net $nets {lappend connections $port $net}
    return [list $name $cell $x $y $row $connections]
}

proc leaf_height {cell} {
    lassign [lindex [leaf_bounds $cell] 0] left lower right upper
    return [expr {$upper - $lower}]
}

# Instance of the combiner by name, with its nets
proc combiner_leaf {name x y row} {
    set selects_a {{vb gnd gnd} {g4 gnd g4c} {g2 gnd g1} {g4 gnd g4c}}
    set selects_c {{g4 g2only g1} {vb gnd gnd} {g4 g2only g1} {vb gnd gnd}}
    if {[regexp {^xin(\d)$} $name -> k]} {
        return [leaf_instance $name combiner_input $x $y $row [list t${k}p t${k}n b${k}p b${k}n vb vcc gnd]]
    }
    if {[regexp {^xmux([ac])(\d)_(pairs|tails)$} $name -> kind k part]} {
        if {$kind eq "a"} {
            set first [expr {2 * $k}]
            set select [lindex $selects_a $k]
        } else {
            set first [expr {2 * $k + 1}]
            set select [lindex $selects_c $k]
        }
        set second [expr {($first + 1) % 8}]
        set tails [list mux$kind${k}_tailx mux$kind${k}_taily mux$kind${k}_hold]
        if {$part eq "pairs"} {
            return [leaf_instance $name combiner_mux_pairs $x $y $row \
                [list b${first}p b${first}n b${second}p b${second}n ${kind}${k}p ${kind}${k}n {*}$tails vcc gnd]]
        }
        return [leaf_instance $name combiner_mux_tails $x $y $row [list {*}$tails {*}$select gnd]]
    }
    if {[regexp {^xshift(.*)$} $name -> net]} {
        set cell [expr {[string match {[pq]*} $net] ? "combiner_follower_wide" : "combiner_follower"}]
        return [leaf_instance $name $cell $x $y $row [list ${net}p ${net}n ${net}lp ${net}ln vb vcc gnd]]
    }
    if {[regexp {^xpulse(\d)$} $name -> k]} {
        return [leaf_instance $name combiner_and $x $y $row \
            [list a${k}p a${k}n a${k}lp a${k}ln c${k}n c${k}p c${k}ln c${k}lp p${k}p p${k}n vb vcc gnd]]
    }
    switch $name {
        xor01 {return [leaf_instance $name combiner_and $x $y $row {p0n p0p p0ln p0lp p1n p1p p1ln p1lp q01n q01p vb vcc gnd}]}
        xor23 {return [leaf_instance $name combiner_and $x $y $row {p2n p2p p2ln p2lp p3n p3p p3ln p3lp q23n q23p vb vcc gnd}]}
        xorout {return [leaf_instance $name combiner_and_out $x $y $row {q01n q01p q01ln q01lp q23n q23p q23ln q23lp outn outp vb vcc gnd}]}
        xbias {return [leaf_instance $name combiner_bias $x $y $row {vb vcc gnd}]}
        xdecode {return [leaf_instance $name combiner_decode $x $y $row {m0 m1 sel4 sel4b sel2 sel2b only2 only2b vcc gnd}]}
        xg4 {return [leaf_instance $name combiner_gate $x $y $row {sel4 sel4b vb g4 gnd}]}
        xg4c {return [leaf_instance $name combiner_gate $x $y $row {sel4b sel4 vb g4c gnd}]}
        xg2 {return [leaf_instance $name combiner_gate $x $y $row {sel2 sel2b vb g2 gnd}]}
        xg1 {return [leaf_instance $name combiner_gate $x $y $row {sel2b sel2 vb g1 gnd}]}
        xg2only {return [leaf_instance $name combiner_gate $x $y $row {only2 only2b vb g2only gnd}]}
    }
    error "no leaf $name"
}

# The taps fold into two rows of inputs over the tap bus: t0 to t3 left to right, t7 to t4 above them,
# so that every column holds two taps, and the ring of muxes (mux m takes b_m and b_m+1) closes on a
# column at each end. Each mux is drawn as its pairs and its tails, half a mux wide, and sits in the
# column of its x input: the lower tap's mux in the first row of pairs, the upper tap's in the second.
# The upper inputs and their muxes are mirrored, since their y links run the other way round the ring.
# A column's two followers sit above it, and each pulse gate spans the two columns of its muxes. The
# gates of the upper muxes (pulse 2 and 3) are mirrored too, so that their a and c inputs face the
# columns that drive them. The pulse followers sit beside the OR gate that they drive, and xor01 is
# mirrored so that p0 and p1 reach its shifted inputs from their own side.
set pin_centre 136.2
proc cell_combiner {} {
    global level_pitch pin_centre trunk_stretch trunk_limit
    start_cell combiner
    set right 266.0
    set gap 1.0
    set columns {3.2 68.0 132.8 197.6}
    lassign $columns c0 c1 c2 c3
    set lower_mux {xmuxa0 xmuxc0 xmuxa1 xmuxc1}
    set upper_mux {xmuxc3 xmuxa3 xmuxc2 xmuxa2}
    set rows [list \
        [list [list xin0 $c0] [list xin1 $c1] [list xin2 $c2] [list xin3 $c3]] \
        [list [list xin7 $c0 sideways] [list xin6 $c1 sideways] [list xin5 $c2 sideways] [list xin4 $c3 sideways]] \
        [lmap name $lower_mux column $columns {list ${name}_tails [expr {$column + 4.0}]}] \
        [lmap name $upper_mux column $columns {list ${name}_tails [expr {$column + 4.0}] sideways}] \
        [lmap name $lower_mux column $columns {list ${name}_pairs $column}] \
        [lmap name $upper_mux column $columns {list ${name}_pairs $column sideways}] \
        [list [list xshifta0 $c0] [list xshiftc3 [expr {$c0 + 31.0}]] [list xshiftc0 $c1] [list xshifta3 [expr {$c1 + 31.0}]] \
              [list xshifta1 $c2] [list xshiftc2 [expr {$c2 + 31.0}]] [list xshiftc1 $c3] [list xshifta2 [expr {$c3 + 31.0}]]] \
        [list [list xpulse0 3.2] [list xpulse1 155.0]] \
        [list [list xpulse3 3.2 sideways] [list xpulse2 155.0 sideways]] \
        [list [list xshiftp0 38.0] [list xor01 73.7 sideways] [list xshiftp1 173.2] [list xshiftq01 208.4]] \
        [list [list xshiftp3 38.0] [list xor23 73.7] [list xshiftp2 173.2] [list xshiftq23 208.4]] \
        [list [list xorout 66.0] [list xdecode 178.0]] \
    ]

    set y [expr {1.0 + 24 * $level_pitch + 2.5}]
    set band 1.0
    set row 0
    set instances {}
    set supply {}
    foreach leaves $rows {
        set height 0
        foreach leaf $leaves {
            lassign [combiner_leaf [lindex $leaf 0] 0 0 0] name cell
            set height [expr {max($height, [leaf_height $cell])}]
        }
        foreach leaf $leaves {
            lassign $leaf name x orient
            lappend instances [list {*}[combiner_leaf $name $x $y $row] $orient]
        }
        if {$row == 9} {set bias_y $y}
        lappend supply [expr {$y + $height - 2.0}] [expr {$y + 1.5}]
        set y [expr {$y + $height + $gap}]
        incr row
    }
    lappend instances [combiner_leaf xbias 2.0 $bias_y 9]
    set x 2.0
    foreach name {xg4 xg4c xg2 xg1 xg2only} {
        lappend instances [combiner_leaf $name $x [expr {$bias_y + 62.0}] 11]
        set x [expr {$x + 12.0}]
    }

    set taps {}
    for {set tap 0} {$tap < 8} {incr tap} {
        lappend taps [list t${tap}p xin$tap inp] [list t${tap}n xin$tap inn]
    }

    # b0 and b4 close the ring within a column, so their trunks run as far as a link to the next column
    set trunk_limit [expr {$right - 2.0}]
    set trunk_stretch [dict create b0p 40.0 b0n 40.0 b4p 50.0 b4n 50.0]

    # q01 crosses the row of xor23 on its way up, so q23 gets a dead end down about one row
    assemble $instances {{m0 xdecode m0} {m1 xdecode m1}} {{outp xorout outn} {outn xorout outp}} $supply $right \
        $taps [list $band 2.0 [expr {$right - 2.0}] $pin_centre] \
        [lmap port {outp outn} {list xor23 $port -30.0}]
    set trunk_stretch {}
}

# The t8 load: one input and one mux with both pairs on it, and its own bias. Its tap runs as far
# inside the cell as the combiner's taps, on a band of its own.
proc cell_combiner_load {} {
    global level_pitch tap_length
    start_cell combiner_load
    set band 1.0
    set input_bottom [expr {$band + 3 * $level_pitch + 2.5}]
    set input_height [leaf_height combiner_input]
    set mux_bottom [expr {$input_bottom + $input_height + 1.0}]
    set mux_height [leaf_height combiner_mux]
    set instances [list \
        [leaf_instance xin combiner_input 3 $input_bottom 0 {inp inn bp bn vb vcc gnd}] \
        [leaf_instance xmux combiner_mux 3 $mux_bottom 1 {bp bn bp bn outp outn vb gnd gnd vcc gnd}] \
        [leaf_instance xbias combiner_bias 108 $input_bottom 0 {vb vcc gnd}]]
    set supply [list [expr {$input_bottom + $input_height - 2.0}] [expr {$input_bottom + 1.5}] \
        [expr {$mux_bottom + $mux_height - 2.0}] [expr {$mux_bottom + 1.5}]]
    set right [expr {max(123.0, $tap_length - $input_bottom + 8.0)}]
    assemble $instances {} {} $supply $right {{inp xin inp} {inn xin inn}} \
        [list $band 2.0 [expr {$right - 2.0}] 40.0 $tap_length]
}

proc build {} {
    global kit out env

    # KIT BIPOLAR CELLS
    gds readonly true
    gds read $kit/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds

    # The Nx = 2 tail comes from KLayout's PCell, written to a GDS under build/.
    set script $out/npn13G2_nx2.py
    set handle [open $script w]
    puts $handle {import pya
layout = pya.Layout()
layout.technology_name = "sg13g2"
top = layout.create_cell("npn13G2_nx2")
device = layout.create_cell("npn13G2", "SG13_dev", {"Nx": "2"})
top.insert(pya.CellInstArray(device.cell_index(), pya.Trans()))
top.flatten(True)
layout.write(output)}
    close $handle
    set env(KLAYOUT_PATH) $kit/libs.tech/klayout
    exec klayout -zz -rd output=$out/npn13G2_nx2.gds -r $script
    gds read $out/npn13G2_nx2.gds
    gds readonly false

    # BUILD
    cell_stage
    cell_combiner_input
    cell_combiner_follower combiner_follower 2
    cell_combiner_follower combiner_follower_wide 4
    cell_combiner_mux
    cell_combiner_mux_pairs
    cell_combiner_mux_tails
    cell_combiner_cell combiner_cell 4
    cell_combiner_and combiner_and 8 600
    cell_combiner_and combiner_and_out 12 400
    cell_combiner_gate
    cell_combiner_bias
    cell_combiner_decode

    # TOP CELL
    if {[info commands cell_combiner] ne "" && [info commands cell_combiner_load] ne ""} {
        cell_combiner
        cell_combiner_load
    }
    cell_line_stages
    cell_line_combiner
    gds write $out/line_combiner.gds

    # Magic leaves EXTBlock (111/0) off its rppd cells, so it is added to the written GDS: the resistor
    # body and head poly grown by 0.2 um across and 0.18 um along, as in the kit's own cell.
    set script $out/extblock.py
    set handle [open $script w]
    puts $handle {import pya
layout = pya.Layout()
layout.read(path)
poly = layout.layer(5, 0)
resistor = layout.layer(128, 0)
extblock = layout.layer(111, 0)
for cell in layout.each_cell():
    if not cell.name.startswith("rppd"):
        continue
    body = (pya.Region(cell.shapes(poly)) + pya.Region(cell.shapes(resistor))).merged()
    cell.shapes(extblock).insert(body.sized(200, 180).merged())
layout.write(path)}
    close $handle
    exec klayout -zz -rd path=$out/line_combiner.gds -r $script
}

if {[catch build message]} {
    puts stderr "line_combiner: $message"
    exit 1
}
quit -noprompt
