# Generator of the stages whose evaluation networks are series-parallel
# expressions in the cell file.  It walks each network along a diffusion
# strip, puts the latch at the strip's end and joins the gates of each input
# in the other half.  Outside Magic it only reads the cell files.

namespace eval ulrec::network {
    variable cells [dict create]
    variable drawing 0
    variable folder [file dirname [file normalize [info script]]]
    variable required {function inputs y y_n sites x0 w_unit w_low l_eval w_latch l_latch w_two
        l_two pitch_latch}
}

# Cell file entry: record the description and, inside Magic, draw it
proc ulrec::network::stage {name family spec} {
    variable cells
    variable drawing
    set description [describe $name $family $spec]
    dict set cells $name $description
    if {$drawing} {
        draw $description
    }
    return $description
}

# Description of a cell from its file, read without drawing
proc ulrec::network::load {name} {
    variable cells
    variable drawing
    if {[dict exists $cells $name]} {
        return [dict get $cells $name]
    }
    variable folder
    set path [file join $folder cells $name.tcl]
    if {![file exists $path]} {
        error "network: no cell file $path"
    }
    set saved $drawing
    set drawing 0
    set failed [catch {uplevel #0 [list source $path]} message]
    set drawing $saved
    if {$failed} {
        error "network: $path: $message"
    }
    if {![dict exists $cells $name]} {
        error "network: $path describes no cell '$name'"
    }
    return [dict get $cells $name]
}

proc ulrec::network::function {name} {
    dict get [load $name] function
}

proc ulrec::network::inputs {name} {
    dict get [load $name] inputs
}

# Input rails of the cell: each true pin and its complement
proc ulrec::network::rails {inputs} {
    set rails {}
    foreach pin $inputs {
        lappend rails $pin ${pin}_N
    }
    return $rails
}

proc ulrec::network::describe {name family spec} {
    variable required
    if {$family ni {pfal ipfal}} {
        error "network: $name has family '$family', where pfal or ipfal are drawn"
    }
    foreach key $required {
        if {![dict exists $spec $key]} {
            error "network: $name has no '$key'"
        }
    }
    foreach key [dict keys $spec] {
        if {$key ni $required} {
            error "network: $name has unknown key '$key'"
        }
    }
    set inputs [dict get $spec inputs]
    if {[llength $inputs] < 1} {
        error "network: $name has no inputs"
    }
    foreach pin $inputs {
        if {![regexp {^[A-Z]$} $pin]} {
            error "network: $name input '$pin' is not one capital letter"
        }
    }
    foreach key {sites x0 w_unit w_low w_latch w_two pitch_latch} {
        ulrec::geometry::number [dict get $spec $key] "network: $name $key"
    }
    foreach key {l_eval l_latch l_two} {
        ulrec::stage::gate_length $name $key $spec network
    }
    set description [dict merge $spec [dict create name $name family $family]]
    set rails [rails $inputs]
    foreach output {y y_n} {
        set tree [parse [dict get $spec $output] $rails "$name $output"]
        set devices [devices $tree [dict get $spec l_eval]]
        foreach device $devices {
            lassign $device pin length
            ulrec::stage::gate_length $name "$output $pin" [dict create "$output $pin" $length] network
        }
        dict set description devices_$output $devices
    }
    check_function $name [dict get $spec function] $inputs
    return $description
}

# Tokens of an expression: names, lengths after a slash, * + ( )
proc ulrec::network::tokens {text what} {
    set tokens {}
    set rest [string trim $text]
    while {$rest ne ""} {
        if {[regexp {^([A-Za-z][A-Za-z0-9_]*)(/([0-9.]+))?(.*)$} $rest -> pin - length rest]} {
            lappend tokens [list name $pin $length]
        } elseif {[regexp {^([*+()])(.*)$} $rest -> symbol rest]} {
            lappend tokens [list $symbol]
        } else {
            error "network: $what cannot read '$rest'"
        }
        set rest [string trimleft $rest]
    }
    return $tokens
}

# Tree of an expression: {series ...}, {parallel ...} or {device PIN LENGTH}
proc ulrec::network::parse {text rails what} {
    set tokens [tokens $text $what]
    if {![llength $tokens]} {
        error "network: $what is empty"
    }
    set position 0
    set tree [parse_sum $tokens position $rails $what]
    if {$position != [llength $tokens]} {
        error "network: $what has '[lindex $tokens $position 0]' where the expression should end"
    }
    return $tree
}

proc ulrec::network::parse_sum {tokens var rails what} {
    upvar 1 $var position
    set terms [list [parse_product $tokens position $rails $what]]
    while {[lindex $tokens $position 0] eq "+"} {
        incr position
        lappend terms [parse_product $tokens position $rails $what]
    }
    if {[llength $terms] == 1} { return [lindex $terms 0] }
    return [list parallel {*}$terms]
}

proc ulrec::network::parse_product {tokens var rails what} {
    upvar 1 $var position
    set factors [list [parse_factor $tokens position $rails $what]]
    while {[lindex $tokens $position 0] eq "*"} {
        incr position
        lappend factors [parse_factor $tokens position $rails $what]
    }
    if {[llength $factors] == 1} { return [lindex $factors 0] }
    return [list series {*}$factors]
}

proc ulrec::network::parse_factor {tokens var rails what} {
    upvar 1 $var position
    set token [lindex $tokens $position]
    switch -- [lindex $token 0] {
        name {
            incr position
            lassign $token - pin length
            if {$pin ni $rails} {
                error "network: $what names '$pin', which is no input rail of the cell ([join $rails {, }])"
            }
            return [list device $pin $length]
        }
        ( {
            incr position
            set tree [parse_sum $tokens position $rails $what]
            if {[lindex $tokens $position 0] ne ")"} {
                error "network: $what has an unclosed '('"
            }
            incr position
            return $tree
        }
        "" {
            error "network: $what ends where a pin name should follow"
        }
        default {
            error "network: $what has '[lindex $token 0]' where a pin name should be"
        }
    }
}

# Longest chain of series devices from PWR to the output through a subtree
proc ulrec::network::longest {tree} {
    switch -- [lindex $tree 0] {
        device { return 1 }
        series {
            set total 0
            foreach child [lrange $tree 1 end] { incr total [longest $child] }
            return $total
        }
        parallel {
            set most 0
            foreach child [lrange $tree 1 end] { set most [expr {max($most, [longest $child])}] }
            return $most
        }
    }
    error "network: unknown node '[lindex $tree 0]'"
}

# Devices of a tree between PWR and the output, in expression order: each is
# {gate length top bottom depth}, top the node towards PWR and depth the
# longest series chain through the device.  Inner nodes are n1, n2, ...
proc ulrec::network::devices {tree length} {
    variable nodes 0
    walk $tree $length PWR OUT 0
}

proc ulrec::network::walk {tree length top bottom outer} {
    variable nodes
    switch -- [lindex $tree 0] {
        device {
            lassign $tree - pin own
            set device_length [expr {$own eq "" ? $length : $own}]
            return [list [list $pin $device_length $top $bottom [expr {$outer + 1}]]]
        }
        parallel {
            set result {}
            foreach child [lrange $tree 1 end] {
                lappend result {*}[walk $child $length $top $bottom $outer]
            }
            return $result
        }
        series {
            set children [lrange $tree 1 end]
            set total 0
            foreach child $children { incr total [longest $child] }
            set result {}
            set from $top
            set last [expr {[llength $children] - 1}]
            set k 0
            foreach child $children {
                if {$k == $last} {
                    set to $bottom
                } else {
                    set to n[incr nodes]
                }
                set others [expr {$total - [longest $child]}]
                lappend result {*}[walk $child $length $from $to [expr {$outer + $others}]]
                set from $to
                incr k
            }
            return $result
        }
    }
    error "network: unknown node '[lindex $tree 0]'"
}

# The function is a Verilog expression over the true input pins
proc ulrec::network::check_function {name function inputs} {
    set names [regexp -all -inline {[A-Za-z_][A-Za-z0-9_]*} $function]
    if {![llength $names]} {
        error "network: $name function '$function' names no input"
    }
    foreach pin $names {
        if {$pin ni $inputs} {
            error "network: $name function '$function' names '$pin', which is no input pin ([join $inputs {, }])"
        }
    }
    if {![regexp {^[A-Z_0-9 ()&|^~!]+$} $function]} {
        error "network: $name function '$function' holds an operator other than & | ^ ~"
    }
    value $function [dict create {*}[concat {*}[lmap pin $inputs {list $pin 0}]]]
}

# Value of the function for one assignment of the true pins
proc ulrec::network::value {function assignment} {
    set text [string map {~ !} $function]
    dict for {pin bit} $assignment {
        set text [regsub -all "\\m$pin\\M" $text $bit]
    }
    if {[catch {expr "($text) & 1"} result]} {
        error "network: function '$function' does not evaluate: $result"
    }
    return $result
}

# Conduction of a network for one assignment of the rails (1 a rail at the
# level that turns its device on)
proc ulrec::network::conducts {devices on} {
    set reach [dict create PWR 1]
    set grown 1
    while {$grown} {
        set grown 0
        foreach device $devices {
            lassign $device pin - top bottom
            if {![dict get $on $pin]} continue
            foreach {a b} [list $top $bottom $bottom $top] {
                if {[dict exists $reach $a] && ![dict exists $reach $b]} {
                    dict set reach $b 1
                    set grown 1
                }
            }
        }
    }
    return [dict exists $reach OUT]
}

# Strips of one network: walks through its graph that use each device once,
# as few as its odd nodes allow, the first from the output where it can.
# Each walk is {net device net device ... net}, a device by its index.
proc ulrec::network::trails {devices} {
    set degree [dict create]
    set edges {}
    foreach device $devices {
        lassign $device - - top bottom
        lappend edges [list $top $bottom]
        dict incr degree $top
        dict incr degree $bottom
    }
    set odd {}
    dict for {node count} $degree {
        if {$count % 2} { lappend odd $node }
    }
    # the output starts the walk; odd nodes beyond the two ends are paired
    # by virtual edges, where the strip breaks
    set start OUT
    if {[llength $odd] && "OUT" ni $odd} {
        set start [lindex $odd 0]
    }
    set rest [lsearch -all -inline -not -exact $odd $start]
    if {[llength $odd]} {
        set rest [lrange $rest 1 end]
    }
    set real [llength $edges]
    foreach {a b} $rest {
        lappend edges [list $a $b]
    }

    # Hierholzer's walk, edges taken in the order of the expression
    set used [lrepeat [llength $edges] 0]
    set stack [list [list $start ""]]
    set walk {}
    while {[llength $stack]} {
        lassign [lindex $stack end] node -
        set next ""
        for {set k 0} {$k < [llength $edges]} {incr k} {
            if {[lindex $used $k]} continue
            lassign [lindex $edges $k] a b
            if {$a eq $node} { set next [list $b $k]; break }
            if {$b eq $node} { set next [list $a $k]; break }
        }
        if {$next eq ""} {
            lappend walk [lindex $stack end]
            set stack [lrange $stack 0 end-1]
        } else {
            lset used [lindex $next 1] 1
            lappend stack $next
        }
    }
    if {[llength $walk] != [llength $edges] + 1} {
        error "network: the devices do not form one connected network"
    }

    # the walk comes out reversed: {node edge-into-node}
    set walk [lreverse $walk]
    set result {}
    set trail [list [lindex $walk 0 0]]
    foreach step [lrange $walk 1 end] {
        lassign $step node edge
        if {$edge >= $real} {
            lappend result $trail
            set trail [list $node]
        } else {
            lappend trail $edge $node
        }
    }
    lappend result $trail
    return $result
}

# Nets of a trail's contacts, with inner nodes named after the output
proc ulrec::network::contact_net {node output} {
    switch -- $node {
        PWR { return PWR }
        OUT { return $output }
    }
    return ${output}_$node
}

# Interval colouring of the input wires: each input spans its gates, and
# overlapping spans take different levels.  Returns {pin level ...} with
# levels from 0, leftmost span first.
proc ulrec::network::colour {spans} {
    set order [lsort -real -index 1 [lmap {pin span} $spans {list $pin {*}$span}]]
    set ends {}
    set result {}
    foreach item $order {
        lassign $item pin low high
        set level 0
        while {$level < [llength $ends] && [lindex $ends $level] > $low - 1e-9} {
            incr level
        }
        if {$level == [llength $ends]} {
            lappend ends $high
        } else {
            lset ends $level $high
        }
        lappend result $pin $level
    }
    return $result
}

# Places of the input wire levels in the half opposite the networks: from
# m1_space past the PWR line to the edge of the signal band, less half a
# landing each
proc ulrec::network::level_band {side} {
    set t ulrec::template::get
    set line_y [ulrec::geometry::track_y [$t pwr_track]]
    set half [expr {[$t pwr_width] / 2.0}]
    set landing [expr {[$t pin_width] / 2.0}]
    if {$side eq "above"} {
        set low [expr {$line_y + $half + [$t m1_space] + $landing}]
        set high [expr {[$t signal_high] - $landing}]
    } else {
        set low [expr {[$t signal_low] + $landing}]
        set high [expr {$line_y - $half - [$t m1_space] - $landing}]
    }
    return [list $low $high]
}

# y of each level, evenly spread over the band; neighbours keep M1.b between
# a landing and the next level's wire
proc ulrec::network::level_places {count side what} {
    lassign [level_band $side] low high
    set need [expr {[ulrec::template::get pin_width] / 2.0 + [ulrec::template::get m1_space] \
        + [ulrec::template::get wire_width] / 2.0}]
    if {$count == 1} {
        return [list [ulrec::geometry::snap $low]]
    }
    set pitch [expr {($high - $low) / ($count - 1)}]
    if {$pitch < $need - 1e-6} {
        set fits [expr {int(floor(($high - $low) / $need + 1e-6)) + 1}]
        error [format "network: %s needs %d input wire levels, where the band from %.3f to %.3f holds %d" \
            $what $count $low $high $fits]
    }
    set places {}
    for {set k 0} {$k < $count} {incr k} {
        lappend places [ulrec::geometry::snap [expr {$low + $k * $pitch}]]
    }
    return $places
}

# Width of an evaluation device.  A device on PWR carries the stack's drive,
# so it grows with the depth of its chain; a lower device is kept to w_low,
# since the charge left on the inner node above it flows into the output
# whenever it conducts alone.
proc ulrec::network::device_width {name key device description region type} {
    lassign $device pin - top - depth
    if {$top eq "PWR"} {
        set w [ulrec::geometry::snap [expr {$depth * [dict get $description w_unit]}]]
        if {$w > $region + 1e-6} {
            error [format "network: %s %s has %d devices in series, which take %.3f of diffusion at %s each, where the %s region holds %.3f" \
                $name $key $depth $w [dict get $description w_unit] [string toupper $type] $region]
        }
        return $w
    }
    set w [ulrec::geometry::snap [dict get $description w_low]]
    if {$w > $region + 1e-6} {
        error [format "network: %s %s lower device %s is %.3f wide, where the %s region holds %.3f" \
            $name $key $pin $w [string toupper $type] $region]
    }
    return $w
}

# A device narrower than the strip's tallest may share a contact with a
# taller one, so its gate keeps Gat.d from the taller diffusion beyond it
proc ulrec::network::device_pitch {length w tallest} {
    set pitch [ulrec::stage::contact_pitch $length]
    if {$w < $tallest - 1e-6} {
        set pitch [expr {max($pitch, [ulrec::stage::beside_taller $length])}]
    }
    return [ulrec::geometry::snap $pitch]
}

# Halves of a network stage: the evaluation half takes the strip of four of
# the stage placement named for it and the other half the strip of two named
# for it.  The latch of one half makes the crossovers, and the other reaches
# the outputs on Metal2.
proc ulrec::network::placement {family} {
    set names [dict get [ulrec::template::get network_placement] $family]
    set stages [ulrec::template::get stage_placement]
    set four [dict get $stages [dict get $names four] four]
    set two [dict get $stages [dict get $names two] two]
    if {[dict get $four cross] == [dict get $two cross]} {
        error "network: the placement of $family must put the crossovers in one half"
    }
    dict set four source [dict get [ulrec::stage::family $family] four source]
    return [dict create four $four two $two]
}

# Placement of a stage: contacts and gates of the evaluation strips from the
# left, the latch pair after them, and the level of each input wire.  Pure
# arithmetic, so that the tests read it without Magic.
proc ulrec::network::plan {description} {
    set name [dict get $description name]
    set family [dict get $description family]
    set place [placement $family]
    set four [dict get $place four]
    set type [dict get $four type]
    set region [expr {[ulrec::template::get ${type}_high] - [ulrec::template::get ${type}_low]}]
    set width [ulrec::geometry::cell_width [dict get $description sites]]
    set w_unit [dict get $description w_unit]
    set past [ulrec::stage::past_contact]
    set gap [expr {2 * $past + [ulrec::template::get active_space]}]

    set contacts {}
    set gates {}
    set spans {}
    set x [dict get $description x0]
    set first 1
    foreach output {Y_N Y} key {y_n y} {
        set devices [dict get $description devices_$key]
        set widths {}
        foreach device $devices {
            lappend widths [device_width $name $key $device $description $region $type]
        }
        set tallest [tcl::mathfunc::max {*}$widths]
        foreach trail [trails $devices] {
            if {!$first} {
                set x [ulrec::geometry::snap [expr {$x + $gap}]]
            }
            set first 0
            lappend contacts [list [contact_net [lindex $trail 0] $output] $x]
            foreach {index node} [lrange $trail 1 end] {
                lassign [lindex $devices $index] pin length
                set w [lindex $widths $index]
                ulrec::stage::check_pitch $name "pitch of $pin" [ulrec::stage::contact_pitch $length] $length network
                set pitch [device_pitch $length $w $tallest]
                lappend gates [list $pin $length [expr {$x + $pitch / 2.0}] $x $pitch $w]
                set x [ulrec::geometry::snap [expr {$x + $pitch}]]
                lappend contacts [list [contact_net $node $output] $x]
            }
        }
    }

    # an inner node has to lie in one contact, since nothing joins two
    set seen [dict create]
    foreach contact $contacts {
        lassign $contact net
        if {$net in {PWR Y Y_N}} continue
        if {[dict exists $seen $net]} {
            error "network: $name inner node $net takes two contacts, which the generator does not join"
        }
        dict set seen $net 1
    }

    set pitch_latch [dict get $description pitch_latch]
    ulrec::stage::check_pitch $name pitch_latch $pitch_latch \
        [list [dict get $description l_latch] [dict get $description l_two]] network
    set latch [expr {$x + $gap}]
    set positions {}
    foreach step [list 0 $pitch_latch $pitch_latch] {
        set latch [ulrec::geometry::snap [expr {$latch + $step}]]
        lappend positions $latch
    }
    set latch $positions
    set left [expr {[dict get $description x0] - $past}]
    set right [expr {[lindex $latch end] + $past}]
    set margin [expr {[ulrec::template::get active_space] / 2.0}]
    if {$left < $margin - 1e-6 || $right > $width - $margin + 1e-6} {
        error [format "network: %s diffusion from %.3f to %.3f does not keep half of Act.b inside a cell %s wide" \
            $name $left $right $width]
    }

    foreach gate $gates {
        lassign $gate pin - gx
        if {![dict exists $spans $pin]} {
            dict set spans $pin [list $gx $gx]
        }
        lassign [dict get $spans $pin] low high
        dict set spans $pin [list [expr {min($low, $gx)}] [expr {max($high, $gx)}]]
    }
    foreach rail [rails [dict get $description inputs]] {
        if {![dict exists $spans $rail]} {
            error "network: $name input rail $rail gates no evaluation device"
        }
    }
    set colours [colour $spans]
    set count [expr {[tcl::mathfunc::max {*}[dict values $colours]] + 1}]
    set side [expr {[dict get $four dir] > 0 ? "above" : "below"}]
    set metal2 [dict create]
    if {[catch {level_places $count $side $name} places]} {
        lassign [metal2_scheme $name $spans $side $places] colours places metal2
    }
    set levels [dict create]
    dict for {pin level} $colours {
        dict set levels $pin [lindex $places $level]
    }
    return [dict create width $width contacts $contacts gates $gates latch $latch \
        spans $spans levels $levels metal2 $metal2]
}

# Where the half holds too few Metal1 levels, two inputs whose spans nest
# are joined on Metal2: both take a row of Via1 landings between two Metal1
# wires, the inner one runs on Metal2 along that row, and the outer one drops
# to a Metal2 row beyond it, clear of the inner one's vias since its gates
# lie outside the inner span.  The other inputs must fit the two wires.
# Returns the colours and places of the Metal1 inputs and the Metal2 rows.
proc ulrec::network::metal2_scheme {name spans side failure} {
    set t ulrec::template::get
    set line_y [ulrec::geometry::track_y [$t pwr_track]]
    set wire [expr {[$t wire_width] / 2.0}]
    set landing [expr {[$t pin_width] / 2.0}]
    set space [$t m1_space]
    if {$side eq "below"} {
        set low [expr {[$t signal_low] + $wire}]
        set high [expr {$line_y - [$t pwr_width] / 2.0 - $space - $wire}]
    } else {
        set low [expr {$line_y + [$t pwr_width] / 2.0 + $space + $wire}]
        set high [expr {[$t signal_high] - $wire}]
    }
    set row [ulrec::geometry::snap [expr {($low + $high) / 2.0}]]
    if {$row - $landing - ($low + $wire) < $space - 1e-6} {
        error "$failure, and no row of Via1 landings fits between two wires"
    }
    set via_pad [expr {[$t pin_length] / 2.0}]
    set m2_half [expr {[$t pin_width] / 2.0}]
    set m2_space [$t m2_space]
    set step [expr {$via_pad + $m2_space + $m2_half}]
    set drop [ulrec::geometry::snap [expr {$side eq "below" ? $row - $step : $row + $step}]]
    set margin [expr {$via_pad + $m2_space + $m2_half}]

    set pins [dict keys $spans]
    foreach inner $pins {
        lassign [dict get $spans $inner] inner_low inner_high
        foreach outer $pins {
            if {$outer eq $inner} continue
            lassign [dict get $spans $outer] outer_low outer_high
            if {$outer_low > $inner_low - $margin + 1e-6 || $outer_high < $inner_high + $margin - 1e-6} continue
            set rest [dict remove $spans $inner $outer]
            set colours [colour $rest]
            if {[tcl::mathfunc::max {*}[dict values $colours]] > 1} continue
            set places [list [ulrec::geometry::snap $low] [ulrec::geometry::snap $high]]
            set metal2 [dict create $inner [list $row $row] $outer [list $row $drop]]
            return [list $colours $places $metal2]
        }
    }
    error "$failure, and no two inputs nest for Metal2 with the others on two wires"
}

# Drawing, inside Magic

proc ulrec::network::draw {description} {
    set name [dict get $description name]
    set family [dict get $description family]
    set plan [plan $description]
    set place [placement $family]
    set four [dict get $place four]
    set two [dict get $place two]
    set t ulrec::template::get

    ulrec::layout::begin $name [dict get $description sites]
    set width [dict get $plan width]
    set height [$t height]
    set line_y [ulrec::geometry::track_y [$t pwr_track]]
    set line_half [expr {[$t pwr_width] / 2.0}]

    # evaluation strips: one device a gate, the contact pads recorded
    set type [dict get $four type]
    set anchor [dict get $four anchor]
    set dir [dict get $four dir]
    set tallest 0
    foreach gate [dict get $plan gates] {
        lassign $gate pin length gx cx pitch w
        set span [ulrec::stage::span $anchor $dir $w]
        ulrec::layout::mos $type $cx [lindex $span 0] $w pitch $pitch l $length
        set tallest [expr {max($tallest, $w)}]
    }
    set eval_span [ulrec::stage::span $anchor $dir $tallest]
    foreach contact [dict get $plan contacts] {
        lassign $contact net x
        ulrec::stage::pad $net $x $eval_span
    }

    # evaluation drains to the PWR line
    set line_edge [expr {$line_y - $dir * $line_half}]
    foreach contact [dict get $plan contacts] {
        lassign $contact net x
        if {$net eq "PWR"} {
            ulrec::layout::wire PWR $x [ulrec::stage::pad_edge $eval_span $dir] $x $line_edge
        }
    }

    # latch pairs of both halves
    set pitch_latch [dict get $description pitch_latch]
    set l_latch [dict get $description l_latch]
    set l_two [dict get $description l_two]
    set latch_span [ulrec::stage::span $anchor $dir [dict get $description w_latch]]
    set two_span [ulrec::stage::span [dict get $two anchor] [dict get $two dir] [dict get $description w_two]]
    set dir2 [dict get $two dir]
    set source [dict get $four source]
    set latch [single_latch $description $place [dict get $plan latch] $latch_span $two_span]

    # Pads of one net on both sides of a break are joined where both reach
    # and over the end caps of the strap's Via1, since the notches between
    # them would be under M1.b
    set straps [dict get [$t network_straps] $family]
    set strip_row [concat [dict get $plan contacts] [dict get $latch row]]
    foreach this [lrange $strip_row 0 end-1] next [lrange $strip_row 1 end] {
        lassign $this net x
        lassign $next other x_next
        if {$net eq $other && $net in {Y Y_N}} {
            lassign $eval_span low high
            lassign $latch_span latch_low latch_high
            set y [ulrec::geometry::track_y [dict get $straps $net]]
            set cap [expr {[$t pin_width] / 2.0}]
            ulrec::layout::rect m1 $net $x [expr {min(max($low, $latch_low) + 0.07, $y - $cap)}] $x_next \
                [expr {max(min($high, $latch_high) - 0.07, $y + $cap)}]
        }
    }

    # Metal2 straps over the output contacts, and links from them to the
    # latch of the other half
    set y2 [expr {([lindex $two_span 0] + [lindex $two_span 1]) / 2.0}]
    set half_m2 0.105
    set outputs [lsort -real -index 1 [lsearch -all -inline -regexp $strip_row {^Y(_N)? }]]
    set detour [dict get [$t network_detour] $family]
    dict for {net x} [dict get $latch links] {
        set y [ulrec::geometry::track_y [dict get $straps $net]]

        # Contacts of the net in runs that no contact of the other output
        # interrupts.  The strap joins each run on its track, and runs apart
        # on the detour row, away from the other output's strap, whose
        # coupling would otherwise act against the latch.
        set runs {}
        set run {}
        foreach contact $outputs {
            lassign $contact other cx
            if {$other eq $net} {
                lappend run $cx
            } elseif {[llength $run]} {
                lappend runs $run
                set run {}
            }
        }
        if {[llength $run]} { lappend runs $run }

        foreach run $runs {
            foreach cx $run {
                ulrec::layout::via1 $net $cx $y
                strap_landing $name $net $cx $y
            }
            ulrec::layout::rect m2 $net [expr {[lindex $run 0] - 0.145}] [expr {$y - $half_m2}] \
                [expr {[lindex $run end] + 0.145}] [expr {$y + $half_m2}]
        }
        foreach this [lrange $runs 0 end-1] next [lrange $runs 1 end] {
            set from [lindex $this end]
            set to [lindex $next 0]
            foreach cx [list $from $to] {
                ulrec::layout::rect m2 $net [expr {$cx - $half_m2}] [expr {min($y, $detour) - $half_m2}] \
                    [expr {$cx + $half_m2}] [expr {max($y, $detour) + $half_m2}]
            }
            ulrec::layout::rect m2 $net [expr {$from - $half_m2}] [expr {$detour - $half_m2}] \
                [expr {$to + $half_m2}] [expr {$detour + $half_m2}]
        }
        ulrec::layout::via1 $net $x $y2
        set far [expr {$y2 + $dir2 * 0.145}]
        ulrec::layout::rect m2 $net [expr {$x - $half_m2}] [expr {min($y - $half_m2, $far)}] \
            [expr {$x + $half_m2}] [expr {max($y + $half_m2, $far)}]
    }

    ulrec::layout::pwr_line [dict get $latch notches]

    # input gates cross into the other half and end on their wire level,
    # or on the row of Via1 landings of an input joined on Metal2
    set levels [dict get $plan levels]
    set metal2 [dict get $plan metal2]
    set via_pad [expr {[$t pin_length] / 2.0}]
    set via_landings [dict create]
    foreach gate [dict get $plan gates] {
        lassign $gate pin length gx cx pitch w
        set span [ulrec::stage::span $anchor $dir $w]
        set from [expr {$dir > 0 ? [lindex $span 1] : [lindex $span 0]}]
        if {[dict exists $metal2 $pin]} {
            set y [lindex [dict get $metal2 $pin] 0]
        } else {
            set y [dict get $levels $pin]
        }
        set to [expr {$y + $dir * 0.15}]
        ulrec::layout::poly [expr {$gx - $length / 2.0}] [expr {min($from, $to)}] \
            [expr {$gx + $length / 2.0}] [expr {max($from, $to)}]
        ulrec::layout::poly_contact $pin $gx $y
        if {[dict exists $metal2 $pin]} {
            lassign [via_landing $gx [dict get $plan gates] $metal2] x1 x2
            ulrec::layout::rect m1 $pin $x1 [expr {$y - $half_m2}] $x2 [expr {$y + $half_m2}]
            ulrec::layout::via1 $pin $gx $y
            dict lappend via_landings $pin [list $x1 $x2]
        }
    }
    dict for {pin span} [dict get $plan spans] {
        lassign $span low high
        if {[dict exists $metal2 $pin]} {
            lassign [dict get $metal2 $pin] row run
            # the drop from each via takes its end cap beyond the via
            set ends [expr {$run < $row ? [list [expr {$run - $half_m2}] [expr {$row + $via_pad}]] \
                : [list [expr {$row - $via_pad}] [expr {$run + $half_m2}]]}]
            foreach gate [dict get $plan gates] {
                lassign $gate gate_pin - gx
                if {$gate_pin eq $pin && $run != $row} {
                    ulrec::layout::rect m2 $pin [expr {$gx - $half_m2}] [lindex $ends 0] \
                        [expr {$gx + $half_m2}] [lindex $ends 1]
                }
            }
            ulrec::layout::rect m2 $pin [expr {$low - $via_pad}] [expr {$run - $half_m2}] \
                [expr {$high + $via_pad}] [expr {$run + $half_m2}]
        } elseif {$high > $low} {
            ulrec::layout::wire $pin $low [dict get $levels $pin] $high [dict get $levels $pin]
        }
    }

    # pins: input landings on their wires, or on the Via1 landing of a
    # Metal2 input, and output landings on a contact
    set pins [dict create]
    set side [expr {$dir > 0 ? "above" : "below"}]
    dict for {pin span} [dict get $plan spans] {
        lassign $span low high
        if {[dict exists $metal2 $pin]} {
            set row [lindex [dict get $metal2 $pin] 0]
            set found ""
            foreach reach [dict get $via_landings $pin] {
                if {$found ne ""} continue
                catch {
                    set found [input_landing $name $pin {*}$reach $row $side $width $half_m2]
                }
            }
            if {$found eq ""} {
                error "network: $name has no Metal2 column and pin track for the landing of $pin"
            }
            dict set pins $pin $found
        } else {
            dict set pins $pin [input_landing $name $pin [expr {$low - 0.13}] [expr {$high + 0.13}] \
                [dict get $levels $pin] $side $width]
        }
    }
    foreach net {Y Y_N} {
        set y [ulrec::geometry::track_y [dict get $straps $net]]
        set places {}
        foreach contact $strip_row {
            lassign $contact other cx
            if {$other eq $net} {
                lappend places [list [expr {$cx - 0.13}] [expr {$cx + 0.13}] $y]
            }
        }
        dict set pins $net [lindex [landing $name $net $places {upright flat} $width] 0]
    }

    ports $pins [dict get $description inputs] $width
}

# The router lands a Via1 on a pin, so its Metal2 pad, one way round or the
# other, must keep M2.b from the cell's own Metal2 of every other net
proc ulrec::network::via_room {net x y} {
    set long [expr {[ulrec::template::get pin_length] / 2.0}]
    set short [expr {[ulrec::template::get pin_width] / 2.0}]
    foreach {hx hy} [list $long $short $short $long] {
        set clear 1
        foreach shape $ulrec::layout::shapes {
            lassign $shape layer owner x1 y1 x2 y2
            if {$layer ne "Metal2" || $owner eq $net} continue
            set dx [expr {max(0.0, $x1 - ($x + $hx), ($x - $hx) - $x2)}]
            set dy [expr {max(0.0, $y1 - ($y + $hy), ($y - $hy) - $y2)}]
            if {hypot($dx, $dy) < [ulrec::template::get m2_space] - 1e-6} {
                set clear 0
                break
            }
        }
        if {$clear} { return 1 }
    }
    return 0
}

# Via1 landing of a pin: the first Metal2 column that puts a landing of one
# of the given shapes over one of the places {low high y}, by one grid step
# or more, and keeps M1.b from the Metal1 of every other net.  Draws it and
# returns its rectangle and the middle of the place it sits on.
proc ulrec::network::landing {name net places shapes width} {
    set across [ulrec::template::get pin_width]
    set along [ulrec::template::get pin_length]
    set least_overlap [ulrec::template::get grid]
    foreach place $places {
        lassign $place low high y
        foreach column [ulrec::geometry::m2_columns $width] {
            foreach shape $shapes {
                switch -- $shape {
                    upright { set hx [expr {$across / 2.0}]; set hy [expr {$along / 2.0}] }
                    flat { set hx [expr {$along / 2.0}]; set hy [expr {$across / 2.0}] }
                    default { error "network: unknown landing shape '$shape'" }
                }
                set overlap [expr {min($column + $hx, $high) - max($column - $hx, $low)}]
                if {$overlap < $least_overlap - 1e-6} continue
                set rect [list [expr {$column - $hx}] [expr {$y - $hy}] [expr {$column + $hx}] [expr {$y + $hy}]]
                lassign [ulrec::layout::clearance $net $rect] least
                if {$least ne "" && $least < [ulrec::template::get m1_space] - 1e-6} continue
                if {![via_room $net $column $y]} continue
                ulrec::layout::rect m1 $net {*}$rect
                return [list $rect [expr {($low + $high) / 2.0}]]
            }
        }
    }
    error "network: $name has no Metal2 column for the landing of $net"
}

# Latch of one finger a device: contacts Y, source, Y_N in the evaluation
# half and Y, PWR, Y_N in the other, on two shared gate lines.  Returns the
# evaluation half's contacts, the contacts that link the halves on Metal2,
# and the notches of the PWR line.
proc ulrec::network::single_latch {description place positions latch_span two_span} {
    set t ulrec::template::get
    lassign $positions c2 c3 c4
    set four [dict get $place four]
    set two [dict get $place two]
    set pitch [dict get $description pitch_latch]
    set l_latch [dict get $description l_latch]
    set l_two [dict get $description l_two]
    set line_y [ulrec::geometry::track_y [$t pwr_track]]
    set line_half [expr {[$t pwr_width] / 2.0}]
    set dir [dict get $four dir]
    set dir2 [dict get $two dir]
    set source [dict get $four source]

    foreach x [list $c2 $c3] {
        ulrec::layout::mos [dict get $four type] $x [lindex $latch_span 0] [dict get $description w_latch] \
            pitch $pitch l $l_latch
        ulrec::layout::mos [dict get $two type] $x [lindex $two_span 0] [dict get $description w_two] \
            pitch $pitch l $l_two
    }
    foreach {net x} [list Y $c2 $source $c3 Y_N $c4] {
        ulrec::stage::pad $net $x $latch_span
    }
    foreach {net x} [list Y $c2 PWR $c3 Y_N $c4] {
        ulrec::stage::pad $net $x $two_span
    }
    set rail_y [expr {$dir > 0 ? 0.0 : [$t height]}]
    ulrec::layout::wire $source $c3 [ulrec::stage::pad_edge $latch_span [expr {-$dir}]] $c3 $rail_y
    ulrec::layout::wire PWR $c3 [ulrec::stage::pad_edge $two_span [expr {-$dir2}]] $c3 \
        [expr {$line_y + $dir2 * $line_half}]

    # crossovers in the half that makes them; the far one of an NMOS half
    # runs close under the PWR line, which is narrowed there from below
    set notches {}
    if {[dict get $four cross]} {
        set far_span [ulrec::stage::crossover $four $c2 $c4 $pitch $l_latch \
            [list $latch_span $latch_span $latch_span] {Y Y_N}]
        if {$dir > 0 && [dict get $four far] + 0.08 + [$t m1_space] > $line_y - $line_half} {
            lassign $far_span x1 x2
            set notches [list [expr {$x1 - [$t m1_space]}] [expr {$x2 + [$t m1_space]}]]
        }
    } else {
        ulrec::stage::crossover $two $c2 $c4 $pitch $l_two [list $two_span $two_span $two_span] {Y Y_N}
    }

    # gate lines from one strip to the other and on to the cuts
    set end4 [expr {$dir > 0 ? [lindex $latch_span 1] : [lindex $latch_span 0]}]
    foreach {g level} [list [expr {($c2 + $c3) / 2.0}] far [expr {($c3 + $c4) / 2.0}] near] {
        set end2 [expr {$dir2 > 0 ? [lindex $two_span 0] : [lindex $two_span 1]}]
        if {[dict get $two cross]} {
            set end2 [expr {[dict get $two $level] + $dir2 * 0.15}]
        }
        foreach {from to length} [list $end4 $line_y $l_latch $line_y $end2 $l_two] {
            ulrec::layout::poly [expr {$g - $length / 2.0}] [expr {min($from, $to)}] \
                [expr {$g + $length / 2.0}] [expr {max($from, $to)}]
        }
    }
    return [dict create row [list [list Y $c2] [list $source $c3] [list Y_N $c4]] \
        links [list Y $c2 Y_N $c4] notches $notches]
}

# Metal1 end caps of a strap's Via1 on a contact, whose pad may end within
# 0.05 of it: sideways, or up and down where sideways comes too near
# another net
proc ulrec::network::strap_landing {name net x y} {
    set long [expr {[ulrec::template::get pin_length] / 2.0}]
    set short [expr {[ulrec::template::get pin_width] / 2.0}]
    foreach {hx hy} [list $long $short $short $long] {
        set rect [list [expr {$x - $hx}] [expr {$y - $hy}] [expr {$x + $hx}] [expr {$y + $hy}]]
        lassign [ulrec::layout::clearance $net $rect] least
        if {$least eq "" || $least >= [ulrec::template::get m1_space] - 1e-6} {
            ulrec::layout::rect m1 $net {*}$rect
            return $rect
        }
    }
    error "network: $name has no room for the end caps of the $net strap's Via1 at $x"
}

# Via1 landing of a gate joined on Metal2, as long as the Metal1 minimum
# area asks, grown away from the nearest other landing of the row
proc ulrec::network::via_landing {gx gates metal2} {
    set t ulrec::template::get
    set base [expr {[$t pin_length] / 2.0}]
    set long [ulrec::geometry::snap [expr {max(2 * $base, [$t m1_min_area] / [$t pin_width])}]]
    set extra [expr {$long - 2 * $base}]
    set nearest ""
    foreach gate $gates {
        lassign $gate pin - x
        if {![dict exists $metal2 $pin] || abs($x - $gx) < 1e-6} continue
        if {$nearest eq "" || abs($x - $gx) < abs($nearest - $gx)} { set nearest $x }
    }
    if {$nearest ne "" && $nearest < $gx} {
        return [list [expr {$gx - $base}] [expr {$gx + $base + $extra}]]
    }
    return [list [expr {$gx - $base - $extra}] [expr {$gx + $base}]]
}

# Pin of an input wire: a Via1 landing where a Metal2 column crosses a pin
# track of the half, over at least half a wire's width of its reach, on
# the wire itself or on a stub across it (thick is half the height of the
# metal it leaves), nearest track first, keeping M1.b from every other net
proc ulrec::network::input_landing {name net low high level side width {thick ""}} {
    set t ulrec::template::get
    set line_y [ulrec::geometry::track_y [$t pwr_track]]
    set hx [expr {[$t pin_length] / 2.0}]
    set hy [expr {[$t pin_width] / 2.0}]
    set half [expr {[$t wire_width] / 2.0}]
    if {$thick eq ""} { set thick $half }
    set tracks {}
    foreach track [$t signal_tracks] {
        set y [ulrec::geometry::track_y $track]
        if {($side eq "above") == ($y > $line_y)} {
            lappend tracks [list [expr {abs($y - $level)}] $y]
        }
    }
    foreach entry [lsort -real -index 0 $tracks] {
        set y [lindex $entry 1]
        foreach column [ulrec::geometry::m2_columns $width] {
            if {$column - $hx > $high - $half + 1e-6 || $column + $hx < $low + $half - 1e-6} continue
            set rects [list [list [expr {$column - $hx}] [expr {$y - $hy}] [expr {$column + $hx}] [expr {$y + $hy}]]]
            if {abs($y - $level) > $hy + $half - 1e-6} {
                # as wide as the landing, so that no notch is left between
                # the landing and the wire
                lappend rects [list [expr {$column - $hx}] [expr {min($y, $level - $thick)}] \
                    [expr {$column + $hx}] [expr {max($y, $level + $thick)}]]
            }
            set clear [via_room $net $column $y]
            foreach rect $rects {
                lassign [ulrec::layout::clearance $net $rect] least
                if {$least ne "" && $least < [$t m1_space] - 1e-6} { set clear 0 }
            }
            if {!$clear} continue
            foreach rect $rects {
                ulrec::layout::rect m1 $net {*}$rect
            }
            return [lindex $rects 0]
        }
    }
    error "network: $name has no Metal2 column and pin track for the landing of $net"
}

# Ports in the order of the schematic: the input rails, PWR, the outputs, the rails
proc ulrec::network::ports {pins inputs width} {
    set line_y [ulrec::geometry::track_y [ulrec::template::get pwr_track]]
    set line_half [expr {[ulrec::template::get pwr_width] / 2.0}]
    set height [ulrec::template::get height]
    set rail [expr {[ulrec::template::get rail_width] / 2.0}]
    foreach pin [rails $inputs] {
        ulrec::layout::pin $pin {*}[dict get $pins $pin] input signal
    }
    ulrec::layout::pin PWR 0 [expr {$line_y - $line_half}] $width [expr {$line_y + $line_half}] input clock
    ulrec::layout::pin Y {*}[dict get $pins Y] output signal
    ulrec::layout::pin Y_N {*}[dict get $pins Y_N] output signal
    ulrec::layout::pin VDD 0 [expr {$height - $rail}] $width [expr {$height + $rail}] inout power
    ulrec::layout::pin VSS 0 [expr {-$rail}] $width $rail inout ground
}
