# LEF and Verilog writers.  Both read the shape records that tcl/build_cell.tcl
# writes from the drawn layout, and the cell table in tcl/ulrec/library.tcl.

namespace eval ulrec::views {
    variable pin_use {signal SIGNAL clock CLOCK power POWER ground GROUND}
    variable pin_dir {input INPUT output OUTPUT inout INOUT}
}

proc ulrec::views::number {value} {
    if {![string is double -strict $value]} {
        error "views: '$value' is not a number"
    }
    set text [format %.3f $value]
    set text [string trimright [string trimright $text 0] .]
    if {$text eq "-0"} { set text 0 }
    return $text
}

proc ulrec::views::read_shapes {path} {
    if {![file exists $path]} {
        error "views: no shape record $path"
    }
    set shapes {}
    if {[catch {source $path} message]} {
        error "views: $path is not a shape record: $message"
    }
    foreach key {name width height ports shapes} {
        if {![dict exists $shapes $key]} {
            error "views: $path has no '$key'"
        }
    }
    return $shapes
}

proc ulrec::views::site {} {
    set width [number [ulrec::template::get site_width]]
    set height [number [ulrec::template::get height]]
    return "SITE CoreSite\n  CLASS CORE ;\n  SYMMETRY Y ;\n  SIZE $width BY $height ;\nEND CoreSite\n"
}

proc ulrec::views::rects {shapes net} {
    set text ""
    foreach layer {Metal1 Metal2} {
        set lines {}
        foreach shape $shapes {
            lassign $shape shape_layer shape_net x1 y1 x2 y2
            if {$shape_layer ne $layer || $shape_net ne $net} { continue }
            set line "        RECT [number $x1] [number $y1] [number $x2] [number $y2] ;"
            if {$line ni $lines} { lappend lines $line }
        }
        if {[llength $lines]} {
            append text "      LAYER $layer ;\n[join $lines \n]\n"
        }
    }
    return $text
}

# LEF class of a library cell: fill is a spacer and the tap a well tap, so
# that placers insert and remove them as they do the kit's
proc ulrec::views::class_of {name} {
    switch -- [dict get [ulrec::library::cell $name] kind] {
        fill { return "CORE SPACER" }
        tap { return "CORE WELLTAP" }
        default { return CORE }
    }
}

proc ulrec::views::macro {record {class CORE}} {
    variable pin_use
    variable pin_dir
    set name [dict get $record name]
    set shapes [dict get $record shapes]
    set ports [dict get $record ports]
    set width [number [dict get $record width]]
    set height [number [dict get $record height]]
    ulrec::geometry::sites_of $width
    if {abs($height - [ulrec::template::get height]) > 1e-6} {
        error "views: $name is $height high, not the row height"
    }

    set text "MACRO $name\n  CLASS $class ;\n  ORIGIN 0 0 ;\n  FOREIGN $name 0 0 ;\n"
    append text "  SIZE $width BY $height ;\n  SYMMETRY X Y ;\n  SITE CoreSite ;\n"
    dict for {net kind} $ports {
        lassign $kind direction use
        if {![dict exists $pin_dir $direction] || ![dict exists $pin_use $use]} {
            error "views: $name pin $net has unknown kind '$kind'"
        }
        set body [rects $shapes $net]
        if {$body eq ""} {
            error "views: $name pin $net has no metal"
        }
        append text "  PIN $net\n    DIRECTION [dict get $pin_dir $direction] ;\n"
        append text "    USE [dict get $pin_use $use] ;\n"
        if {$use in {power ground clock}} {
            append text "    SHAPE ABUTMENT ;\n"
        }
        append text "    PORT\n$body    END\n  END $net\n"
    }

    # metal of inner nets is blocked
    set inner {}
    foreach shape $shapes {
        set net [lindex $shape 1]
        if {![dict exists $ports $net] && $net ni $inner} { lappend inner $net }
    }
    if {[llength $inner]} {
        append text "  OBS\n"
        foreach net $inner {
            append text [string map {"      LAYER" "    LAYER" "        RECT" "      RECT"} [rects $shapes $net]]
        }
        append text "  END\n"
    }
    append text "END $name\n"
    return $text
}

proc ulrec::views::lef {records} {
    set text "# written by tclsh tcl/write_views.tcl from the drawn layouts\n"
    append text "VERSION 5.7 ;\nBUSBITCHARS \"\[\]\" ;\nDIVIDERCHAR \"/\" ;\n\n"
    append text [site]
    foreach record $records {
        append text "\n[macro $record [class_of [dict get $record name]]]"
    }
    append text "\nEND LIBRARY\n"
    return $text
}

# Storage model of a stage: the latch takes the data on the evaluating PWR
# edge and the outputs follow it only while PWR holds (pins named by voltage).
# inputs are the true pins, each with its complement rail, and data the
# stored value as a Verilog expression over the rails.
proc ulrec::views::stage_model {name family inputs data {specify ""}} {
    switch -- $family {
        pfal - mpfal { set edge posedge; set gate "&" }
        ipfal { set edge negedge; set gate "|" }
        default { error "views: $name has unknown family '$family'" }
    }
    if {![llength $inputs]} {
        error "views: $name has no inputs"
    }
    set rails {}
    foreach pin $inputs {
        lappend rails $pin ${pin}_N
    }
    set names [regexp -all -inline {[A-Za-z_][A-Za-z0-9_]*} $data]
    if {![llength $names]} {
        error "views: $name stores '$data', which names no input"
    }
    foreach rail $names {
        if {$rail ni $rails} {
            error "views: $name stores '$data', which names '$rail', no input rail ([join $rails {, }])"
        }
    }
    if {![regexp {^[A-Z_ ()&|^~!]+$} $data]} {
        error "views: $name stores '$data', with an operator other than & | ^ ~ !"
    }
    set ports [concat $rails PWR Y Y_N]
    set text "module $name ([join $ports {, }]);\n"
    foreach rail $rails {
        append text "  input $rail;\n"
    }
    append text "  input PWR;\n  output Y;\n  output Y_N;\n  reg iq;\n"
    if {$specify ne ""} {
        append text "  reg notifier;\n"
    }
    append text "\n  always @($edge PWR)\n    iq <= $data;\n\n"
    if {$specify ne ""} {
        append text "  // a setup or hold violation leaves the stored value unknown\n"
        append text "  always @(notifier)\n    iq <= 1'bx;\n\n"
    }
    append text "  assign Y = iq $gate PWR;\n  assign Y_N = ~iq $gate PWR;\n$specify"
    append text "endmodule\n"
    return $text
}

# With the typical Liberty read, a stage gets its specify block from it.  The
# inverter stores A_N, a network cell the function of its cell file over the
# true pins.
proc ulrec::views::verilog_cell {name {library ""}} {
    set cell [ulrec::library::cell $name]
    switch -- [dict get $cell kind] {
        stage - network {
            if {[dict get $cell kind] eq "stage"} {
                if {[dict get $cell function] ne "inv"} {
                    error "views: $name has unknown function '[dict get $cell function]'"
                }
                set inputs A
                set data A_N
            } else {
                set inputs [ulrec::network::inputs $name]
                set data [ulrec::network::function $name]
            }
            set specify ""
            if {$library ne ""} {
                set specify [ulrec::char::specify $library $name [dict get $cell family]]
            }
            return [stage_model $name [dict get $cell family] $inputs $data $specify]
        }
        tap - fill {
            return "module $name (PWR);\n  input PWR;\nendmodule\n"
        }
        tie {
            set place [dict get [ulrec::template::get tie_placement] [dict get $cell level]]
            set pin [dict get $place output]
            set value [dict get $place value]
            return "module $name ($pin, PWR);\n  output $pin;\n  input PWR;\n\n  assign $pin = 1'b$value;\nendmodule\n"
        }
        default {
            error "views: $name has unknown kind '[dict get $cell kind]'"
        }
    }
}

proc ulrec::views::verilog {names {library ""}} {
    set text "// written by tclsh tcl/write_views.tcl from tcl/ulrec/library.tcl and the typical Liberty\n"
    append text "`timescale 1ns/1ps\n"
    foreach name $names {
        append text "\n`celldefine\n[verilog_cell $name $library]`endcelldefine\n"
    }
    return $text
}
