# Dual-rail stage of the positive-feedback families.  One half of the cell
# holds the latch pair with both evaluation devices (strip of four), the other
# half the opposite latch pair (strip of two).  PFAL and MPFAL put the strip of
# four in the NMOS half, IPFAL in the PMOS half.

namespace eval ulrec::stage {
    # latch sources of each family; MPFAL is placed as PFAL
    variable families {pfal {placed pfal source VSS} mpfal {placed pfal source X}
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
# The near cut sits left of its gate to keep clear of the right contact, the
# far cut just right of the left contact to keep clear of the near cut.
proc ulrec::stage::crossover {half xl xr pitch spans nets} {
    lassign $nets left right
    set dir [dict get $half dir]
    set near [dict get $half near]
    set far [dict get $half far]
    set riser [expr {[dict get $half riser] / 2.0}]

    set gate [expr {$xr - $pitch / 2.0}]
    set cx [expr {$xr - 0.43}]
    set edge [pad_edge [lindex $spans 0] $dir]
    set top [expr {$near + $dir * 0.08}]
    ulrec::layout::rect m1 $left [expr {$xl - $riser}] [expr {min($edge, $top)}] \
        [expr {$xl + $riser}] [expr {max($edge, $top)}]
    ulrec::layout::wire $left $xl $near $cx $near
    ulrec::layout::poly_contact $left $cx $near
    ulrec::layout::poly $cx [expr {$near - 0.065}] $gate [expr {$near + 0.065}]

    set cx [expr {$xl + 0.14}]
    ulrec::layout::wire $right $xr [pad_edge [lindex $spans 2] $dir] $xr $far
    ulrec::layout::wire $right $xr $far $cx $far
    ulrec::layout::poly_contact $right $cx $far
    return [list [expr {$cx - 0.13}] [expr {$xr + 0.08}]]
}

# Dual-rail inverter.  Contacts of the strip of four at c1..c5 carry
# PWR, Y, source, Y_N, PWR; its gates are A_N, Y_N, Y, A.  The strip of two
# shares the contacts c2..c4 and the two latch gates, which cross under the
# PWR line.  The input gates cross as well and take their pins in the other half.
proc ulrec::stage::inverter {name family sizes} {
    set place [family $family]
    set four [dict get $place four]
    set two [dict get $place two]
    foreach key {sites x0 pitch_eval pitch_latch w_eval w_latch w_two} {
        if {![dict exists $sizes $key]} {
            error "stage: $name has no '$key'"
        }
        set $key [dict get $sizes $key]
        ulrec::geometry::number [set $key] "stage: $name $key"
    }

    ulrec::layout::begin $name $sites
    set width [ulrec::geometry::cell_width $sites]
    set height [ulrec::template::get height]
    set line_y [ulrec::geometry::track_y [ulrec::template::get pwr_track]]
    set line_half [expr {[ulrec::template::get pwr_width] / 2.0}]
    set pin_w [ulrec::template::get pin_width]

    set c1 $x0
    set c2 [expr {$c1 + $pitch_eval}]
    set c3 [expr {$c2 + $pitch_latch}]
    set c4 [expr {$c3 + $pitch_latch}]
    set c5 [expr {$c4 + $pitch_eval}]
    set g1 [expr {($c1 + $c2) / 2.0}]
    set g2 [expr {($c2 + $c3) / 2.0}]
    set g3 [expr {($c3 + $c4) / 2.0}]
    set g4 [expr {($c4 + $c5) / 2.0}]

    # strip of four: evaluation devices outside, latch pair inside
    set type [dict get $four type]
    set anchor [dict get $four anchor]
    set dir [dict get $four dir]
    set eval_span [span $anchor $dir $w_eval]
    set latch_span [span $anchor $dir $w_latch]
    ulrec::layout::mos $type $c1 [lindex $eval_span 0] $w_eval pitch $pitch_eval
    ulrec::layout::mos $type $c2 [lindex $latch_span 0] $w_latch pitch $pitch_latch
    ulrec::layout::mos $type $c3 [lindex $latch_span 0] $w_latch pitch $pitch_latch
    ulrec::layout::mos $type $c4 [lindex $eval_span 0] $w_eval pitch $pitch_eval
    set source [dict get $four source]
    pad PWR $c1 $eval_span
    pad Y $c2 $eval_span
    pad Y $c2 $latch_span
    pad $source $c3 $latch_span
    pad Y_N $c4 $latch_span
    pad Y_N $c4 $eval_span
    pad PWR $c5 $eval_span

    # evaluation drains to the PWR line
    set line_edge [expr {$line_y - $dir * $line_half}]
    foreach x [list $c1 $c5] {
        ulrec::layout::wire PWR $x [pad_edge $eval_span $dir] $x $line_edge
    }

    # latch source to its rail, or for MPFAL to the diode
    if {$source eq "X"} {
        diode $c3 $c5 $latch_span $w_latch
    } else {
        set rail_y [expr {$dir > 0 ? 0.0 : $height}]
        ulrec::layout::wire $source $c3 [pad_edge $latch_span [expr {-$dir}]] $c3 $rail_y
    }

    set far_span [crossover $four $c2 $c4 $pitch_latch \
        [list $eval_span $latch_span $eval_span] {Y Y_N}]

    # strip of two: the opposite latch pair, sources on PWR
    set type2 [dict get $two type]
    set anchor2 [dict get $two anchor]
    set dir2 [dict get $two dir]
    set two_span [span $anchor2 $dir2 $w_two]
    ulrec::layout::mos $type2 $c2 [lindex $two_span 0] $w_two pitch $pitch_latch
    ulrec::layout::mos $type2 $c3 [lindex $two_span 0] $w_two pitch $pitch_latch
    pad Y $c2 $two_span
    pad PWR $c3 $two_span
    pad Y_N $c4 $two_span
    set line_edge2 [expr {$line_y + $dir2 * $line_half}]
    ulrec::layout::wire PWR $c3 [pad_edge $two_span [expr {-$dir2}]] $c3 $line_edge2
    crossover $two $c2 $c4 $pitch_latch [list $two_span $two_span $two_span] {Y Y_N}

    # the far crossover of the NMOS half runs close under the PWR line, which
    # is narrowed there from below
    set notches {}
    set far_top [expr {[dict get $four far] + 0.08 + 0.18}]
    if {$dir > 0 && $far_top > $line_y - $line_half} {
        lassign $far_span x1 x2
        set notches [list [expr {$x1 - 0.18}] [expr {$x2 + 0.18}]]
    }
    ulrec::layout::pwr_line $notches

    # latch gates run from one strip to the other and on to the far crossover
    set end4 [expr {$dir > 0 ? [lindex $latch_span 1] : [lindex $latch_span 0]}]
    foreach {g level} [list $g2 [dict get $two far] $g3 [dict get $two near]] {
        set end2 [expr {$level + $dir2 * 0.15}]
        ulrec::layout::poly [expr {$g - 0.065}] [expr {min($end4, $end2)}] \
            [expr {$g + 0.065}] [expr {max($end4, $end2)}]
    }

    # input gates cross the PWR line and take their pins in the other half
    set input [dict get $place input]
    set half [expr {[dict get $input width] / 2.0}]
    set cut [dict get $input cut]
    set end_eval [expr {$dir > 0 ? [lindex $eval_span 1] : [lindex $eval_span 0]}]
    set columns [ulrec::geometry::m2_columns $width]
    foreach {net g px} [list A_N $g1 [lindex $columns 0] A $g4 [lindex $columns end]] {
        ulrec::layout::poly [expr {$g - 0.065}] [expr {min($end_eval, $line_y)}] \
            [expr {$g + 0.065}] [expr {max($end_eval, $line_y)}]
        ulrec::layout::poly [expr {min($g, $px) - 0.065}] [expr {$line_y - 0.065}] \
            [expr {max($g, $px) + 0.065}] [expr {$line_y + 0.065}]
        ulrec::layout::poly [expr {$px - 0.065}] [expr {min($line_y, $cut)}] \
            [expr {$px + 0.065}] [expr {max($line_y, $cut)}]
        ulrec::layout::poly_contact $net $px $cut upright
        set pin($net) [list [expr {$px - $half}] [dict get $input low] \
            [expr {$px + $half}] [dict get $input high]]
        ulrec::layout::rect m1 $net {*}$pin($net)
    }

    # output pins: a via landing where a column crosses a pin track, on the
    # node's wire beside its own contact
    foreach {net x} [list Y $c2 Y_N $c4] {
        set px [ulrec::geometry::nearest_column $x $width]
        set y [ulrec::geometry::track_y [dict get $place pins $net]]
        set pin($net) [list [expr {$px - 0.145}] [expr {$y - $pin_w / 2.0}] \
            [expr {$px + 0.145}] [expr {$y + $pin_w / 2.0}]]
        ulrec::layout::rect m1 $net {*}$pin($net)
    }

    # ports in the order of the schematic
    set rail [expr {[ulrec::template::get rail_width] / 2.0}]
    ulrec::layout::pin A {*}$pin(A) input signal
    ulrec::layout::pin A_N {*}$pin(A_N) input signal
    ulrec::layout::pin PWR 0 [expr {$line_y - $line_half}] $width [expr {$line_y + $line_half}] input clock
    ulrec::layout::pin Y {*}$pin(Y) output signal
    ulrec::layout::pin Y_N {*}$pin(Y_N) output signal
    ulrec::layout::pin VDD 0 [expr {$height - $rail}] $width [expr {$height + $rail}] inout power
    ulrec::layout::pin VSS 0 [expr {-$rail}] $width $rail inout ground
}

# MPFAL: the latch sources meet at X, which a diode-connected NMOS beyond the
# strip ties to VSS.  X crosses the strip on Metal2, since both crossover
# levels above the strip are taken.
proc ulrec::stage::diode {xs x_last span w} {
    set c6 [expr {$x_last + 0.51}]
    set c7 [expr {$c6 + 0.51}]
    set gate [expr {$c6 + 0.255}]
    lassign $span low high
    ulrec::layout::mos nmos $c6 $low $w pitch 0.51
    pad X $c6 $span
    pad VSS $c7 $span
    ulrec::layout::wire VSS $c7 [expr {$low + 0.07}] $c7 0.0

    # gate to drain above the diffusion
    set y [expr {$high + 0.22}]
    ulrec::layout::wire X $c6 [expr {$high - 0.07}] $c6 $y
    ulrec::layout::wire X $c6 $y $gate $y
    ulrec::layout::poly_contact X $gate $y
    ulrec::layout::poly [expr {$gate - 0.065}] $high [expr {$gate + 0.065}] [expr {$y + 0.15}]

    # Metal2 strap from the latch sources to the diode
    set y [expr {($low + $high) / 2.0}]
    # the landing at the latch sources reaches down to the Metal1 minimum area
    foreach {x low} [list $xs [expr {$y - 0.21}] $c6 [expr {$y - 0.105}]] {
        ulrec::layout::rect m1 X [expr {$x - 0.145}] $low [expr {$x + 0.145}] [expr {$y + 0.105}]
        ulrec::layout::rect via1 X [expr {$x - 0.10}] [expr {$y - 0.10}] [expr {$x + 0.10}] [expr {$y + 0.10}]
    }
    ulrec::layout::rect m2 X [expr {$xs - 0.145}] [expr {$y - 0.105}] [expr {$c6 + 0.145}] [expr {$y + 0.105}]
    ulrec::layout::net_label X $xs $y
}
