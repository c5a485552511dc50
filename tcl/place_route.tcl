# Places and routes one block of blocks/ in OpenROAD.
# Called as: openroad -exit -no_init tcl/place_route.tcl with ULREC_BLOCK
# naming the block and ULREC_BUILD the build folder; ULREC_LEF may name the
# cell LEF and ULREC_BLOCKS the folder of blocks.

proc fail {message} {
    foreach line [split $message \n] {
        puts stderr "place_route: $line"
    }
    exit 1
}

proc need_file {path what} {
    if {![file isfile $path]} {
        fail "no $what at $path"
    }
    return $path
}

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require ulrec

foreach name {ULREC_BLOCK ULREC_BUILD FLOW_HOME} {
    if {![info exists env($name)]} {
        fail "$name is not set"
    }
}
set name $env(ULREC_BLOCK)
set folder [file join [expr {[info exists env(ULREC_BLOCKS)] ? $env(ULREC_BLOCKS) : [file join $root blocks]}] $name]
set out [file join $env(ULREC_BUILD) block $name]
set tech_lef [need_file [file join $env(FLOW_HOME) platforms ihp-sg13g2 lef sg13g2_tech.lef] "technology LEF"]
set cell_lef [need_file [expr {[info exists env(ULREC_LEF)] ? $env(ULREC_LEF) : [file join $root lef ulrec.lef]}] "cell LEF"]
set netlist [need_file [file join $folder $name.v] "netlist"]
source [need_file [file join $folder block.tcl] "floorplan"]
foreach key {rows sites margin_x margin_y columns} {
    if {![dict exists $block $key]} {
        fail "[file join $folder block.tcl] has no '$key'"
    }
}
file mkdir $out
set start [clock milliseconds]

proc t {key} { return [ulrec::template::get $key] }

# design
read_lef $tech_lef
read_lef $cell_lef
read_verilog $netlist
link_design $name
set db [ord::get_db]
set tech [$db getTech]
set top [[$db getChip] getBlock]
set units [$top getDbUnitsPerMicron]
proc um {value} { return [expr {double($value) / $::units}] }
proc dbu {value} { return [expr {int(round($value * $::units))}] }

# load rule, on the netlist as read
set instances {}
foreach inst [$top getInsts] {
    set pins {}
    foreach pin [$inst getITerms] {
        set net [$pin getNet]
        dict set pins [[$pin getMTerm] getName] [expr {$net eq "NULL" ? "" : [$net getName]}]
    }
    lappend instances [list [$inst getName] [[$inst getMaster] getName] $pins]
}
set ports [lmap term [$top getBTerms] {[$term getNet] getName}]
if {[catch {
    set roles [ulrec::load::roles [file join $root cells] [lmap entry $instances {lindex $entry 1}]]
    dict for {cell role} $roles {
        ulrec::load::check_pins $cell $role [lmap pin [[$db findMaster $cell] getMTerms] {$pin getName}]
    }
    set broken [concat [ulrec::load::check $instances $ports $roles] \
        [ulrec::load::check_inputs $instances $roles]]
} message]} {
    fail $message
}
if {[llength $broken]} {
    fail [join $broken \n]
}

# floorplan: whole sites and Metal1 tracks from the die origin
set rows [dict get $block rows]
if {[catch {
    ulrec::block::check_row_count $rows
    ulrec::block::check_margins [dict get $block margin_x] [dict get $block margin_y]
} message]} {
    fail $message
}
set site_w [t site_width]
set height [t height]
set core_x [dict get $block margin_x]
set core_y [dict get $block margin_y]
set core_w [expr {[dict get $block sites] * $site_w}]
set core_h [expr {$rows * $height}]
set die_w [expr {$core_w + 2 * $core_x}]
set die_h [expr {$core_h + 2 * $core_y}]
initialize_floorplan -site CoreSite -die_area [list 0 0 $die_w $die_h] \
    -core_area [list $core_x $core_y [expr {$core_x + $core_w}] [expr {$core_y + $core_h}]]
set rows_made [$top getRows]
if {[llength $rows_made] != $rows} {
    fail "the floorplan has [llength $rows_made] rows, not $rows"
}
set row_of {}
foreach row $rows_made {
    if {abs([um [[$row getBBox] xMin]] - $core_x) > 1e-6} {
        fail "OpenROAD moved the core from x = $core_x to [um [[$row getBBox] xMin]]"
    }
    set index [expr {int(round(([um [[$row getBBox] yMin]] - $core_y) / $height))}]
    dict set row_of $index $row
}
make_tracks Metal1 -x_offset 0 -x_pitch $site_w -y_offset 0 -y_pitch [t m1_pitch]
make_tracks Metal2 -x_offset 0 -x_pitch [t m2_pitch] -y_offset 0 -y_pitch [t m1_pitch]
make_tracks Metal3 -x_offset 0 -x_pitch [t m2_pitch] -y_offset 0 -y_pitch [t m1_pitch]
make_tracks Metal4 -x_offset 0 -x_pitch [t m2_pitch] -y_offset 0 -y_pitch [t m1_pitch]
make_tracks Metal5 -x_offset 0 -x_pitch [t m2_pitch] -y_offset 0 -y_pitch [t m1_pitch]

# supply and power clock nets
foreach {net type} {VDD POWER VSS GROUND} {
    if {[$top findNet $net] eq "NULL"} {
        odb::dbNet_create $top $net
    }
    set handle [$top findNet $net]
    $handle setSpecial
    $handle setSigType $type
}
set phases [t phases]
for {set phase 0} {$phase < $phases} {incr phase} {
    set net [$top findNet [ulrec::block::net_of_phase $phase]]
    if {$net eq "NULL"} {
        fail "$name has no port [ulrec::block::net_of_phase $phase]"
    }
    $net setSpecial
    $net setSigType POWER
    set term [$top findBTerm [$net getName]]
    $term setSpecial
    $term setSigType POWER
}
add_global_connection -net VDD -pin_pattern {^VDD$} -power
add_global_connection -net VSS -pin_pattern {^VSS$} -ground

proc row_net {index} {
    return [$::top findNet [ulrec::block::net_of_phase [ulrec::block::row_phase $index]]]
}

proc row_index {inst} {
    set y [um [lindex [$inst getLocation] 1]]
    return [expr {int(round(($y - $::core_y) / $::height))}]
}

proc put {inst index x_um status} {
    set row [dict get $::row_of $index]
    $inst setOrient [$row getOrient]
    $inst setLocation [dbu $x_um] [[$row getBBox] yMin]
    $inst setPlacementStatus $status
}

# taps at fixed columns, the same in every row
set tap [$db findMaster ulrec_tap_1]
if {$tap eq "NULL"} {
    fail "$cell_lef has no ulrec_tap_1"
}
set tap_sites [expr {int(round([um [$tap getWidth]] / $site_w))}]
if {[catch {ulrec::block::tap_sites [dict get $block sites] $tap_sites [ulrec::block::tap_limit]} taps]} {
    fail $taps
}
foreach inst [$top getInsts] {
    if {[string match tap_* [$inst getName]]} {
        fail "[$inst getName]: names starting with tap_ are kept for the script's own taps"
    }
}
set tap_x {}
set own_taps {}
for {set index 0} {$index < $rows} {incr index} {
    foreach site $taps {
        set inst [odb::dbInst_create $top $tap tap_${index}_$site]
        lappend own_taps $inst
        put $inst $index [expr {$core_x + $site * $site_w}] FIRM
        [$inst findITerm PWR] connect [row_net $index]
    }
}
global_connect
foreach site $taps {
    lappend tap_x [expr {$core_x + ($site + $tap_sites / 2.0) * $site_w}]
}

# Every logic instance goes on the row of the phase on its PWR pin, in its
# chain's column as far as the row allows
set columns [dict get $block columns]
set column_w [expr {double([dict get $block sites]) / [llength [lsort -unique [dict values $columns]]]}]
set wanted {}
foreach inst [$top getInsts] {
    if {$inst in $own_taps} { continue }
    set pin [$inst findITerm PWR]
    if {$pin eq "NULL" || [$pin getNet] eq "NULL"} {
        fail "[$inst getName] has no net on its PWR pin"
    }
    if {[catch {ulrec::block::phase_of_net [[$pin getNet] getName]} phase]} {
        fail "[$inst getName]: $phase"
    }
    set chain [lindex [split [$inst getName] _] 0]
    if {![dict exists $columns $chain]} {
        fail "[$inst getName] belongs to no column of [file join $folder block.tcl]"
    }
    set width [expr {int(round([um [[$inst getMaster] getWidth]] / $site_w))}]
    set target [expr {([dict get $columns $chain] + 0.5) * $column_w - $width / 2.0}]
    dict lappend wanted [lindex [ulrec::block::rows_of_phase $phase $rows] 0] \
        [list [$inst getName] $width $target]
}
dict for {index cells} $wanted {
    if {[catch {ulrec::block::pack_row [dict get $block sites] $taps $tap_sites $cells} sites]} {
        fail "row $index: $sites"
    }
    foreach entry $sites {
        lassign $entry inst site
        put [$top findInst $inst] $index [expr {$core_x + $site * $site_w}] PLACED
    }
}
global_connect
check_placement

# VDD and VSS: rails over the rows, joined by stripes up the first taps
set_voltage_domain -name CORE -power VDD -ground VSS
define_pdn_grid -name rails -voltage_domains CORE
add_pdn_stripe -grid rails -layer Metal1 -width [t rail_width] -followpins
pdngen

# net of the rail along the bottom of row k, or along the top of the last row
proc rail_net {k} {
    set last [expr {$k == $::rows}]
    set orient [[dict get $::row_of [expr {$last ? $k - 1 : $k}]] getOrient]
    set low [expr {$orient eq "R0" ? "VSS" : "VDD"}]
    if {!$last} { return $low }
    return [expr {$low eq "VSS" ? "VDD" : "VSS"}]
}

set supply_layer [$tech findLayer [t supply_layer]]
set supply_via [$tech findVia [t supply_via]]
set half [expr {[t supply_width] / 2.0}]
foreach {net dx} [t supply_x] {
    set handle [$top findNet $net]
    set wire [odb::dbSWire_create $handle ROUTED]
    set x [expr {$core_x + [lindex $taps 0] * $site_w + $dx}]
    odb::dbSBox_create $wire $supply_layer [dbu [expr {$x - $half}]] 0 [dbu [expr {$x + $half}]] [dbu $die_h] STRIPE
    # a via on every rail of the net
    for {set rail 0} {$rail <= $rows} {incr rail} {
        if {[rail_net $rail] eq $net} {
            odb::dbSBox_create $wire $supply_via [dbu $x] [dbu [expr {$core_y + $rail * $height}]] STRIPE
        }
    }
    set term [$top findBTerm $net]
    if {$term eq "NULL"} {
        set term [odb::dbBTerm_create $handle $net]
    }
    $term setIoType INOUT
    $term setSigType [$handle getSigType]
    $term setSpecial
    set pin [odb::dbBPin_create $term]
    odb::dbBox_create $pin $supply_layer [dbu [expr {$x - $half}]] 0 [dbu [expr {$x + $half}]] [dbu [expr {2 * $half}]]
    $pin setPlacementStatus FIRM
}

# PWR: a strap over each row's line, a via stack at each tap, and the
# phase's pin where the strap meets the left edge
set strap_layer [$tech findLayer [t strap_layer]]
set half [expr {[t strap_width] / 2.0}]
set strap_y {}
for {set index 0} {$index < $rows} {incr index} {
    set row [dict get $row_of $index]
    set net [row_net $index]
    set y [expr {[um [[$row getBBox] yMin]] + [ulrec::block::pwr_offset [$row getOrient]]}]
    lappend strap_y $y
    set wire [odb::dbSWire_create $net ROUTED]
    odb::dbSBox_create $wire $strap_layer 0 [dbu [expr {$y - $half}]] \
        [dbu [expr {$core_x + $core_w}]] [dbu [expr {$y + $half}]] STRIPE
    foreach x $tap_x {
        foreach via [t strap_stack] {
            set handle [$tech findVia $via]
            if {$handle eq "NULL"} {
                fail "$tech_lef has no via $via"
            }
            odb::dbSBox_create $wire $handle [dbu $x] [dbu $y] STRIPE
        }
    }
    set term [$top findBTerm [$net getName]]
    set pin [odb::dbBPin_create $term]
    odb::dbBox_create $pin $strap_layer 0 [dbu [expr {$y - $half}]] [dbu [expr {2 * $half}]] [dbu [expr {$y + $half}]]
    $pin setPlacementStatus FIRM
}

# signal pins on the left and right edges, clear of the supply pins at the
# bottom and of the straps and their via stacks
lassign [t pin_layers] across along
set keep_out [list -exclude top:* -exclude bottom:*]
foreach y $strap_y {
    set span [expr {[t strap_width] / 2.0 + [t m1_pitch]}]
    foreach edge {left right} {
        lappend keep_out -exclude [format "%s:%.2f-%.2f" $edge [expr {$y - $span}] [expr {$y + $span}]]
    }
}
place_pins -hor_layers $across -ver_layers $along {*}$keep_out

proc check_phases {} {
    set placed {}
    foreach inst [$::top getInsts] {
        set pin [$inst findITerm PWR]
        set net [expr {$pin eq "NULL" || [$pin getNet] eq "NULL" ? "" : [[$pin getNet] getName]}]
        lappend placed [list [$inst getName] $net [row_index $inst]]
    }
    if {[catch {ulrec::block::check_rows $placed} message]} {
        fail $message
    }
    return [llength $placed]
}
check_phases

# fill, joined to the PWR line of its row
filler_placement {ulrec_fill_4 ulrec_fill_2 ulrec_fill_1}
foreach inst [$top getInsts] {
    set pin [$inst findITerm PWR]
    if {$pin ne "NULL" && [$pin getNet] eq "NULL"} {
        $pin connect [row_net [row_index $inst]]
    }
}
global_connect
set placed [check_phases]

# a block that shows the library must use every cell of it
if {[dict exists $block every_cell] && [dict get $block every_cell]} {
    set used [lsort -unique [lmap inst [$top getInsts] {[$inst getMaster] getName}]]
    set missing {}
    foreach cell [ulrec::library::names] {
        if {$cell ni $used} { lappend missing $cell }
    }
    if {[llength $missing]} {
        fail "the block uses no [join $missing {, }]"
    }
}

# routes
set_routing_layers -signal [t signal_layers]
set_thread_count 2
global_route
detailed_route -output_drc [file join $out route_drc.rpt] -verbose 0
proc read_text {path} {
    set in [open $path]
    set text [read $in]
    close $in
    return $text
}
if {[catch {ulrec::block::route_violations [read_text [file join $out route_drc.rpt]]} violations]} {
    fail $violations
}
if {$violations} {
    fail "the router left $violations violations, see [file join $out route_drc.rpt]"
}

write_db [file join $out $name.odb]
write_def [file join $out $name.def]
write_verilog [file join $out $name.v]

# figures for the closing report
set area 0.0
foreach inst [$top getInsts] {
    set master [$inst getMaster]
    if {[string match ulrec_fill_* [$master getName]]} { continue }
    set area [expr {$area + [um [$master getWidth]] * [um [$master getHeight]]}]
}
set lengths [file join $out wire_length.csv]
report_wire_length -net * -detailed_route -file $lengths
if {[catch {ulrec::block::wire_length [read_text $lengths]} length]} {
    fail $length
}

# PWR resistance from each pin to the farthest cell of its row, from the
# technology LEF's sheet and cut resistances
set stack_r 0.0
foreach via [t strap_stack] {
    set stack_r [expr {$stack_r + [[$tech findVia $via] getResistance]}]
}
set sheet [dict create strap_rsq [$strap_layer getResistance] strap_width [t strap_width] \
    line_rsq [[$tech findLayer Metal1] getResistance] line_width [t pwr_width] \
    stack_r $stack_r]
set resistance {}
for {set index 0} {$index < $rows} {incr index} {
    set cells {}
    foreach inst [$top getInsts] {
        if {[row_index $inst] != $index
                || [string match ulrec_fill_* [[$inst getMaster] getName]]} { continue }
        lassign [$inst getLocation] x
        lappend cells [list [$inst getName] [expr {[um $x] + [um [[$inst getMaster] getWidth]] / 2.0}]]
    }
    lappend resistance [row_net $index] [ulrec::block::pwr_resistance $cells $tap_x 0.0 $sheet]
}

set report [open [file join $out $name.txt] w]
puts $report [format "die          %.2f x %.2f um" $die_w $die_h]
puts $report [format "core         %.2f x %.2f um, %d rows" $core_w $core_h $rows]
puts $report [format "instances    %d, taps at sites %s" $placed $taps]
puts $report [format "utilisation  %.1f %% (cells other than fill over the core)" [expr {100.0 * $area / ($core_w * $core_h)}]]
puts $report [format "wire length  %.1f um" $length]
puts $report [format "violations   %d" $violations]
foreach {net worst} $resistance {
    puts $report [format "%-12s %.1f ohm to %s" [$net getName] [lindex $worst 1] [lindex $worst 0]]
}
puts $report [format "wall time    %.1f s" [expr {([clock milliseconds] - $start) / 1000.0}]]
close $report
puts [read_text [file join $out $name.txt]]
