# Row, tap and strap arithmetic of the placement script, and the script's
# refusals of missing or wrong inputs

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]

proc place_route {block args} {
    set status 0
    if {[catch {exec env ULREC_BLOCK=$block ULREC_BUILD=[file join $::root build test] {*}$args \
            openroad -exit -no_init [file join $::root tcl place_route.tcl] </dev/null 2>@1} output options]} {
        set status [lindex [dict get $options -errorcode] 2]
    }
    return [list $status [lsearch -inline -all [split $output \n] {place_route: *}]]
}

test block-1 {a power clock net gives its phase} -body {
    ulrec::block::phase_of_net PWR3
} -result 3

test block-1b {a phase names its power clock net, and a phase past the last fails} -body {
    list [ulrec::block::net_of_phase 2] [catch {ulrec::block::net_of_phase 4} a] $a
} -result {PWR2 1 {block: '4' is no phase (0 to 3)}}

test block-2 {a phase past the last and a supply are no power clock nets} -body {
    list [catch {ulrec::block::phase_of_net PWR4} a] $a [catch {ulrec::block::phase_of_net VDD} b] $b
} -result {1 {block: 'PWR4' is no power clock net (PWR0 to PWR3)} 1 {block: 'VDD' is no power clock net (PWR0 to PWR3)}}

test block-3 {rows take the phases in order from the bottom} -body {
    list [ulrec::block::rows_of_phase 1 8] [ulrec::block::row_phase 6]
} -result {{1 5} 2}

test block-3b {a block has exactly one row per phase} -body {
    list [ulrec::block::check_row_count 4] [catch {ulrec::block::check_row_count 8} a] $a \
        [catch {ulrec::block::check_row_count 3} b] $b
} -result {4 1 {block: 8 rows; a block has one row per phase, 4} 1 {block: 3 rows; a block has one row per phase, 4}}

test block-3c {margins of whole sites and rows pass, others fail} -body {
    list [ulrec::block::check_margins 1.92 3.78] \
        [catch {ulrec::block::check_margins 2.0 3.78} a] $a \
        [catch {ulrec::block::check_margins 1.92 2.0} b] $b \
        [catch {ulrec::block::check_margins 0 3.78} c] $c \
        [catch {ulrec::block::check_margins 1.92 3.78um} d] $d
} -result {{1.92 3.78} 1 {block: margin '2.0' is no positive multiple of the site width 0.48} 1 {block: margin '2.0' is no positive multiple of the row height 3.78} 1 {block: margin '0' is no positive multiple of the site width 0.48} 1 {block: margin '3.78um' is no positive multiple of the row height 3.78}}

test block-4 {instances on the rows of their phases pass} -body {
    ulrec::block::check_rows {{pfal_1 PWR1 1} {pfal_4 PWR0 0} {ipfal_2 PWR0 4}}
} -result 3

test block-5 {an instance on a row of another phase is refused} -body {
    ulrec::block::check_rows {{pfal_1 PWR1 1} {pfal_2 PWR2 3}}
} -returnCodes error -result {block: pfal_2 of phase 2 (PWR2) sits on row 3 of phase 3}

test block-6 {an instance with nothing on its PWR pin is refused} -body {
    ulrec::block::check_rows {{fill_1 {} 0}}
} -returnCodes error -result {block: fill_1 has no net on its PWR pin}

test block-7 {a garbled placement entry is refused} -body {
    ulrec::block::check_rows {{pfal_1 PWR1}}
} -returnCodes error -result {block: placement entry 'pfal_1 PWR1' is not {instance net row}}

test block-8 {the via stacks set the tap limit, in either order} -body {
    list [ulrec::block::tap_limit 38 20] [ulrec::block::tap_limit 20 38] [ulrec::block::tap_limit]
} -result {20 20 20.0}

test block-9 {a garbled tap limit is refused} -body {
    ulrec::block::tap_limit 38 20um
} -returnCodes error -result {block: tap limit '20um' is not a positive distance}

test block-10 {end taps 19.68 um apart need none between them} -body {
    ulrec::block::tap_sites 44 3 20.0
} -result {0 41}

test block-11 {end taps 20.16 um apart need one between them} -body {
    ulrec::block::tap_sites 45 3 20.0
} -result {0 21 42}

test block-12 {at the latch-up limit: 37.92 um needs no middle tap, 38.40 um one} -body {
    list [ulrec::block::tap_sites 82 3 38.0] [ulrec::block::tap_sites 83 3 38.0]
} -result {{0 79} {0 40 80}}

test block-13 {a row too short for two taps and a garbled width are refused} -body {
    list [catch {ulrec::block::tap_sites 5 3 20.0} a] $a [catch {ulrec::block::tap_sites 4x 3 20.0} b] $b
} -result {1 {block: a row of 5 sites holds no two taps of 3} 1 {block: '4x' is not a whole number of sites}}

test block-14 {the widest gap is found whichever side it lies on} -body {
    list [ulrec::block::check_tap_gaps {0 10 30} 3 20.0] [ulrec::block::check_tap_gaps {30 20 0} 3 20.0]
} -result {9.6 9.6}

test block-15 {a gap just past the limit is refused} -body {
    ulrec::block::check_tap_gaps {0 42} 3 20.0
} -returnCodes error -result {block: taps 20.16 um apart, more than 20.00}

test block-16 {overlapping taps are refused} -body {
    ulrec::block::check_tap_gaps {0 2} 3 20.0
} -returnCodes error -result {block: taps at sites 0 and 2 overlap}

test block-17 {cells go to their targets in the order of the targets, past the taps} -body {
    list [ulrec::block::pack_row 64 {0 30 61} 3 {{a 9 20} {b 9 22} {d 9 50}}] \
        [ulrec::block::pack_row 64 {0 30 61} 3 {{d 9 50} {b 9 22} {a 9 20}}]
} -result {{{a 20} {b 33} {d 50}} {{a 20} {b 33} {d 50}}}

test block-18 {a row that overflows from its targets is packed from the left} -body {
    ulrec::block::pack_row 20 {0 17} 3 {{a 5 12} {b 9 12}}
} -result {{a 3} {b 8}}

test block-19 {a row whose cells do not fit is refused} -body {
    ulrec::block::pack_row 20 {0 17} 3 {{a 9 10} {b 6 10}}
} -returnCodes error -result {block: the cells of a row do not fit between its taps in 20 sites}

test block-20 {a garbled cell width is refused} -body {
    ulrec::block::pack_row 20 {0 17} 3 {{a 1.5 10}}
} -returnCodes error -result {block: a is '1.5' sites wide}

test block-21 {the PWR line of a flipped row lies mirrored} -body {
    list [ulrec::block::pwr_offset R0] [ulrec::block::pwr_offset MX]
} -result {1.680 2.100}

test block-22 {an unknown row orientation is refused} -body {
    ulrec::block::pwr_offset R90
} -returnCodes error -result {block: row orientation 'R90' is not R0, MX, MY or R180}

# worked through: 12 um of a 1 um strap at 0.1 ohm, a stack of 80 ohm and 2 um of
# a 0.26 um line at 0.135 ohm: 1.2 + 80 + 1.0385 ohm
set sheet {strap_rsq 0.1 strap_width 1.0 line_rsq 0.135 line_width 0.26 stack_r 80.0}

test block-23 {the PWR resistance follows the strap, the nearest stack and the line} -body {
    format %.4f [lindex [ulrec::block::pwr_resistance {{a 10.0}} {2.0 12.0} 0.0 $sheet] 1]
} -result 82.2385

test block-23b {the least path is taken, not the one through the nearest stack} -body {
    format %.4f [lindex [ulrec::block::pwr_resistance {{a 5.2}} {0.0 10.0} 0.0 $sheet] 1]
} -result 82.7000

test block-24 {the farthest cell is found in either order} -body {
    list [lindex [ulrec::block::pwr_resistance {{a 10.0} {b 7.0}} {2.0 12.0} 0.0 $sheet] 0] \
        [lindex [ulrec::block::pwr_resistance {{b 7.0} {a 10.0}} {2.0 12.0} 0.0 $sheet] 0]
} -result {b b}

test block-25 {a missing sheet figure, a garbled place and a row with no stack fail} -body {
    list [catch {ulrec::block::pwr_resistance {{a 1.0}} {2.0} 0.0 [dict remove $sheet stack_r]} a] $a \
        [catch {ulrec::block::pwr_resistance {{a 1.0um}} {2.0} 0.0 $sheet} b] $b \
        [catch {ulrec::block::pwr_resistance {{a 1.0}} {} 0.0 $sheet} c] $c
} -result {1 {block: no number for 'stack_r' in the PWR resistance} 1 {block: a is at '1.0um'} 1 {block: a row has no via stack}}

test block-26 {a missing cell LEF stops the script with a message} -body {
    place_route showcase ULREC_LEF=[file join $cases no_such.lef]
} -match glob -result {1 {{place_route: no cell LEF at *no_such.lef}}}

test block-27 {a block with no netlist stops the script with a message} -body {
    place_route nokit_block ULREC_BLOCKS=$cases
} -match glob -result {1 {{place_route: no netlist at *nokit_block.v}}}

test block-28 {a stage whose PWR pin is on no power clock net stops the script} -body {
    place_route wrongphase ULREC_BLOCKS=[file join $cases blocks]
} -result {1 {{place_route: pfal_1: block: 'VDD' is no power clock net (PWR0 to PWR3)}}}

test block-29 {the streaming script fails on a missing DEF} -body {
    set status [catch {exec $::env(PYTHON_EXE) [file join $root scripts stream_block.py] \
        [file join $cases no_such.def] [file join $root build test x.gds] [file join $root build test x.png] \
        [file join $root lef ulrec.lef] [file join $root lef ulrec.lef] [file join $cases no_such.gds] 2>@1} output]
    list $status [lsearch -inline [split $output \n] {stream_block: *}]
} -match glob -result {1 {stream_block: no file *no_such.def}}

test block-30 {an empty router report holds no violation} -body {
    ulrec::block::route_violations "\n"
} -result 0

test block-31 {each violation of the router's report is counted} -body {
    ulrec::block::route_violations "violation type: Short\n\tsrcs: a b\nviolation type: Metal Spacing\n\tsrcs: c\n"
} -result 2

test block-32 {a router report that names no violation and is not empty fails} -body {
    ulrec::block::route_violations "bbox = ( 1, 2 ) - ( 3, 4 ) on Layer Metal2\n"
} -returnCodes error -result {block: the router's report names no violation but is not empty}

test block-33 {the wire length report adds up} -body {
    ulrec::block::wire_length "tool net total_wl #pins \ndrt: a 1.5 2\ndrt: b 2.25 3\n"
} -result 3.75

test block-34 {a garbled, headless or empty wire length report fails} -body {
    list [catch {ulrec::block::wire_length "tool net total_wl #pins \ndrt: a 1.5um 2\n"} a] $a \
        [catch {ulrec::block::wire_length "drt: a 1.5 2\n"} b] $b \
        [catch {ulrec::block::wire_length "tool net total_wl #pins \n"} c] $c
} -result {1 {block: unreadable line in the wire length report: drt: a 1.5um 2} 1 {block: the wire length report has no header} 1 {block: the wire length report names no net}}

proc netlist_source {path} {
    set in [open $path]
    set text [read $in]
    close $in
    return $text
}

# Instances and port nets of a flat netlist of named connections, as the
# load rule takes them
proc netlist {name} {
    set path [file join $::cases blocks $name $name.v]
    return [parse_netlist [netlist_source $path] $path]
}

proc parse_netlist {text path} {
    regsub -all {//[^\n]*} $text {} text
    if {![regexp {module\s+\w+\s*\(([^)]*)\)} $text -> header]} {
        error "no module header in $path"
    }
    set instances {}
    foreach {- cell instance body} [regexp -all -inline {(\w+)\s+(\w+)\s*\(\s*(\.[^;]*)\)\s*;} $text] {
        set pins {}
        foreach {- pin net} [regexp -all -inline {\.(\w+)\s*\(\s*([^)\s]*)\s*\)} $body] {
            dict set pins $pin $net
        }
        lappend instances [list $instance $cell $pins]
    }
    return [list $instances [regexp -all -inline {\w+} $header]]
}

proc load_check {name} {
    lassign [netlist $name] instances ports
    set roles [ulrec::load::roles [file join $::root cells] [lmap entry $instances {lindex $entry 1}]]
    ulrec::load::check $instances $ports $roles
}

set schematics [file join $cases schematics]

test load-1 {each inverter's evaluation devices make A and A_N its top pins} -body {
    lmap family {pfal ipfal mpfal} {
        dict get [ulrec::load::role [ulrec::load::read_schematic [file join $root cells ulrec_${family}_inv_1.spice]]] top
    }
} -result {{A A_N} {A A_N} {A A_N}}

test load-2 {the inverters' outputs are Y and Y_N, their inputs A and A_N} -body {
    set role [ulrec::load::role [ulrec::load::read_schematic [file join $root cells ulrec_ipfal_inv_1.spice]]]
    list [dict get $role inputs] [dict get $role outputs]
} -result {{A A_N} {Y Y_N}}

test load-3 {ties, taps and fill carry PWR past their devices and are not adiabatic} -body {
    dict map {cell role} [ulrec::load::roles [file join $root cells] \
            {ulrec_tiehi_1 ulrec_tielo_1 ulrec_tap_1 ulrec_fill_1}] {dict get $role adiabatic}
} -result {ulrec_fill_1 0 ulrec_tap_1 0 ulrec_tiehi_1 0 ulrec_tielo_1 0}

test load-4 {continuation lines are joined, and PWR on a source counts as on a drain} -body {
    dict get [ulrec::load::role [ulrec::load::read_schematic [file join $schematics ulrec_split_inv_1.spice]]] top
} -result {A A_N}

test load-5 {a missing schematic fails} -body {
    ulrec::load::roles $schematics ulrec_none_inv_1
} -returnCodes error -match glob -result {load: no schematic of ulrec_none_inv_1 at *ulrec_none_inv_1.spice}

test load-6 {a device with a terminal missing fails} -body {
    ulrec::load::read_schematic [file join $schematics ulrec_short_inv_1.spice]
} -returnCodes error -match glob -result {load: *ulrec_short_inv_1.spice line 4 is no four-terminal MOS device: XN3 PWR A_N Y sg13_lv_nmos *}

test load-7 {a subcircuit with no .ends, or of another cell, fails} -body {
    list [catch {ulrec::load::read_schematic [file join $schematics ulrec_open_inv_1.spice]} a] [string match {load: *ulrec_open_inv_1.spice has no complete .subckt ulrec_open_inv_1 ... .ends} $a] \
        [catch {ulrec::load::read_schematic [file join $schematics ulrec_other_inv_1.spice]} b] [string match {load: *ulrec_other_inv_1.spice holds ulrec_pfal_inv_1, not ulrec_other_inv_1} $b]
} -result {1 1 1 1}

test load-8 {a cell with devices on PWR but no input at the PWR end fails} -body {
    ulrec::load::roles $schematics ulrec_latch_1
} -returnCodes error -result {load: ulrec_latch_1 has devices on PWR but no input gates one of them}

test load-9 {an output that drives only a block pin breaks the rule} -body {
    load_check loadpin
} -result {{load rule: pfal_2 pin Y on net y drives no top device of a stage on PWR3} {load rule: pfal_2 pin Y_N on net y_n drives no top device of a stage on PWR3}}

test load-10 {an output that drives a stage of its own phase breaks the rule} -body {
    load_check loadsame
} -result {{load rule: pfal_1 pin Y on net d drives no top device of a stage on PWR2} {load rule: pfal_1 pin Y_N on net d_n drives no top device of a stage on PWR2}}

test load-11 {an output that drives a stage two phases on breaks the rule} -body {
    load_check loadskip
} -result {{load rule: ipfal_1 pin Y on net d drives no top device of a stage on PWR2} {load rule: ipfal_1 pin Y_N on net d_n drives no top device of a stage on PWR2}}

test load-12 {one top pin of a next-phase stage on each output keeps the rule, from PWR3 to PWR0} -body {
    load_check loadnext
} -result {}

# a cell of the next phase whose input B is not at the PWR end
set roles {
    stage {adiabatic 1 inputs {A B} outputs Y top A}
    tie {adiabatic 0 inputs {} outputs Y top {}}
}

test load-13 {a next-phase input away from PWR, and a stage one phase back, are no load} -body {
    ulrec::load::check {
        {s1 stage {A a PWR PWR1 Y d}}
        {s2 stage {A x B d PWR PWR2 Y {}}}
        {s3 stage {A d PWR PWR0 Y {}}}
    } {a x} $roles
} -result {{load rule: s1 pin Y on net d drives no top device of a stage on PWR2}}

test load-14 {an output on no net or on a net of its own drives nothing; a static output is free} -body {
    ulrec::load::check {
        {s1 stage {A a PWR PWR1 Y {}}}
        {s2 stage {A a PWR PWR1 Y alone}}
        {t1 tie {PWR PWR1 Y a}}
    } {} $roles
} -result {}

test load-14b {one open rail beside a rail that drives a next-phase stage breaks the rule, in either order} -body {
    set dual {adiabatic 1 inputs {A A_N} outputs {Y Y_N} top {A A_N}}
    set pair [dict replace $roles dual $dual]
    list [ulrec::load::check {
        {s1 dual {A a A_N b PWR PWR1 Y d Y_N {}}}
        {s2 dual {A d A_N c PWR PWR2 Y {} Y_N {}}}
    } {a b c} $pair] [ulrec::load::check {
        {s1 dual {A a A_N b PWR PWR1 Y {} Y_N d}}
        {s2 dual {A c A_N d PWR PWR2 Y {} Y_N {}}}
    } {a b c} $pair]
} -result {{{load rule: s1 pin Y_N drives nothing while another output of it does}} {{load rule: s1 pin Y drives nothing while another output of it does}}}

test load-15 {a garbled entry, a cell with no schematic read and a stage off the power clocks fail} -body {
    list [catch {ulrec::load::check {{s1 stage}} {} $roles} a] $a \
        [catch {ulrec::load::check {{s1 other {A a}}} {} $roles} b] $b \
        [catch {ulrec::load::check {{s1 stage {A a PWR VDD}}} {} $roles} c] $c \
        [catch {ulrec::load::check {{s1 stage {A a Y d}}} {} $roles} d] $d \
        [catch {ulrec::load::check {} {} $roles} e] $e
} -result {1 {load: netlist entry 's1 stage' is not {instance cell {pin net ...}}} 1 {load: no schematic read for other (s1)} 1 {s1: block: 'VDD' is no power clock net (PWR0 to PWR3)} 1 {load: s1 has no net on its PWR pin} 1 {load: the netlist holds no instance}}

test load-16 {a cell whose pins lack a port of its schematic fails} -body {
    ulrec::load::check_pins stage [dict get $roles stage] {A B PWR}
} -returnCodes error -result {load: stage has no pin Y, which its schematic has}

test load-17 {a break of the load rule stops the script, naming instance, pin and net} -body {
    place_route loadpin ULREC_BLOCKS=[file join $cases blocks]
} -result {1 {{place_route: load rule: pfal_2 pin Y on net y drives no top device of a stage on PWR3} {place_route: load rule: pfal_2 pin Y_N on net y_n drives no top device of a stage on PWR3}}}

test block-35 {row 1 of the showcase packs as the script placed it, and its cells fit in 81 sites but not in 80} -body {
    set row {{pfal_1 9 3.9} {pfal_5 9 3.9} {xor_1 9 20.7} {ipfal_3 9 37.5} {ixor_3 15 51.3} {mpfal_1 8 71.6} {mpfal_5 8 71.6}}
    set limit [ulrec::block::tap_limit]
    list [ulrec::block::pack_row 84 [ulrec::block::tap_sites 84 3 $limit] 3 $row] \
        [llength [ulrec::block::pack_row 81 [ulrec::block::tap_sites 81 3 $limit] 3 $row]] \
        [catch {ulrec::block::pack_row 80 [ulrec::block::tap_sites 80 3 $limit] 3 $row} a] $a
} -result {{{pfal_1 3} {pfal_5 12} {xor_1 21} {ipfal_3 30} {ixor_3 43} {mpfal_1 58} {mpfal_5 66}} 7 1 {block: the cells of a row do not fit between its taps in 80 sites}}

# Both sides of the load rule, with the roles of cells/ and, where a case
# folder holds a schematic of the same name, of that folder
proc both_rules {instances ports {folder ""}} {
    set roles {}
    foreach cell [lsort -unique [lmap entry $instances {lindex $entry 1}]] {
        set path [file join $::root cells $cell.spice]
        if {$folder ne "" && [file exists [file join $folder $cell.spice]]} {
            set path [file join $folder $cell.spice]
        }
        dict set roles $cell [ulrec::load::role [ulrec::load::read_schematic $path]]
    }
    list [ulrec::load::check $instances $ports $roles] [ulrec::load::check_inputs $instances $roles]
}

# The showcase netlist with one piece of text replaced.  A piece that is not
# there exactly once fails, so that no test runs on the netlist unchanged.
proc showcase_with {from to} {
    set path [file join $::root blocks showcase showcase.v]
    set text [netlist_source $path]
    set at [string first $from $text]
    if {$at < 0 || [string first $from $text [expr {$at + 1}]] >= 0} {
        error "showcase.v does not hold '$from' exactly once"
    }
    parse_netlist [string replace $text $at [expr {$at + [string length $from] - 1}] $to] $path
}

test load-18 {every input rail of the PFAL XOR2 gates a top device} -body {
    set role [ulrec::load::role [ulrec::load::read_schematic [file join $root cells ulrec_pfal_xor2_1.spice]]]
    list [dict get $role inputs] [dict get $role outputs] [dict get $role top]
} -result {{A A_N B B_N} {Y Y_N} {A A_N B B_N}}

test load-18b {every input rail of the IPFAL XOR2 gates a top device} -body {
    set role [ulrec::load::role [ulrec::load::read_schematic [file join $root cells ulrec_ipfal_xor2_1.spice]]]
    list [dict get $role inputs] [dict get $role outputs] [dict get $role top]
} -result {{A A_N B B_N} {Y Y_N} {A A_N B B_N}}

test load-19 {the showcase keeps both sides of the load rule, both XOR2 stages included} -body {
    set path [file join $root blocks showcase showcase.v]
    both_rules {*}[parse_netlist [netlist_source $path] $path]
} -result {{} {}}

test load-20 {an XOR2 output that drives only bottom devices of a next-phase cell breaks the rule} -body {
    set folder [file join $cases blocks loadbottom]
    list [dict get [ulrec::load::role [ulrec::load::read_schematic [file join $folder ulrec_topa_xor2_1.spice]]] top] \
        [both_rules {*}[netlist loadbottom] $folder]
} -result {{A A_N} {{{load rule: xor_3 pin Y on net y drives no top device of a stage on PWR0} {load rule: xor_3 pin Y_N on net y_n drives no top device of a stage on PWR0}} {}}}

test load-20b {the same outputs on the top pins of that cell keep the rule, and the stage moved to its bottom pins breaks it} -body {
    set folder [file join $cases blocks loadbottom]
    set path [file join $folder loadbottom.v]
    set text [string map {{.A(d3), .A_N(d3_n), .B(y), .B_N(y_n)} {.A(y), .A_N(y_n), .B(d3), .B_N(d3_n)}} [netlist_source $path]]
    if {[string first {.A(y), .A_N(y_n)} $text] < 0} {
        error "loadbottom.v has no load on d3 and y to swap"
    }
    both_rules {*}[parse_netlist $text $path] $folder
} -result {{{load rule: pfal_3 pin Y on net d3 drives no top device of a stage on PWR0} {load rule: pfal_3 pin Y_N on net d3_n drives no top device of a stage on PWR0}} {}}

test load-21 {an XOR2 A input from the chain's stage of its own phase passes the output rule and breaks the input rule} -body {
    both_rules {*}[showcase_with {.A(pfal_d[2]), .A_N(pfal_d_n[2]), .B(} {.A(pfal_d[3]), .A_N(pfal_d_n[3]), .B(}]
} -result {{} {{load rule: xor_3 pin A on net pfal_d[3] is driven by pfal_3 on PWR3, not by a stage on PWR2} {load rule: xor_3 pin A_N on net pfal_d_n[3] is driven by pfal_3 on PWR3, not by a stage on PWR2}}}

test load-22 {an XOR2 A input from two phases back breaks the input rule} -body {
    both_rules {*}[showcase_with {.A(pfal_d[2]), .A_N(pfal_d_n[2]), .B(} {.A(pfal_d[1]), .A_N(pfal_d_n[1]), .B(}]
} -result {{} {{load rule: xor_3 pin A on net pfal_d[1] is driven by pfal_1 on PWR1, not by a stage on PWR2} {load rule: xor_3 pin A_N on net pfal_d_n[1] is driven by pfal_1 on PWR1, not by a stage on PWR2}}}

test load-23 {an XOR2 stage on output pins with no next-phase load breaks the rule} -body {
    both_rules {*}[showcase_with "  ulrec_pfal_inv_1 xor_4 (.A(xor_y), .A_N(xor_y_n), .PWR(PWR0), .Y(), .Y_N());\n" ""]
} -result {{{load rule: xor_3 pin Y on net xor_y drives no top device of a stage on PWR0} {load rule: xor_3 pin Y_N on net xor_y_n drives no top device of a stage on PWR0}} {}}

test load-23b {an IPFAL XOR2 A input from the chain's stage of its own phase passes the output rule and breaks the input rule} -body {
    both_rules {*}[showcase_with {.A(ipfal_d[2]), .A_N(ipfal_d_n[2]), .B(} {.A(ipfal_d[3]), .A_N(ipfal_d_n[3]), .B(}]
} -result {{} {{load rule: ixor_3 pin A on net ipfal_d[3] is driven by ipfal_3 on PWR1, not by a stage on PWR0} {load rule: ixor_3 pin A_N on net ipfal_d_n[3] is driven by ipfal_3 on PWR1, not by a stage on PWR0}}}

test load-23c {an IPFAL XOR2 B input from the first inverter of its path breaks the input rule only, as the second is left open like a closing stage} -body {
    both_rules {*}[showcase_with {.B(ixor_d[2]), .B_N(ixor_d_n[2])} {.B(ixor_d[1]), .B_N(ixor_d_n[1])}]
} -result {{} {{load rule: ixor_3 pin B on net ixor_d[1] is driven by ixor_1 on PWR3, not by a stage on PWR0} {load rule: ixor_3 pin B_N on net ixor_d_n[1] is driven by ixor_1 on PWR3, not by a stage on PWR0}}}

test load-23d {an IPFAL XOR2 stage on output pins with no next-phase load breaks the rule} -body {
    both_rules {*}[showcase_with "  ulrec_ipfal_inv_1 ixor_4 (.A(ixor_y), .A_N(ixor_y_n), .PWR(PWR2), .Y(), .Y_N());\n" ""]
} -result {{{load rule: ixor_3 pin Y on net ixor_y drives no top device of a stage on PWR2} {load rule: ixor_3 pin Y_N on net ixor_y_n drives no top device of a stage on PWR2}} {}}

test load-24 {a static output and a block pin are free of the input rule} -body {
    ulrec::load::check_inputs {
        {t1 tie {PWR PWR1 Y c}}
        {s1 stage {A a B c PWR PWR1 Y {}}}
        {s2 stage {A a B c PWR PWR3 Y {}}}
    } $roles
} -result {}

test load-25 {a garbled entry, a cell with no schematic read and an empty netlist fail the input rule} -body {
    list [catch {ulrec::load::check_inputs {{s1 stage}} $roles} a] $a \
        [catch {ulrec::load::check_inputs {{s1 other {A a}}} $roles} b] $b \
        [catch {ulrec::load::check_inputs {} $roles} c] $c
} -result {1 {load: netlist entry 's1 stage' is not {instance cell {pin net ...}}} 1 {load: no schematic read for other (s1)} 1 {load: the netlist holds no instance}}

test load-26 {a change that the showcase netlist does not hold fails} -body {
    showcase_with {.A(pfal_d[9])} {.A(pfal_d[2])}
} -returnCodes error -result {showcase.v does not hold '.A(pfal_d[9])' exactly once}

test load-27 {an XOR2 input from a stage of its own phase stops the script, naming both rails} -body {
    place_route xorphase ULREC_BLOCKS=[file join $cases blocks]
} -result {1 {{place_route: load rule: xor_3 pin A on net d3 is driven by pfal_3 on PWR3, not by a stage on PWR2} {place_route: load rule: xor_3 pin A_N on net d3_n is driven by pfal_3 on PWR3, not by a stage on PWR2}}}
