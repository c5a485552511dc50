# Row and tap arithmetic of the placement script, free of OpenROAD so that
# it can be tested in tclsh.  Distances are in um, positions in sites.

namespace eval ulrec::block {}

proc ulrec::block::t {key} {
    return [ulrec::template::get $key]
}

# Phase of a power clock net: PWR0 to PWR3
proc ulrec::block::phase_of_net {net} {
    if {![regexp {^PWR(\d+)$} $net -> phase] || $phase >= [t phases]} {
        error "block: '$net' is no power clock net (PWR0 to PWR[expr {[t phases] - 1}])"
    }
    return $phase
}

proc ulrec::block::net_of_phase {phase} {
    if {![string is integer -strict $phase] || $phase < 0 || $phase >= [t phases]} {
        error "block: '$phase' is no phase (0 to [expr {[t phases] - 1}])"
    }
    return PWR$phase
}

# Rows take the phases in order from the bottom
proc ulrec::block::row_phase {row} {
    if {![string is integer -strict $row] || $row < 0} {
        error "block: '$row' is no row number"
    }
    return [expr {$row % [t phases]}]
}

# One row per phase: the straps of a phase in several rows would have to be
# joined at the block's edge, which is not drawn
proc ulrec::block::check_row_count {rows} {
    if {![string is integer -strict $rows] || $rows != [t phases]} {
        error "block: $rows rows; a block has one row per phase, [t phases]"
    }
    return $rows
}

# Margins around the core: whole sites across and whole rows up and down, as
# OpenROAD snaps the core to them, and never zero, so that the rails, the
# supply vias and the pins stay inside the die
proc ulrec::block::check_margins {margin_x margin_y} {
    foreach {value step what} [list $margin_x [t site_width] "site width" $margin_y [t height] "row height"] {
        if {![string is double -strict $value] || $value <= 0
                || abs($value / $step - round($value / $step)) > 1e-6} {
            error "block: margin '$value' is no positive multiple of the $what $step"
        }
    }
    return [list $margin_x $margin_y]
}

proc ulrec::block::rows_of_phase {phase rows} {
    set found {}
    for {set row 0} {$row < $rows} {incr row} {
        if {[row_phase $row] == $phase} { lappend found $row }
    }
    if {![llength $found]} {
        error "block: no row of phase $phase among $rows rows"
    }
    return $found
}

# Every instance sits on a row of the phase on its PWR pin.  placed holds
# {instance net row} triples; the first mismatch is an error.
proc ulrec::block::check_rows {placed} {
    foreach entry $placed {
        if {[llength $entry] != 3} {
            error "block: placement entry '$entry' is not {instance net row}"
        }
        lassign $entry instance net row
        if {$net eq ""} {
            error "block: $instance has no net on its PWR pin"
        }
        set phase [phase_of_net $net]
        if {[row_phase $row] != $phase} {
            error "block: $instance of phase $phase ($net) sits on row $row of phase [row_phase $row]"
        }
    }
    return [llength $placed]
}

# Sites of the taps in a row: one at each end and as many between as keep
# their centres at most limit apart
proc ulrec::block::tap_sites {row_sites tap_sites limit} {
    foreach value [list $row_sites $tap_sites] {
        if {![string is integer -strict $value] || $value < 1} {
            error "block: '$value' is not a whole number of sites"
        }
    }
    if {![string is double -strict $limit] || $limit <= 0} {
        error "block: tap limit '$limit' is not a positive distance"
    }
    if {$row_sites < 2 * $tap_sites} {
        error "block: a row of $row_sites sites holds no two taps of $tap_sites"
    }
    set site [t site_width]
    set span [expr {$row_sites - $tap_sites}]
    set most [expr {int(floor($limit / $site + 1e-9))}]
    if {$most < $tap_sites} {
        error "block: taps $limit um apart would overlap"
    }
    set gaps [expr {int(ceil(double($span) / $most))}]
    set sites {}
    for {set k 0} {$k <= $gaps} {incr k} {
        lappend sites [expr {($k * $span) / $gaps}]
    }
    check_tap_gaps $sites $tap_sites $limit
    return $sites
}

# The widest distance between neighbouring tap centres, which must not pass
# the limit
proc ulrec::block::check_tap_gaps {sites tap_sites limit} {
    set site [t site_width]
    set sorted [lsort -integer $sites]
    set widest 0.0
    foreach left [lrange $sorted 0 end-1] right [lrange $sorted 1 end] {
        if {$right - $left < $tap_sites} {
            error "block: taps at sites $left and $right overlap"
        }
        set widest [expr {max($widest, ($right - $left) * $site)}]
    }
    if {$widest > $limit + 1e-9} {
        error [format "block: taps %.2f um apart, more than %.2f" $widest $limit]
    }
    return $widest
}

# The tighter of the two limits on tap spacing: the kit's latch-up distance,
# and the pitch of the strap's via stacks, which sit on the taps
proc ulrec::block::tap_limit {{latchup ""} {stacks ""}} {
    if {$latchup eq ""} { set latchup [t tap_spacing_max] }
    if {$stacks eq ""} { set stacks [t strap_via_pitch] }
    foreach value [list $latchup $stacks] {
        if {![string is double -strict $value] || $value <= 0} {
            error "block: tap limit '$value' is not a positive distance"
        }
    }
    return [expr {min($latchup, $stacks)}]
}

# y of the PWR line above a row's bottom edge; a flipped row has it mirrored
proc ulrec::block::pwr_offset {orient} {
    set y [ulrec::geometry::track_y [t pwr_track]]
    switch -- $orient {
        R0 - MY { return $y }
        MX - R180 { return [ulrec::geometry::snap [expr {[t height] - $y}]] }
        default { error "block: row orientation '$orient' is not R0, MX, MY or R180" }
    }
}

# Legal sites for the cells of one row.  cells holds {name width target}
# in sites; each goes as near its target as the cells before it and the taps
# allow, in the order of the targets.  A row that overflows so is packed from
# its left end instead, and one that overflows then is an error.
proc ulrec::block::pack_row {row_sites taps tap_sites cells} {
    set order [lsort -real -index 2 $cells]
    foreach pass {targets packed} {
        set placed {}
        set cursor 0
        set full 0
        foreach cell $order {
            lassign $cell name width target
            if {![string is integer -strict $width] || $width < 1} {
                error "block: $name is '$width' sites wide"
            }
            set site [expr {$pass eq "targets" ? max($cursor, int(round($target))) : $cursor}]
            foreach tap [lsort -integer $taps] {
                if {$site < $tap + $tap_sites && $tap < $site + $width} {
                    set site [expr {$tap + $tap_sites}]
                }
            }
            if {$site + $width > $row_sites} {
                set full 1
                break
            }
            lappend placed [list $name $site]
            set cursor [expr {$site + $width}]
        }
        if {!$full} {
            return $placed
        }
    }
    error "block: the cells of a row do not fit between its taps in $row_sites sites"
}

# Resistance from a phase's pin to the cell of its row that lies farthest
# from it, in ohm, along the least of the single paths: the strap from the pin
# at pin_x to a via stack, the stack, and the PWR line on to the cell's
# centre.  Paths in parallel are left out, so it is an upper bound.
# cells holds {name x}; sheet gives the strap's and the line's sheet
# resistance and width, and the stack's resistance.
proc ulrec::block::pwr_resistance {cells stacks pin_x sheet} {
    foreach key {strap_rsq strap_width line_rsq line_width stack_r} {
        if {![dict exists $sheet $key] || ![string is double -strict [dict get $sheet $key]]} {
            error "block: no number for '$key' in the PWR resistance"
        }
        set $key [dict get $sheet $key]
    }
    if {![llength $stacks]} {
        error "block: a row has no via stack"
    }
    set worst {}
    foreach cell $cells {
        lassign $cell name x
        if {![string is double -strict $x]} {
            error "block: $name is at '$x'"
        }
        set ohm {}
        foreach stack $stacks {
            set path [expr {abs($stack - $pin_x) / $strap_width * $strap_rsq + $stack_r
                + abs($x - $stack) / $line_width * $line_rsq}]
            if {$ohm eq "" || $path < $ohm} { set ohm $path }
        }
        if {$worst eq "" || $ohm > [lindex $worst 1]} {
            set worst [list $name $ohm]
        }
    }
    if {$worst eq ""} {
        error "block: a row holds no cell"
    }
    return $worst
}

# Violations in the detailed router's report, which is empty when there are
# none; text that names none is unreadable
proc ulrec::block::route_violations {text} {
    set count [regexp -all {violation type} $text]
    if {!$count && [string trim $text] ne ""} {
        error "block: the router's report names no violation but is not empty"
    }
    return $count
}

# Total of report_wire_length's file: a header, then one line a net with the
# tool, net, length in um and pin count
proc ulrec::block::wire_length {text} {
    set lines [split [string trim $text] \n]
    if {![string match "tool net total_wl*" [lindex $lines 0]]} {
        error "block: the wire length report has no header"
    }
    if {[llength $lines] < 2} {
        error "block: the wire length report names no net"
    }
    set total 0.0
    foreach line [lrange $lines 1 end] {
        if {[llength $line] != 4 || ![string is double -strict [lindex $line 2]]} {
            error "block: unreadable line in the wire length report: $line"
        }
        set total [expr {$total + [lindex $line 2]}]
    }
    return $total
}
