# Dual-rail stage of the positive-feedback families.  One half of the cell
# holds the latch pair with both evaluation devices (strip of four), the other
# half the opposite latch pair (strip of two).  PFAL and MPFAL put the strip of
# four in the NMOS half, IPFAL in the PMOS half.

namespace eval ulrec::stage {
    # latch sources of each family
    variable families {pfal {placed pfal source VSS} mpfal {placed mpfal source X}
        ipfal {placed ipfal source VDD}}
}

proc ulrec::stage::family {name} {
    variable families
    if {![dict exists $families $name]} {
        error "stage: unknown family '$name'"
    }
    set placement [ulrec::template::get stage_placement]
    set place [dict get $placement [dict get $families $name placed]]
    dict set place four source [dict get $families $name source]
    return $place
}

# Diffusion span of one device, bottom to top
proc ulrec::stage::span {anchor dir w} {
    if {$dir > 0} {
        return [list $anchor [expr {$anchor + $w}]]
    }
    return [list [expr {$anchor - $w}] $anchor]
}

# Contact-to-contact pitch across one gate: a contact with Cnt.f to the gate
# on both sides
proc ulrec::stage::contact_pitch {length} {
    return [expr {[ulrec::template::get contact_size] + 2 * [ulrec::template::get contact_poly_space] + $length}]
}

# Gate length of a device, from the cell's sizes
proc ulrec::stage::gate_length {name key sizes {generator stage}} {
    if {![dict exists $sizes $key]} {
        error "$generator: $name has no '$key'"
    }
    set length [ulrec::geometry::number [dict get $sizes $key] "$generator: $name $key"]
    set shortest [ulrec::template::get poly_width]
    if {$length < $shortest - 1e-6} {
        error [format "%s: %s %s %s is under the shortest gate %.2f" $generator $name $key $length $shortest]
    }
    if {![ulrec::geometry::on_grid $length]} {
        error "$generator: $name $key $length is off the grid"
    }
    return $length
}

# A pitch leaves room for a contact between gates of the given lengths, and
# puts the edges of each gate on the grid
proc ulrec::stage::check_pitch {name key pitch lengths {generator stage}} {
    foreach length $lengths {
        set need [contact_pitch $length]
        if {$pitch < $need - 1e-6} {
            error [format "%s: %s %s %s is under the contact pitch %.3f of a gate %s long" \
                $generator $name $key $pitch $need $length]
        }
        if {![ulrec::geometry::on_grid [expr {($pitch - $length) / 2.0}]]} {
            error "$generator: $name $key $pitch puts the edges of a gate $length long off the grid"
        }
    }
}

# Reach of the diffusion past a contact's centre, and of a cut's poly pad
proc ulrec::stage::past_contact {} {
    return [expr {[ulrec::template::get contact_size] / 2.0 + [ulrec::template::get contact_active_enclosure]}]
}

proc ulrec::stage::cut_pad {} {
    return [expr {[ulrec::template::get contact_size] / 2.0 + [ulrec::template::get contact_poly_enclosure]}]
}

# Least pitch from a contact to the next one that keeps a latch gate of the
# given length Gat.d from the taller diffusion beyond the contact
proc ulrec::stage::beside_taller {length} {
    return [expr {2 * ([past_contact] + [ulrec::template::get poly_active_space] + $length / 2.0)}]
}

# Diffusion from low to high keeps half of Act.b from the cell edge, so that
# abutted cells keep all of it
proc ulrec::stage::check_edge {name what low high width} {
    set margin [expr {[ulrec::template::get active_space] / 2.0}]
    if {$low < $margin - 1e-6 || $high > $width - $margin + 1e-6} {
        error [format "stage: %s %s diffusion from %.3f to %.3f comes within half of Act.b of the cell edge" \
            $name $what $low $high]
    }
}

# Output landing keeps M1.b from the Metal1 of every other net
proc ulrec::stage::check_landing {name net rect} {
    lassign [ulrec::layout::clearance $net $rect] least other
    if {$least ne "" && $least < [ulrec::template::get m1_space] - 1e-6} {
        error [format "stage: %s %s landing comes %.3f from the Metal1 of %s" $name $net $least $other]
    }
}

# Evaluation contacts of both sides, outermost first, around a latch that
# spans latch from the inner left contact to the inner right one, the input
# gates between them, and the net of each contact
proc ulrec::stage::sides {name x0 pitch fingers latch width} {
    set left {}
    set right {}
    for {set k 0} {$k <= $fingers} {incr k} {
        lappend left [expr {$x0 + $k * $pitch}]
    }
    set inner [expr {[lindex $left end] + $latch}]
    for {set k $fingers} {$k >= 0} {incr k -1} {
        lappend right [expr {$inner + $k * $pitch}]
    }
    foreach x [list [lindex $left 0] [lindex $right 0]] {
        if {$x - 0.13 < -1e-6 || $x + 0.13 > $width + 1e-6} {
            error "stage: $name has a contact pad at $x that reaches past the cell edge"
        }
    }
    set past [past_contact]
    check_edge $name evaluation [expr {[lindex $left 0] - $past}] [expr {[lindex $right 0] + $past}] $width
    set a_n {}
    set a {}
    for {set k 0} {$k < $fingers} {incr k} {
        lappend a_n [expr {([lindex $left $k] + [lindex $left $k+1]) / 2.0}]
        lappend a [expr {([lindex $right $k] + [lindex $right $k+1]) / 2.0}]
    }

    # from the latch outwards the contacts carry the output and PWR in turn
    set nets {}
    foreach out {Y Y_N} {
        set side {}
        for {set k 0} {$k <= $fingers} {incr k} {
            lappend side [expr {($fingers - $k) % 2 ? "PWR" : $out}]
        }
        lappend nets $side
    }
    return [list $left $right $a_n $a {*}$nets]
}

# Contact pad as the generator draws it
proc ulrec::stage::pad {net x span} {
    lassign $span low high
    ulrec::layout::rect m1 $net [expr {$x - 0.13}] [expr {$low + 0.07}] \
        [expr {$x + 0.13}] [expr {$high - 0.07}]
}

# Edge of a contact pad on the side facing the given direction
proc ulrec::stage::pad_edge {span dir} {
    lassign $span low high
    if {$dir > 0} { return [expr {$high - 0.07}] }
    return [expr {$low + 0.07}]
}

# Cross-coupled pair [L] gate(R) [S] gate(L) [R]: L and R reach the gate
# next to the other contact, on two levels so that the wires do not meet.
# The near cut sits near_dx left of the right contact, the far cut far_dx
# right of the left contact.  Where tall evaluation contacts flank the pair,
# both cuts move in towards the source so that the wires keep clear of them.
# The poly pad of each cut keeps Gat.b from the gate that it does not reach.
proc ulrec::stage::crossover {half xl xr pitch length spans nets} {
    lassign $nets left right
    set dir [dict get $half dir]
    set near [dict get $half near]
    set far [dict get $half far]
    set riser [expr {[dict get $half riser] / 2.0}]
    set pad_half [cut_pad]
    set poly_space [ulrec::template::get poly_space]
    set near_space [expr {($xr - [dict get $half near_dx] - $pad_half) - ($xl + $pitch / 2.0 + $length / 2.0)}]
    set far_space [expr {($xr - $pitch / 2.0 - $length / 2.0) - ($xl + [dict get $half far_dx] + $pad_half)}]
    foreach cut {near far} {
        if {[set ${cut}_space] < $poly_space - 1e-6} {
            error [format "stage: the %s cut of %s comes %.3f from the latch gate beside it, where Gat.b asks %.2f" \
                $cut $ulrec::layout::cell [set ${cut}_space] $poly_space]
        }
    }

    set gate [expr {$xr - $pitch / 2.0}]
    set cx [expr {$xr - [dict get $half near_dx]}]
    set edge [pad_edge [lindex $spans 0] $dir]
    set top [expr {$near + $dir * 0.08}]
    ulrec::layout::rect m1 $left [expr {$xl - $riser}] [expr {min($edge, $top)}] \
        [expr {$xl + $riser}] [expr {max($edge, $top)}]
    ulrec::layout::wire $left $xl $near $cx $near
    ulrec::layout::poly_contact $left $cx $near
    ulrec::layout::poly [expr {min($cx, $gate)}] [expr {$near - 0.15}] \
        [expr {max($cx, $gate)}] [expr {$near + 0.15}]

    set gate [expr {$xl + $pitch / 2.0}]
    set cx [expr {$xl + [dict get $half far_dx]}]
    set edge [pad_edge [lindex $spans 2] $dir]
    if {$dir * ($far - $edge) > 0} {
        ulrec::layout::wire $right $xr $edge $xr $far
    }
    # a tall pad ends closer below the far wire than Metal1 may notch
    set bottom [expr {$far - $dir * 0.08}]
    if {abs($bottom - $edge) < [ulrec::template::get m1_space]} {
        ulrec::layout::rect m1 $right [expr {$xr - 0.13}] [expr {min($edge, $bottom)}] \
            [expr {$xr + 0.13}] [expr {max($edge, $bottom)}]
    }
    ulrec::layout::wire $right $xr $far $cx $far
    ulrec::layout::poly_contact $right $cx $far
    ulrec::layout::poly [expr {min($cx, $gate)}] [expr {$far - 0.15}] \
        [expr {max($cx, $gate)}] [expr {$far + 0.15}]
    return [list [expr {$cx - 0.13}] [expr {$xr + 0.08}]]
}

# Metal2 column of an output landing beside the outer evaluation contact: the
# landing, upright on the column, has to touch the outer pad and keep Metal1
# spacing from the pad of the PWR contact next to it
proc ulrec::stage::landing_column {name outer pwr width} {
    set px [ulrec::geometry::nearest_column $outer $width]
    set half [expr {[ulrec::template::get pin_width] / 2.0}]
    set gap [expr {abs($px - $pwr) - $half - 0.13}]
    if {abs($px - $outer) > $half + 0.13 + 1e-6} {
        error "stage: $name output landing at $px misses its contact at $outer"
    }
    if {$gap < [ulrec::template::get m1_space] - 1e-6} {
        error [format "stage: %s output landing at %s comes %.3f from the PWR pad beside it" $name $px $gap]
    }
    return $px
}

# Dual-rail inverter.  The strip of four holds the latch pair at c2..c4
# (contacts Y, source, Y_N; gates Y_N, Y) between the two evaluation devices,
# each of one or two fingers.  From the latch outwards the evaluation
# contacts carry PWR and the output in turn, gated by A_N on the Y side and A
# on the Y_N side.  The strip of two shares c2..c4 and the two latch gates,
# which cross under the PWR line, with its sources on PWR.  The input gates
# cross as well and take their pins in the other half.
proc ulrec::stage::inverter {name family sizes} {
    set place [family $family]
    set four [dict get $place four]
    set two [dict get $place two]
    foreach key {sites x0 fingers pitch_eval pitch_latch w_eval w_latch w_two} {
        if {![dict exists $sizes $key]} {
            error "stage: $name has no '$key'"
        }
        set $key [dict get $sizes $key]
        ulrec::geometry::number [set $key] "stage: $name $key"
    }
    if {$fingers ni {1 2}} {
        error "stage: $name has $fingers evaluation fingers, where 1 or 2 are drawn"
    }
    foreach key {l_eval l_latch l_two} {
        set $key [gate_length $name $key $sizes]
    }
    check_pitch $name pitch_eval $pitch_eval $l_eval
    check_pitch $name pitch_latch $pitch_latch [list $l_latch $l_two]

    # The input gates pass the latch diffusion beside the shared contacts, so
    # a latch taller than the evaluation devices would bring them within
    # Gat.d of it.
    if {$w_latch > $w_eval + 1e-6} {
        error "stage: $name latch $w_latch is wider than its evaluation devices $w_eval"
    }

    # a latch gate beside the taller evaluation diffusion keeps Gat.d from it
    set latch_min [beside_taller $l_latch]
    if {$w_latch < $w_eval - 1e-6 && $pitch_latch < $latch_min - 1e-6} {
        error [format "stage: %s pitch_latch %s brings a latch gate within Gat.d of the evaluation diffusion, which needs %.3f" \
            $name $pitch_latch $latch_min]
    }

    # the output strap lands a Via1 on every output contact of the strip of four
    set strap_y [ulrec::geometry::track_y [dict get $place pins Y]]
    if {$fingers == 2} {
        set need [expr {abs($strap_y - [dict get $four anchor]) + 0.145 + 0.07}]
        if {$w_eval < $need - 1e-6} {
            error [format "stage: %s evaluation devices %s are too short for the output strap, which needs %.3f" \
                $name $w_eval $need]
        }
    }

    # Without crossovers in a strip its outputs reach the other strip on
    # Metal2, through a Via1 at the middle of each latch pad (or the strap's
    # Via1 with two fingers), which needs 0.29 of pad and 0.07 of diffusion
    # beyond it on either side.
    set links [expr {![dict get $four cross] || ![dict get $two cross]}]
    if {![dict get $four cross] && ![dict get $two cross]} {
        error "stage: the placement of $family has no crossovers"
    }
    if {$links} {
        set pads [list "strip of two" $w_two]
        if {$fingers == 1} { lappend pads latch $w_latch }
        foreach {what w} $pads {
            if {$w < 0.43 - 1e-6} {
                error "stage: $name $what $w is too short for the Via1 of its Metal2 link, which needs 0.43"
            }
        }
    }

    ulrec::layout::begin $name $sites
    set width [ulrec::geometry::cell_width $sites]
    set height [ulrec::template::get height]
    set line_y [ulrec::geometry::track_y [ulrec::template::get pwr_track]]
    set line_half [expr {[ulrec::template::get pwr_width] / 2.0}]
    set pin_w [ulrec::template::get pin_width]

    # contacts, outermost first on each side
    lassign [sides $name $x0 $pitch_eval $fingers [expr {2 * $pitch_latch}] $width] left right gates(A_N) gates(A) nets(left) nets(right)
    set c2 [lindex $left end]
    set c3 [expr {$c2 + $pitch_latch}]
    set c4 [expr {$c3 + $pitch_latch}]
    set g2 [expr {($c2 + $c3) / 2.0}]
    set g3 [expr {($c3 + $c4) / 2.0}]

    # strip of four: evaluation devices outside, latch pair inside
    set type [dict get $four type]
    set anchor [dict get $four anchor]
    set dir [dict get $four dir]
    set eval_span [span $anchor $dir $w_eval]
    set latch_span [span $anchor $dir $w_latch]
    ulrec::layout::mos $type $x0 [lindex $eval_span 0] $w_eval nf $fingers pitch $pitch_eval l $l_eval
    ulrec::layout::mos $type $c2 [lindex $latch_span 0] $w_latch pitch $pitch_latch l $l_latch
    ulrec::layout::mos $type $c3 [lindex $latch_span 0] $w_latch pitch $pitch_latch l $l_latch
    ulrec::layout::mos $type $c4 [lindex $eval_span 0] $w_eval nf $fingers pitch $pitch_eval l $l_eval
    foreach side {left right} {
        foreach x [set $side] net $nets($side) {
            pad $net $x $eval_span
        }
    }
    set source [dict get $four source]
    pad Y $c2 $latch_span
    pad $source $c3 $latch_span
    pad Y_N $c4 $latch_span

    # evaluation drains to the PWR line
    set line_edge [expr {$line_y - $dir * $line_half}]
    foreach x [concat $left $right] net [concat $nets(left) $nets(right)] {
        if {$net eq "PWR"} {
            ulrec::layout::wire PWR $x [pad_edge $eval_span $dir] $x $line_edge
        }
    }

    # latch source to its rail, or for MPFAL to the diode
    if {$source eq "X"} {
        if {![dict exists $sizes w_diode]} {
            error "stage: $name has no 'w_diode'"
        }
        set w_diode [ulrec::geometry::number [dict get $sizes w_diode] "stage: $name w_diode"]
        set l_diode [gate_length $name l_diode $sizes]
        diode $name $c3 [lindex $right 0] $latch_span [span $anchor $dir $w_diode] $l_diode $width
    } else {
        set rail_y [expr {$dir > 0 ? 0.0 : $height}]
        ulrec::layout::wire $source $c3 [pad_edge $latch_span [expr {-$dir}]] $c3 $rail_y
    }

    if {[dict get $four cross]} {
        set far_span [crossover $four $c2 $c4 $pitch_latch $l_latch \
            [list $eval_span $latch_span $eval_span] {Y Y_N}]
    }

    # strip of two: the opposite latch pair, sources on PWR
    set type2 [dict get $two type]
    set anchor2 [dict get $two anchor]
    set dir2 [dict get $two dir]
    set two_span [span $anchor2 $dir2 $w_two]
    ulrec::layout::mos $type2 $c2 [lindex $two_span 0] $w_two pitch $pitch_latch l $l_two
    ulrec::layout::mos $type2 $c3 [lindex $two_span 0] $w_two pitch $pitch_latch l $l_two
    pad Y $c2 $two_span
    pad PWR $c3 $two_span
    pad Y_N $c4 $two_span
    set line_edge2 [expr {$line_y + $dir2 * $line_half}]
    ulrec::layout::wire PWR $c3 [pad_edge $two_span [expr {-$dir2}]] $c3 $line_edge2
    if {[dict get $two cross]} {
        crossover $two $c2 $c4 $pitch_latch $l_two [list $two_span $two_span $two_span] {Y Y_N}
    }

    # A strip without crossovers reaches the other half's outputs on Metal2,
    # which leaves its latch free to grow.  With two fingers the link starts
    # at the via of the output strap in the strip of four.
    if {$links} {
        set y4 [expr {$fingers == 2 ? $strap_y : ([lindex $latch_span 0] + [lindex $latch_span 1]) / 2.0}]
        set y2 [expr {([lindex $two_span 0] + [lindex $two_span 1]) / 2.0}]
        foreach {net x} [list Y $c2 Y_N $c4] {
            foreach y [expr {$fingers == 2 ? $y2 : [list $y4 $y2]}] {
                ulrec::layout::via1 $net $x $y
            }
            ulrec::layout::rect m2 $net [expr {$x - 0.105}] [expr {min($y4, $y2) - 0.145}] \
                [expr {$x + 0.105}] [expr {max($y4, $y2) + 0.145}]
        }
    }

    # the far crossover of the NMOS half runs close under the PWR line, which
    # is narrowed there from below
    set notches {}
    if {[dict get $four cross] && $dir > 0
            && [dict get $four far] + 0.08 + 0.18 > $line_y - $line_half} {
        lassign $far_span x1 x2
        set notches [list [expr {$x1 - 0.18}] [expr {$x2 + 0.18}]]
    }
    ulrec::layout::pwr_line $notches

    # latch gates run from one strip to the other and on to the crossovers,
    # each half as long as the devices of its strip
    set end4 [expr {$dir > 0 ? [lindex $latch_span 1] : [lindex $latch_span 0]}]
    set end2 [expr {$dir2 > 0 ? [lindex $two_span 0] : [lindex $two_span 1]}]
    foreach {g level} {g2 far g3 near} {
        set g [set $g]
        if {[dict get $two cross]} {
            set end2 [expr {[dict get $two $level] + $dir2 * 0.15}]
        }
        foreach {from to length} [list $end4 $line_y $l_latch $line_y $end2 $l_two] {
            ulrec::layout::poly [expr {$g - $length / 2.0}] [expr {min($from, $to)}] \
                [expr {$g + $length / 2.0}] [expr {max($from, $to)}]
        }
    }

    set end_eval [expr {$dir > 0 ? [lindex $eval_span 1] : [lindex $eval_span 0]}]
    array set pin [input_pins $place $gates(A_N) $gates(A) $end_eval $width $l_eval]

    # output pins: a via landing where a column crosses a pin track.  With one
    # finger it sits on the node's wire beside its own contact; with two it
    # sits on the outer contact, which a Metal2 strap joins to the latch.
    foreach {net x outer pwr} [list Y $c2 [lindex $left 0] [lindex $left 1] \
            Y_N $c4 [lindex $right 0] [lindex $right 1]] {
        set y [ulrec::geometry::track_y [dict get $place pins $net]]
        if {$fingers == 1} {
            set px [ulrec::geometry::nearest_column $x $width]
            set pin($net) [list [expr {$px - 0.145}] [expr {$y - $pin_w / 2.0}] \
                [expr {$px + 0.145}] [expr {$y + $pin_w / 2.0}]]
        } else {
            set px [landing_column $name $outer $pwr $width]
            set pin($net) [list [expr {$px - $pin_w / 2.0}] [expr {$y - 0.145}] \
                [expr {$px + $pin_w / 2.0}] [expr {$y + 0.145}]]
            ulrec::layout::via1 $net $px $y
            ulrec::layout::via1 $net $x $y
            ulrec::layout::rect m2 $net [expr {min($px, $x) - 0.145}] [expr {$y - 0.105}] \
                [expr {max($px, $x) + 0.145}] [expr {$y + 0.105}]
        }
        check_landing $name $net $pin($net)
        ulrec::layout::rect m1 $net {*}$pin($net)
    }

    ports [array get pin] $width
}

# MPFAL: the latch sources meet at X, which a diode-connected NMOS beyond the
# strip ties to VSS.  X crosses the strip on Metal2, since both crossover
# levels above the strip are taken.
proc ulrec::stage::diode {name xs x_last latch_span span length width} {
    set pitch [contact_pitch $length]
    set c6 [expr {$x_last + $pitch}]
    set c7 [expr {$c6 + $pitch}]
    check_edge $name diode [expr {$c6 - [past_contact]}] [expr {$c7 + [past_contact]}] $width
    set gate [expr {$c6 + $pitch / 2.0}]
    lassign $span low high
    ulrec::layout::mos nmos $c6 $low [expr {$high - $low}] pitch $pitch l $length
    pad X $c6 $span
    pad VSS $c7 $span
    ulrec::layout::wire VSS $c7 [expr {$low + 0.07}] $c7 0.0

    # gate to drain above the diffusion
    set y [expr {$high + 0.22}]
    ulrec::layout::wire X $c6 [expr {$high - 0.07}] $c6 $y
    ulrec::layout::wire X $c6 $y $gate $y
    ulrec::layout::poly_contact X $gate $y
    ulrec::layout::poly [expr {$gate - $length / 2.0}] $high [expr {$gate + $length / 2.0}] [expr {$y + 0.15}]

    # Metal2 strap from the latch sources to the diode
    lassign $latch_span low high
    set y [expr {($low + $high) / 2.0}]
    # the landing at the latch sources reaches down to the Metal1 minimum area
    foreach {x low} [list $xs [expr {$y - 0.21}] $c6 [expr {$y - 0.105}]] {
        ulrec::layout::rect m1 X [expr {$x - 0.145}] $low [expr {$x + 0.145}] [expr {$y + 0.105}]
        ulrec::layout::via1 X $x $y
    }
    ulrec::layout::rect m2 X [expr {$xs - 0.145}] [expr {$y - 0.105}] [expr {$c6 + 0.145}] [expr {$y + 0.105}]
    ulrec::layout::net_label X $xs $y
}

# Dual-rail inverter with a latch of two fingers a device.  Each latch device
# of the strip of four shares its outer contact with its evaluation device,
# so the strip reads, from the left,
#   eval(A_N) ... Y | Y_N-gate src Y_N-gate | Y  gap  Y_N | Y-gate src Y-gate | Y_N ... eval(A)
# with a break in the diffusion between the two latch devices.  The strip of
# two repeats the latch contacts with its sources on PWR, and the two fingers
# of each latch gate meet on a poly bar under the PWR line.  The crossovers
# lie in the strip that the placement marks: the near wire joins the Y latch
# contacts and reaches the Y gates through a cut in the gap, the far wire
# runs from the inner Y_N contact to a cut over the inner Y_N gate.  The strip
# without crossovers joins its Y contacts through the output strap on Metal2
# (strip of four) or a Metal1 wire beyond its diffusion (strip of two).
proc ulrec::stage::split_inverter {name family sizes} {
    set place [family $family]
    set four [dict get $place four]
    set two [dict get $place two]
    foreach key {sites x0 fingers pitch_eval pitch_latch gap w_eval w_latch w_two} {
        if {![dict exists $sizes $key]} {
            error "stage: $name has no '$key'"
        }
        set $key [dict get $sizes $key]
        ulrec::geometry::number [set $key] "stage: $name $key"
    }
    set pitch_shared [ulrec::geometry::number [expr {[dict exists $sizes pitch_shared] ?
        [dict get $sizes pitch_shared] : $pitch_latch}] "stage: $name pitch_shared"]
    if {$fingers ni {2 4 6}} {
        error "stage: $name has $fingers evaluation fingers, where 2, 4 or 6 are drawn"
    }
    foreach key {l_eval l_latch l_two} {
        set $key [gate_length $name $key $sizes]
    }
    if {$w_latch > $w_eval + 1e-6} {
        error "stage: $name latch $w_latch is wider than its evaluation devices $w_eval"
    }

    # a latch gate beside the taller evaluation diffusion keeps Gat.d from it
    set shared_min [beside_taller $l_latch]
    if {$w_latch < $w_eval - 1e-6 && $pitch_shared < $shared_min - 1e-6} {
        error [format "stage: %s pitch_shared %s brings the outer latch gate within Gat.d of the evaluation diffusion, which needs %.3f" \
            $name $pitch_shared $shared_min]
    }
    if {[dict get $four cross] == [dict get $two cross]} {
        error "stage: the placement of $family must put the crossovers in one strip"
    }

    # contacts on both sides of a gate keep Cnt.f from it
    check_pitch $name pitch_eval $pitch_eval $l_eval
    foreach key {pitch_latch pitch_shared} {
        check_pitch $name $key [set $key] [list $l_latch $l_two]
    }

    # the latch under the crossovers keeps Gat.d from the near cut's poly
    set cstrip [expr {[dict get $four cross] ? "four" : "two"}]
    set cplace [expr {[dict get $four cross] ? $four : $two}]
    set w_cross [expr {[dict get $four cross] ? $w_latch : $w_two}]
    set w_room [expr {abs([dict get $cplace near] - [dict get $cplace anchor]) - 0.15 \
        - [ulrec::template::get poly_active_space]}]
    if {$w_cross > $w_room + 1e-6} {
        error [format "stage: %s latch %s of the strip of %s comes within Gat.d of the near crossover, which allows %.3f" \
            $name $w_cross $cstrip $w_room]
    }
    set space [ulrec::template::get m1_space]
    set strap_y [ulrec::geometry::track_y [dict get $place pins Y]]
    set need [expr {abs($strap_y - [dict get $four anchor]) + 0.145 + 0.07}]
    if {$w_eval < $need - 1e-6} {
        error [format "stage: %s evaluation devices %s are too short for the output strap, which needs %.3f" \
            $name $w_eval $need]
    }
    if {[dict get $two cross] && $w_latch < $need - 1e-6} {
        error [format "stage: %s latch %s is too short for the Via1 of the output strap, which needs %.3f" \
            $name $w_latch $need]
    }
    if {$w_two < 0.43 - 1e-6} {
        error "stage: $name strip of two $w_two is too short for the Via1 of its Metal2 link, which needs 0.43"
    }

    # The near cut sits in the gap, its poly clear of the inner Y_N gate and
    # of the far cut's poly on that gate, corner to corner, and its Metal1
    # clear of the Y_N riser beside it.
    set cross [expr {[dict get $four cross] ? $four : $two}]
    set l_cross [expr {[dict get $four cross] ? $l_latch : $l_two}]
    set riser [expr {[dict get $cross riser] / 2.0}]
    set wire_half [expr {[ulrec::template::get wire_width] / 2.0}]
    set poly_space [ulrec::template::get poly_space]
    set pad_half [cut_pad]
    set near_low [expr {$poly_space + $pad_half + $l_cross / 2.0 - $pitch_latch / 2.0}]
    set rise [expr {abs([dict get $cross far] - [dict get $cross near]) - 0.30}]
    if {$rise < $poly_space} {
        set corner [expr {0.30 + sqrt($poly_space ** 2 - max($rise, 0.0) ** 2) - $pitch_latch / 2.0}]
        set near_low [expr {max($near_low, $corner)}]
    }
    set near_high [expr {$gap - 0.13 - $space - $wire_half}]
    if {$near_low > $near_high + 1e-6} {
        error [format "stage: %s gap %s leaves no room for the near cut, which needs %.4f" \
            $name $gap [expr {$gap + $near_low - $near_high}]]
    }

    ulrec::layout::begin $name $sites
    set width [ulrec::geometry::cell_width $sites]
    set height [ulrec::template::get height]
    set line_y [ulrec::geometry::track_y [ulrec::template::get pwr_track]]
    set line_half [expr {[ulrec::template::get pwr_width] / 2.0}]
    set pin_w [ulrec::template::get pin_width]

    # contacts: evaluation outermost first on each side, latch left to right
    set latch [expr {2 * ($pitch_shared + $pitch_latch) + $gap}]
    lassign [sides $name $x0 $pitch_eval $fingers $latch $width] left right gates(A_N) gates(A) nets(left) nets(right)
    set xa [lindex $left end]
    set xb [expr {$xa + $pitch_shared}]
    set xc [expr {$xb + $pitch_latch}]
    set xd [expr {$xc + $gap}]
    set xe [expr {$xd + $pitch_latch}]
    set xf [expr {$xe + $pitch_shared}]
    set gates(Y_N) [list [expr {($xa + $xb) / 2.0}] [expr {($xb + $xc) / 2.0}]]
    set gates(Y) [list [expr {($xd + $xe) / 2.0}] [expr {($xe + $xf) / 2.0}]]

    # strip of four: evaluation devices outside, latch devices inside
    set type [dict get $four type]
    set anchor [dict get $four anchor]
    set dir [dict get $four dir]
    set eval_span [span $anchor $dir $w_eval]
    set latch_span [span $anchor $dir $w_latch]
    ulrec::layout::mos $type $x0 [lindex $eval_span 0] $w_eval nf $fingers pitch $pitch_eval l $l_eval
    latch_pair $type $xa $xd [lindex $latch_span 0] $w_latch $l_latch $pitch_shared $pitch_latch
    ulrec::layout::mos $type $xf [lindex $eval_span 0] $w_eval nf $fingers pitch $pitch_eval l $l_eval
    foreach side {left right} {
        foreach x [set $side] net $nets($side) {
            pad $net $x $eval_span
        }
    }
    set source [dict get $four source]
    foreach {net x} [list $source $xb Y $xc Y_N $xd $source $xe] {
        pad $net $x $latch_span
    }

    # evaluation drains to the PWR line, latch sources to their rail
    set line_edge [expr {$line_y - $dir * $line_half}]
    foreach x [concat $left $right] net [concat $nets(left) $nets(right)] {
        if {$net eq "PWR"} {
            ulrec::layout::wire PWR $x [pad_edge $eval_span $dir] $x $line_edge
        }
    }
    set rail_y [expr {$dir > 0 ? 0.0 : $height}]
    foreach x [list $xb $xe] {
        ulrec::layout::wire $source $x [pad_edge $latch_span [expr {-$dir}]] $x $rail_y
    }

    # strip of two: the opposite latch devices, sources on PWR
    set type2 [dict get $two type]
    set anchor2 [dict get $two anchor]
    set dir2 [dict get $two dir]
    set two_span [span $anchor2 $dir2 $w_two]
    latch_pair $type2 $xa $xd [lindex $two_span 0] $w_two $l_two $pitch_shared $pitch_latch
    foreach {net x} [list Y $xa PWR $xb Y $xc Y_N $xd PWR $xe Y_N $xf] {
        pad $net $x $two_span
    }
    set line_edge2 [expr {$line_y + $dir2 * $line_half}]
    foreach x [list $xb $xe] {
        ulrec::layout::wire PWR $x [pad_edge $two_span [expr {-$dir2}]] $x $line_edge2
    }

    # crossovers
    set cdir [dict get $cross dir]
    set near [dict get $cross near]
    set far [dict get $cross far]
    set cspan [expr {[dict get $four cross] ? $latch_span : $two_span}]
    set cut_near [ulrec::geometry::snap [expr {$xc + ($near_low + $near_high) / 2.0}]]
    set cut_far [lindex $gates(Y_N) 1]
    set edge [pad_edge $cspan $cdir]
    set level_near [expr {$near + $cdir * 0.08}]
    foreach x [list $xa $xc] {
        set from [expr {[dict get $four cross] && $x == $xa ? [pad_edge $eval_span $cdir] : $edge}]
        if {$cdir * ($level_near - $from) > 0} {
            ulrec::layout::rect m1 Y [expr {$x - $riser}] [expr {min($from, $level_near)}] \
                [expr {$x + $riser}] [expr {max($from, $level_near)}]
        }
    }
    ulrec::layout::wire Y $xa $near $cut_near $near
    ulrec::layout::poly_contact Y $cut_near $near
    ulrec::layout::poly [expr {$cut_near - 0.15}] [expr {$near - 0.15}] \
        [expr {[lindex $gates(Y) 0] + $l_cross / 2.0}] [expr {$near + 0.15}]
    foreach x [list $xd $xf] {
        ulrec::layout::wire Y_N $x $edge $x $far
    }
    ulrec::layout::wire Y_N $cut_far $far $xf $far
    ulrec::layout::poly_contact Y_N $cut_far $far

    # the strip without crossovers joins its latch contacts beyond its diffusion
    if {[dict get $four cross]} {
        set from [pad_edge $two_span $dir2]
        set beyond [expr {$from + $dir2 * ($space + $wire_half)}]
        set low [ulrec::template::get signal_low]
        set high [ulrec::template::get signal_high]
        if {$beyond - $wire_half < $low - 1e-6 || $beyond + $wire_half > $high + 1e-6} {
            error [format "stage: %s strip of two %s leaves its joining wire at %.3f, outside the signal band" \
                $name $w_two $beyond]
        }
        foreach {net xs} [list Y [list $xa $xc] Y_N [list $xd $xf]] {
            foreach x $xs {
                ulrec::layout::wire $net $x $from $x $beyond
            }
            ulrec::layout::wire $net [lindex $xs 0] $beyond [lindex $xs 1] $beyond
        }
    }

    # latch gates: fingers through both strips, each half as long as the
    # devices of its strip, joined under the PWR line, and on to the
    # crossover levels
    set bar [expr {[ulrec::template::get poly_width] / 2.0}]
    set cstrip [expr {[dict get $four cross] ? "four" : "two"}]
    foreach net {Y_N Y} {
        foreach g $gates($net) {
            set ends(four) [list {*}$latch_span $line_y]
            set ends(two) [list {*}$two_span $line_y]
            if {$net eq "Y" && $g == [lindex $gates(Y) 0]} { lappend ends($cstrip) $near }
            if {$net eq "Y_N" && $g == $cut_far} { lappend ends($cstrip) $far }
            foreach strip {four two} length [list $l_latch $l_two] {
                ulrec::layout::poly [expr {$g - $length / 2.0}] [tcl::mathfunc::min {*}$ends($strip)] \
                    [expr {$g + $length / 2.0}] [tcl::mathfunc::max {*}$ends($strip)]
            }
        }
        ulrec::layout::poly [expr {[lindex $gates($net) 0] - $bar}] [expr {$line_y - $bar}] \
            [expr {[lindex $gates($net) 1] + $bar}] [expr {$line_y + $bar}]
    }

    # Metal2 link from the output strap to the latch of the strip of two
    set y2 [expr {([lindex $two_span 0] + [lindex $two_span 1]) / 2.0}]
    foreach {net x} [list Y $xa Y_N $xf] {
        ulrec::layout::via1 $net $x $y2
        ulrec::layout::rect m2 $net [expr {$x - 0.105}] [expr {min($strap_y, $y2) - 0.145}] \
            [expr {$x + 0.105}] [expr {max($strap_y, $y2) + 0.145}]
    }

    ulrec::layout::pwr_line {}

    set end_eval [expr {$dir > 0 ? [lindex $eval_span 1] : [lindex $eval_span 0]}]
    array set pin [input_pins $place $gates(A_N) $gates(A) $end_eval $width $l_eval]

    # output landing on the outer contact; the strap joins every output
    # contact of the strip of four
    foreach {net inner side} [list Y [list $xa $xc] $left Y_N [list $xd $xf] $right] {
        lassign $side outer pwr
        set y [ulrec::geometry::track_y [dict get $place pins $net]]
        set px [landing_column $name $outer $pwr $width]
        set pin($net) [list [expr {$px - $pin_w / 2.0}] [expr {$y - 0.145}] \
            [expr {$px + $pin_w / 2.0}] [expr {$y + 0.145}]]
        set xs [list $px]
        for {set k 2} {$k <= $fingers} {incr k 2} {
            lappend xs [lindex $side $k]
        }
        if {[dict get $two cross]} {
            lappend xs {*}$inner
        }
        foreach x [lsort -real -unique $xs] {
            ulrec::layout::via1 $net $x $y
        }
        ulrec::layout::rect m2 $net [expr {[tcl::mathfunc::min {*}$xs] - 0.145}] [expr {$y - 0.105}] \
            [expr {[tcl::mathfunc::max {*}$xs] + 0.145}] [expr {$y + 0.105}]
        ulrec::layout::rect m1 $net {*}$pin($net)
    }

    ports [array get pin] $width
}

# The two latch devices of one strip, two fingers each.  The outer finger of
# each takes pitch_shared from the contact it shares with its evaluation
# device, so a latch shorter than that device keeps its gate Gat.d clear of
# the taller diffusion; with unequal pitches each finger is its own device.
proc ulrec::stage::latch_pair {type xa xd y w l shared pitch} {
    if {abs($shared - $pitch) < 1e-6} {
        ulrec::layout::mos $type $xa $y $w nf 2 pitch $pitch l $l
        ulrec::layout::mos $type $xd $y $w nf 2 pitch $pitch l $l
        return
    }
    ulrec::layout::mos $type $xa $y $w pitch $shared l $l
    ulrec::layout::mos $type [expr {$xa + $shared}] $y $w pitch $pitch l $l
    ulrec::layout::mos $type $xd $y $w pitch $pitch l $l
    ulrec::layout::mos $type [expr {$xd + $pitch}] $y $w pitch $shared l $l
}

# Input gates cross the PWR line, where the fingers join, and take their pins
# in the other half, on the first and last Metal2 column.  Returns the pin
# rectangles of A_N and A.
proc ulrec::stage::input_pins {place gates_a_n gates_a end_eval width length} {
    set line_y [ulrec::geometry::track_y [ulrec::template::get pwr_track]]
    set input [dict get $place input]
    set half [expr {[dict get $input width] / 2.0}]
    set bar [expr {[ulrec::template::get poly_width] / 2.0}]
    set cut [dict get $input cut]
    set columns [ulrec::geometry::m2_columns $width]
    set pins {}
    foreach {net gates px} [list A_N $gates_a_n [lindex $columns 0] A $gates_a [lindex $columns end]] {
        set lows [list [expr {$px - $bar}]]
        set highs [list [expr {$px + $bar}]]
        foreach g $gates {
            ulrec::layout::poly [expr {$g - $length / 2.0}] [expr {min($end_eval, $line_y)}] \
                [expr {$g + $length / 2.0}] [expr {max($end_eval, $line_y)}]
            lappend lows [expr {$g - $length / 2.0}]
            lappend highs [expr {$g + $length / 2.0}]
        }
        ulrec::layout::poly [tcl::mathfunc::min {*}$lows] [expr {$line_y - $bar}] \
            [tcl::mathfunc::max {*}$highs] [expr {$line_y + $bar}]
        ulrec::layout::poly [expr {$px - $bar}] [expr {min($line_y, $cut)}] \
            [expr {$px + $bar}] [expr {max($line_y, $cut)}]
        ulrec::layout::poly_contact $net $px $cut upright
        set rect [list [expr {$px - $half}] [dict get $input low] [expr {$px + $half}] [dict get $input high]]
        ulrec::layout::rect m1 $net {*}$rect
        dict set pins $net $rect
    }
    return $pins
}

# Ports of a stage in the order of the schematic, from the pin rectangles of
# A, A_N, Y and Y_N
proc ulrec::stage::ports {pins width} {
    set line_y [ulrec::geometry::track_y [ulrec::template::get pwr_track]]
    set line_half [expr {[ulrec::template::get pwr_width] / 2.0}]
    set height [ulrec::template::get height]
    set rail [expr {[ulrec::template::get rail_width] / 2.0}]
    ulrec::layout::pin A {*}[dict get $pins A] input signal
    ulrec::layout::pin A_N {*}[dict get $pins A_N] input signal
    ulrec::layout::pin PWR 0 [expr {$line_y - $line_half}] $width [expr {$line_y + $line_half}] input clock
    ulrec::layout::pin Y {*}[dict get $pins Y] output signal
    ulrec::layout::pin Y_N {*}[dict get $pins Y_N] output signal
    ulrec::layout::pin VDD 0 [expr {$height - $rail}] $width [expr {$height + $rail}] inout power
    ulrec::layout::pin VSS 0 [expr {-$rail}] $width $rail inout ground
}
