# Pins and lines of the built cells, read from their shape records

# Stretches of x covered by the net's Metal1 across the whole band y1..y2
proc covered {record net y1 y2} {
    set spans {}
    foreach shape [dict get $record shapes] {
        lassign $shape layer shape_net x1 sy1 x2 sy2
        if {$layer eq "Metal1" && $shape_net eq $net && $sy1 <= $y1 + 1e-6 && $sy2 >= $y2 - 1e-6} {
            lappend spans [list $x1 $x2]
        }
    }
    set reach 0.0
    foreach span [lsort -real -index 0 $spans] {
        lassign $span x1 x2
        if {$x1 > $reach + 1e-6} { break }
        set reach [expr {max($reach, $x2)}]
    }
    return $reach
}

test pins-1 {every signal pin has a Via1 landing on a Metal2 column and a pin track} -body {
    set missing {}
    foreach name [ulrec::library::names] {
        set record [built $name]
        dict for {net kind} [dict get $record ports] {
            if {[lindex $kind 1] ne "signal"} { continue }
            set found 0
            foreach shape [dict get $record shapes] {
                lassign $shape layer shape_net
                if {$layer eq "Metal1" && $shape_net eq $net
                        && [ulrec::geometry::landing [lrange $shape 2 5] [dict get $record width]] ne ""} {
                    set found 1
                    break
                }
            }
            if {!$found} { lappend missing $name/$net }
        }
    }
    set missing
} -result {}

test pins-2 {the PWR line runs the full cell width, notch included} -body {
    set short {}
    foreach name [ulrec::library::names] {
        set record [built $name]
        if {[covered $record PWR 1.60 1.81] < [dict get $record width] - 1e-6} {
            lappend short $name
        }
    }
    set short
} -result {}
