# Load rule of a block, read from the cells' schematics; free of OpenROAD so
# that it can be tested in tclsh.

namespace eval ulrec::load {
    variable supplies {VDD VSS}
}

# Ports and transistors of cells/CELL.spice: one subcircuit named after the
# file, holding four-terminal MOS devices only
proc ulrec::load::read_schematic {path} {
    set cell [file rootname [file tail $path]]
    if {![file isfile $path] || [catch {open $path} in]} {
        error "load: no schematic of $cell at $path"
    }
    set text [read $in]
    close $in

    # continuation lines
    set lines {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} { continue }
        if {[string index $line 0] eq "+"} {
            if {![llength $lines]} {
                error "load: $path line $number continues nothing"
            }
            lset lines end 1 "[lindex $lines end 1] [string range $line 1 end]"
            continue
        }
        lappend lines [list $number $line]
    }

    set ports {}
    set devices {}
    set state before
    foreach entry $lines {
        lassign $entry number line
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        switch -- $state {
            before {
                if {$first ne ".subckt" || [llength $words] < 2} {
                    error "load: $path line $number: expected .subckt $cell"
                }
                if {[lindex $words 1] ne $cell} {
                    error "load: $path holds [lindex $words 1], not $cell"
                }
                set ports [lrange $words 2 end]
                set state inside
            }
            inside {
                if {$first eq ".ends"} {
                    set state after
                    continue
                }
                set nodes [lmap word [lrange $words 1 end] {
                    if {[string match *=* $word]} { break }
                    set word
                }]
                set model [lindex $nodes end]
                set nodes [lrange $nodes 0 end-1]
                if {[string index $first 0] ni {x m} || [llength $nodes] != 4
                        || ![regexp -nocase {[np]mos$} $model]} {
                    error "load: $path line $number is no four-terminal MOS device: $line"
                }
                lappend devices [list [lindex $words 0] {*}$nodes]
            }
            after {
                error "load: $path line $number follows .ends: $line"
            }
        }
    }
    if {$state ne "after"} {
        error "load: $path has no complete .subckt $cell ... .ends"
    }
    return [dict create cell $cell ports $ports devices $devices]
}

# Inputs, outputs and top pins of a schematic.  An input port meets gates
# only, an output port a drain or source; a top pin is an input that gates a
# device with its drain or source on PWR.  A cell is adiabatic when a device
# has its drain or source on PWR; the ties and fill carry the PWR line past
# their devices and are not.
proc ulrec::load::role {schematic} {
    variable supplies
    set cell [dict get $schematic cell]
    set ports [dict get $schematic ports]
    set gates {}
    set channels {}
    set top {}
    set adiabatic 0
    foreach device [dict get $schematic devices] {
        lassign $device name drain gate source
        lappend gates $gate
        lappend channels $drain $source
        if {"PWR" in [list $drain $source] && "PWR" in $ports} {
            set adiabatic 1
            lappend top $gate
        }
    }
    set inputs {}
    set outputs {}
    foreach port $ports {
        if {$port eq "PWR" || $port in $supplies} { continue }
        if {$port in $channels} {
            lappend outputs $port
        } elseif {$port in $gates} {
            lappend inputs $port
        }
    }
    set top [lsort -unique [lmap pin $top { if {$pin ni $inputs} { continue }; set pin }]]
    if {$adiabatic && ![llength $top]} {
        error "load: $cell has devices on PWR but no input gates one of them"
    }
    return [dict create adiabatic $adiabatic inputs $inputs outputs $outputs top $top]
}

# Roles of the given cells, from folder/CELL.spice
proc ulrec::load::roles {folder cells} {
    set roles {}
    foreach cell [lsort -unique $cells] {
        dict set roles $cell [role [read_schematic [file join $folder $cell.spice]]]
    }
    return $roles
}

# A cell in a block must have every signal and PWR port of its schematic as
# a pin, or the rule would read an output that is not there as open
proc ulrec::load::check_pins {cell role pins} {
    foreach port [concat [dict get $role inputs] [dict get $role outputs] \
            [expr {[dict get $role adiabatic] ? "PWR" : ""}]] {
        if {$port ni $pins} {
            error "load: $cell has no pin $port, which its schematic has"
        }
    }
    return [llength $pins]
}

# Phase of every adiabatic instance, cell of every instance, and the
# {instance pin} pairs on every net
proc ulrec::load::index {instances roles} {
    if {![llength $instances]} {
        error "load: the netlist holds no instance"
    }
    set phase {}
    set cells {}
    set pins_on {}
    foreach entry $instances {
        if {[llength $entry] != 3 || [llength [lindex $entry 2]] % 2} {
            error "load: netlist entry '$entry' is not {instance cell {pin net ...}}"
        }
        lassign $entry name cell pins
        dict set cells $name $cell
        if {![dict exists $roles $cell]} {
            error "load: no schematic read for $cell ($name)"
        }
        if {[dict get $roles $cell adiabatic]} {
            set net [expr {[dict exists $pins PWR] ? [dict get $pins PWR] : ""}]
            if {$net eq ""} {
                error "load: $name has no net on its PWR pin"
            }
            if {[catch {ulrec::block::phase_of_net $net} found]} {
                error "$name: $found"
            }
            dict set phase $name $found
        }
        dict for {pin net} $pins {
            if {$net ne ""} { dict lappend pins_on $net [list $name $pin] }
        }
    }
    return [list $phase $cells $pins_on]
}

# Outputs that break the load rule, as messages.  instances holds
# {name cell pins}, with pins a dict of pin and net ("" where open); ports
# holds the nets of the block's pins.  An output on no net, or on a net
# that reaches nothing else, drives nothing and is left alone where every
# output of its stage is open: that is how a pipeline's closing stage has
# its outputs.  One open rail beside a rail that drives something is a
# plain-loaded output and breaks the rule.
proc ulrec::load::check {instances ports roles} {
    lassign [index $instances $roles] phase cells pins_on

    set broken {}
    foreach entry $instances {
        lassign $entry name cell pins
        if {![dict exists $phase $name]} { continue }
        set next [expr {([dict get $phase $name] + 1) % [ulrec::template::get phases]}]

        # outputs that reach anything at all
        set used {}
        foreach pin [dict get $roles $cell outputs] {
            set net [expr {[dict exists $pins $pin] ? [dict get $pins $pin] : ""}]
            set others {}
            if {$net ne ""} {
                set others [lsearch -all -inline -not -exact [dict get $pins_on $net] [list $name $pin]]
            }
            dict set used $pin [expr {[llength $others] || ($net ne "" && $net in $ports)}]
        }
        set closing [expr {[lsearch -exact [dict values $used] 1] < 0}]

        foreach pin [dict get $roles $cell outputs] {
            set net [expr {[dict exists $pins $pin] ? [dict get $pins $pin] : ""}]
            if {![dict get $used $pin]} {
                if {!$closing} {
                    lappend broken "load rule: $name pin $pin drives nothing while another output of it does"
                }
                continue
            }
            set others [lsearch -all -inline -not -exact [dict get $pins_on $net] [list $name $pin]]
            set loaded 0
            foreach other $others {
                lassign $other load load_pin
                if {[dict exists $phase $load] && [dict get $phase $load] == $next
                        && $load_pin in [dict get $roles [dict get $cells $load] top]} {
                    set loaded 1
                    break
                }
            }
            if {!$loaded} {
                lappend broken "load rule: $name pin $pin on net $net drives no top device of a stage on [ulrec::block::net_of_phase $next]"
            }
        }
    }
    return $broken
}

# Inputs of adiabatic stages that an adiabatic output of any phase but the
# one before drives, as messages.  The output rule misses such an input when
# its driver also loads a proper next-phase stage, as a chain stage does when
# a side path is tapped from it at the wrong point.  Block pins and static
# outputs are free.
proc ulrec::load::check_inputs {instances roles} {
    lassign [index $instances $roles] phase cells pins_on
    set phases [ulrec::template::get phases]

    set broken {}
    foreach entry $instances {
        lassign $entry name cell pins
        if {![dict exists $phase $name]} { continue }
        set previous [expr {([dict get $phase $name] + $phases - 1) % $phases}]
        foreach pin [dict get $roles $cell inputs] {
            set net [expr {[dict exists $pins $pin] ? [dict get $pins $pin] : ""}]
            if {$net eq ""} { continue }
            foreach other [dict get $pins_on $net] {
                lassign $other driver driver_pin
                if {$driver eq $name || ![dict exists $phase $driver]
                        || $driver_pin ni [dict get $roles [dict get $cells $driver] outputs]} { continue }
                if {[dict get $phase $driver] != $previous} {
                    lappend broken "load rule: $name pin $pin on net $net is driven by $driver on [ulrec::block::net_of_phase [dict get $phase $driver]], not by a stage on [ulrec::block::net_of_phase $previous]"
                }
            }
        }
    }
    return $broken
}
