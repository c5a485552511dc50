# Wire capacitance of the adiabatic output pairs, read from a SPEF

namespace eval ulrec::coupling {
    variable families {ulrec_pfal_* ulrec_ipfal_* ulrec_mpfal_*}
}

# fF in one SPEF capacitance unit
proc ulrec::coupling::unit_scale {multiplier unit where} {
    if {![string is double -strict $multiplier] || $multiplier <= 0} {
        error "coupling: $where: *C_UNIT multiplier '$multiplier' is not a positive number"
    }
    switch -- [string toupper $unit] {
        FF { return [expr {double($multiplier)}] }
        PF { return [expr {1000.0 * $multiplier}] }
    }
    error "coupling: $where: *C_UNIT '$unit' is no known unit (PF or FF)"
}

proc ulrec::coupling::value {text scale where} {
    if {![string is double -strict $text]} {
        error "coupling: $where: '$text' is not a number"
    }
    if {$text < 0} {
        error "coupling: $where: negative capacitance $text"
    }
    return [expr {$text * $scale}]
}

# Two figures in fF that should be one, each rounded to six digits in the SPEF
proc ulrec::coupling::same {a b} {
    return [expr {abs($a - $b) <= 1e-4 * max(abs($a), abs($b)) + 1e-9}]
}

# A name as written, with its name map index and SPEF escapes resolved
proc ulrec::coupling::resolve {token map where} {
    if {[regexp {^\*(\d+)(.*)$} $token -> index rest]} {
        if {![dict exists $map $index]} {
            error "coupling: $where: '*$index' is not in the name map"
        }
        set token [dict get $map $index]$rest
    }
    return [regsub -all {\\(.)} $token {\1}]
}

# One line of a *CONN section into the net's dict of nodes
proc ulrec::coupling::read_connection {line words map delimiter where nets_name net} {
    upvar 1 $nets_name nets
    set first [lindex $words 0]
    if {$first eq "*N"} { return }
    if {$first ni {*P *I} || [llength $words] < 3} {
        error "coupling: $where: unreadable line in *CONN of $net: $line"
    }
    set node [resolve [lindex $words 1] $map $where]
    if {$first eq "*P"} {
        dict set nets $net conn $node [list port $node]
        return
    }
    set cut [string last $delimiter $node]
    if {$cut < 1 || $cut == [string length $node] - 1} {
        error "coupling: $where: '$node' names no instance pin"
    }
    set cell ""
    set at [lsearch -exact $words *D]
    if {$at >= 0} {
        set cell [lindex $words [expr {$at + 1}]]
        if {$cell eq ""} {
            error "coupling: $where: *D names no cell: $line"
        }
    }
    dict set nets $net conn $node [list pin [string range $node 0 [expr {$cut - 1}]] \
        [string range $node [expr {$cut + 1}] end] $cell]
}

# One line of a *CAP section: a node and its ground capacitance, or two
# nodes and the coupling between them
proc ulrec::coupling::read_cap {line words map scale where grounds_name coupled_name net} {
    upvar 1 $grounds_name grounds $coupled_name coupled
    if {![string is integer -strict [lindex $words 0]]} {
        error "coupling: $where: unreadable *CAP line in $net: $line"
    }
    switch -- [llength $words] {
        3 {
            lassign $words id node amount
            dict lappend grounds $net [list [resolve $node $map $where] [value $amount $scale $where]]
        }
        4 {
            lassign $words id node other amount
            dict lappend coupled $net [list [resolve $node $map $where] \
                [resolve $other $map $where] [value $amount $scale $where]]
        }
        default {
            error "coupling: $where: unreadable *CAP line in $net: $line"
        }
    }
}

# Net of a node: the one whose *CONN lists it, or for an internal node
# NET:NUMBER the net it is named after; empty if none
proc ulrec::coupling::owner_of {owner nets node delimiter} {
    if {[dict exists $owner $node]} {
        return [dict get $owner $node]
    }
    set cut [string last $delimiter $node]
    set net [string range $node 0 [expr {$cut - 1}]]
    if {$cut > 0 && [string is digit -strict [string range $node [expr {$cut + 1}] end]]
            && [dict exists $nets $net]} {
        return $net
    }
    return ""
}

# Nets of a SPEF, in fF: each net's total from its *CAP entries, its ground
# part and its coupling to every other net, and the instance pins of the
# *CONN sections as {instance pin cell net}.  *RES, *INDUC and *R_NET are
# not read.
proc ulrec::coupling::read_spef {path} {
    if {![file isfile $path] || [catch {open $path} in]} {
        error "coupling: no SPEF at $path"
    }
    set lines [split [read $in] \n]
    close $in

    set map [dict create]
    set scale ""
    set delimiter :
    set nets [dict create]
    set grounds [dict create]
    set coupled [dict create]
    set order {}
    set state top
    set net ""
    set number 0
    foreach line $lines {
        incr number
        set where "$path line $number"
        set line [string trim $line]
        if {$line eq "" || [string match //* $line]} { continue }
        set words [regexp -all -inline {\S+} $line]
        set first [lindex $words 0]
        set keyword [regexp {^\*[A-Z_]+$} $first]

        # resistance-only net, not read
        if {$state eq "rnet"} {
            if {$first eq "*END"} { set state top }
            continue
        }

        # inside a net
        if {$state in {net conn cap skip}} {
            if {$keyword && $first ni {*P *I *N}} {
                switch -- $first {
                    *CONN { set state conn }
                    *CAP { set state cap }
                    *RES - *INDUC { set state skip }
                    *END {
                        set state top
                        set net ""
                    }
                    default {
                        error "coupling: $where: '$first' inside *D_NET $net"
                    }
                }
                continue
            }
            switch -- $state {
                skip { continue }
                net {
                    error "coupling: $where: unreadable line in *D_NET $net: $line"
                }
                conn {
                    read_connection $line $words $map $delimiter $where nets $net
                }
                cap {
                    read_cap $line $words $map $scale $where grounds coupled $net
                }
            }
            continue
        }

        # header and name map
        if {$state eq "map" && !$keyword} {
            if {[llength $words] != 2 || ![regexp {^\*(\d+)$} $first -> index]} {
                error "coupling: $where: unreadable name map line: $line"
            }
            dict set map $index [lindex $words 1]
            continue
        }
        set state top
        switch -- $first {
            *C_UNIT {
                if {[llength $words] != 3} {
                    error "coupling: $where: unreadable *C_UNIT line: $line"
                }
                set scale [unit_scale [lindex $words 1] [lindex $words 2] $where]
            }
            *DELIMITER {
                if {[llength $words] != 2 || [string length [lindex $words 1]] != 1} {
                    error "coupling: $where: unreadable *DELIMITER line: $line"
                }
                set delimiter [lindex $words 1]
            }
            *NAME_MAP {
                set state map
            }
            *D_NET {
                if {[llength $words] != 3} {
                    error "coupling: $where: unreadable *D_NET line: $line"
                }
                if {$scale eq ""} {
                    error "coupling: $where: *D_NET before any *C_UNIT"
                }
                set net [resolve [lindex $words 1] $map $where]
                if {[dict exists $nets $net]} {
                    error "coupling: $where: a second *D_NET $net"
                }
                lappend order $net
                dict set nets $net [dict create total [value [lindex $words 2] $scale $where] conn {}]
                dict set grounds $net {}
                dict set coupled $net {}
                set state net
            }
            *R_NET {
                set state rnet
            }
        }
    }
    if {$net ne ""} {
        error "coupling: $path: *D_NET $net has no *END"
    }
    if {![llength $order]} {
        error "coupling: $path holds no *D_NET"
    }

    # owner of every node: the pins and ports of *CONN, and internal nodes
    # named after their net
    set owner [dict create]
    foreach net $order {
        dict for {node entry} [dict get $nets $net conn] {
            if {[dict exists $owner $node]} {
                error "coupling: $path: '$node' is in the *CONN of both [dict get $owner $node] and $net"
            }
            dict set owner $node $net
        }
    }

    # ground and coupling of each net
    set result [dict create]
    foreach net $order {
        set ground 0.0
        foreach entry [dict get $grounds $net] {
            lassign $entry node amount
            if {[owner_of $owner $nets $node $delimiter] ne $net} {
                error "coupling: $path: ground capacitance of $net on '$node', which is not on $net"
            }
            set ground [expr {$ground + $amount}]
        }
        set couplings [dict create]
        foreach entry [dict get $coupled $net] {
            lassign $entry node other amount
            if {[owner_of $owner $nets $node $delimiter] ne $net} {
                lassign [list $other $node] node other
            }
            if {[owner_of $owner $nets $node $delimiter] ne $net} {
                error "coupling: $path: coupling in $net between '$node' and '$other', neither on $net"
            }
            set theirs [owner_of $owner $nets $other $delimiter]
            if {$theirs eq ""} {
                error "coupling: $path: coupling of $net to '$other', which is on no net of the SPEF"
            }
            if {$theirs eq $net} {
                error "coupling: $path: coupling of $net to itself between '$node' and '$other'"
            }
            if {![dict exists $couplings $theirs]} {
                dict set couplings $theirs 0.0
            }
            dict set couplings $theirs [expr {[dict get $couplings $theirs] + $amount}]
        }
        set total $ground
        foreach amount [dict values $couplings] {
            set total [expr {$total + $amount}]
        }
        if {![same $total [dict get $nets $net total]]} {
            error [format "coupling: %s: *D_NET %s gives %.6g fF but its *CAP entries add up to %.6g fF" \
                $path $net [dict get $nets $net total] $total]
        }
        dict set result $net [dict create total $total ground $ground couplings $couplings]
    }

    # each coupling as seen from both of its nets
    dict for {net figures} $result {
        dict for {other amount} [dict get $figures couplings] {
            set back 0.0
            if {[dict exists $result $other couplings $net]} {
                set back [dict get $result $other couplings $net]
            }
            if {![same $amount $back]} {
                error [format "coupling: %s: %s couples %.6g fF to %s, but %s gives %.6g fF back" \
                    $path $net $amount $other $other $back]
            }
        }
    }

    set connections {}
    foreach net $order {
        dict for {node entry} [dict get $nets $net conn] {
            if {[lindex $entry 0] eq "pin"} {
                lassign $entry kind instance pin cell
                lappend connections [list $instance $pin $cell $net]
            }
        }
    }
    return [dict create nets $result connections $connections]
}

proc ulrec::coupling::adiabatic {cell} {
    variable families
    foreach pattern $families {
        if {[string match $pattern $cell]} { return 1 }
    }
    return 0
}

# Each adiabatic instance's Y and Y_N nets: total wire capacitance, the part
# between the two, the part to other signal nets and the part to ground and
# supplies, in fF, and the share between the rails in percent.  Returns the
# pairs and, apart, the instances whose outputs are both open.
proc ulrec::coupling::pairs {nets connections} {
    set cells [dict create]
    set outputs [dict create]
    foreach entry $connections {
        lassign $entry instance pin cell net
        if {$cell eq ""} {
            if {$pin in {Y Y_N}} {
                error "coupling: $instance:$pin names no cell, so its family is unknown"
            }
            continue
        }
        if {[dict exists $cells $instance] && [dict get $cells $instance] ne $cell} {
            error "coupling: $instance is both [dict get $cells $instance] and $cell"
        }
        dict set cells $instance $cell
        if {$pin in {Y Y_N}} {
            if {[dict exists $outputs $instance $pin]} {
                error "coupling: $instance:$pin is on both [dict get $outputs $instance $pin] and $net"
            }
            dict set outputs $instance $pin $net
        }
    }

    set pairs {}
    set open {}
    foreach instance [lsort -dictionary [dict keys $cells]] {
        set cell [dict get $cells $instance]
        if {![adiabatic $cell]} { continue }
        set y [expr {[dict exists $outputs $instance Y] ? [dict get $outputs $instance Y] : ""}]
        set y_n [expr {[dict exists $outputs $instance Y_N] ? [dict get $outputs $instance Y_N] : ""}]
        if {$y eq "" && $y_n eq ""} {
            lappend open $instance
            continue
        }
        if {$y eq "" || $y_n eq ""} {
            set have [expr {$y eq "" ? "Y_N on $y_n" : "Y on $y"}]
            set missing [expr {$y eq "" ? "Y" : "Y_N"}]
            error "coupling: $instance ($cell) has $have but no net on $missing"
        }
        if {$y eq $y_n} {
            error "coupling: $instance ($cell) has Y and Y_N on the one net $y"
        }
        foreach net [list $y $y_n] {
            if {![dict exists $nets $net]} {
                error "coupling: net $net of $instance has no *D_NET"
            }
            if {[dict get $nets $net total] <= 0} {
                error "coupling: net $net of $instance has no wire capacitance"
            }
        }
        set between 0.0
        if {[dict exists $nets $y couplings $y_n]} {
            set between [dict get $nets $y couplings $y_n]
        }
        set record [dict create instance $instance cell $cell y_net $y yn_net $y_n between $between]
        foreach net [list $y $y_n] partner [list $y_n $y] side {y yn} {
            set total [dict get $nets $net total]
            set other 0.0
            dict for {neighbour amount} [dict get $nets $net couplings] {
                if {$neighbour ne $partner} {
                    set other [expr {$other + $amount}]
                }
            }
            dict set record c_$side $total
            dict set record ${side}_ground [dict get $nets $net ground]
            dict set record ${side}_other $other
            dict set record share_$side [expr {100.0 * $between / $total}]
        }
        lappend pairs $record
    }
    return [dict create pairs $pairs open $open]
}

proc ulrec::coupling::median {values} {
    if {![llength $values]} {
        error "coupling: no values for a median"
    }
    set sorted [lsort -real $values]
    set count [llength $sorted]
    set middle [expr {$count / 2}]
    if {$count % 2} {
        return [lindex $sorted $middle]
    }
    return [expr {([lindex $sorted [expr {$middle - 1}]] + [lindex $sorted $middle]) / 2.0}]
}

# The record of pairs with the largest value of key, the first of equals
proc ulrec::coupling::largest {pairs key} {
    set best [lindex $pairs 0]
    foreach record $pairs {
        if {[dict get $record $key] > [dict get $best $key]} {
            set best $record
        }
    }
    return $best
}

# Medians and largest values over the pairs of ulrec::coupling::pairs
proc ulrec::coupling::summary {pairs} {
    if {![llength $pairs]} {
        error "coupling: no output pair to sum up"
    }
    set result [dict create count [llength $pairs]]
    foreach side {y yn} {
        dict set result share_${side}_median [median [lmap record $pairs {dict get $record share_$side}]]
        set top [largest $pairs share_$side]
        dict set result share_${side}_largest [dict get $top share_$side]
        dict set result share_${side}_at [dict get $top instance]
    }
    set top [largest $pairs between]
    dict set result between_largest [dict get $top between]
    dict set result between_at [dict get $top instance]
    set wires [concat {*}[lmap record $pairs {list [dict get $record c_y] [dict get $record c_yn]}]]
    dict set result wire_smallest [tcl::mathfunc::min {*}$wires]
    dict set result wire_largest [tcl::mathfunc::max {*}$wires]
    return $result
}
