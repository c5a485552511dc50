# LEF and Verilog writers

set cases [file join [file dirname [info script]] cases]

proc read_text {path} {
    set in [open $path]
    set text [read $in]
    close $in
    return $text
}

proc case_record {} {
    ulrec::views::read_shapes [file join $::cases lef_record.tcl]
}

test lef-1 {a macro matches its expected text} -body {
    ulrec::views::macro [case_record]
} -result [read_text [file join $cases lef_record.lef]]

test lef-2 {the library holds the site once and ends the library} -body {
    set text [ulrec::views::lef [list [dict replace [case_record] name ulrec_fill_2]]]
    list [regexp -all {SITE CoreSite\n} $text] [string match "*\nEND LIBRARY\n" $text] \
        [string match "# written by *" $text]
} -result {1 1 1}

test lef-2b {fill is a spacer, the tap a well tap and the other cells plain core cells} -body {
    lmap name {ulrec_fill_1 ulrec_tap_1 ulrec_tiehi_1 ulrec_pfal_inv_1} { ulrec::views::class_of $name }
} -result {{CORE SPACER} {CORE WELLTAP} CORE CORE}

test lef-2c {a macro carries the class it is given} -body {
    lindex [split [ulrec::views::macro [case_record] "CORE SPACER"] \n] 1
} -result {  CLASS CORE SPACER ;}

test lef-3 {a width just past a site multiple is refused} -body {
    ulrec::views::macro [dict replace [case_record] width 0.965]
} -returnCodes error -result {sites_of: width 0.965 is not a multiple of the site width}

test lef-4 {a cell higher than the row is refused} -body {
    ulrec::views::macro [dict replace [case_record] height 3.785]
} -returnCodes error -result {views: case_cell_1 is 3.785 high, not the row height}

test lef-5 {a pin with no metal is refused} -body {
    set record [case_record]
    dict set record ports B {input signal}
    ulrec::views::macro $record
} -returnCodes error -result {views: case_cell_1 pin B has no metal}

test lef-6 {a pin of unknown kind is refused} -body {
    set record [case_record]
    dict set record ports A {input data}
    ulrec::views::macro $record
} -returnCodes error -result {views: case_cell_1 pin A has unknown kind 'input data'}

test lef-7 {a garbled coordinate is refused} -body {
    set record [case_record]
    dict set record shapes [list {Metal1 A 0 0 one 1}]
    ulrec::views::macro $record
} -returnCodes error -result {views: 'one' is not a number}

test shapes-1 {a missing shape record fails} -body {
    ulrec::views::read_shapes [file join $cases no_such_cell.tcl]
} -returnCodes error -match glob -result {views: no shape record *no_such_cell.tcl}

test shapes-2 {a shape record cut off fails} -body {
    ulrec::views::read_shapes [file join $cases garbled_shapes.tcl]
} -returnCodes error -match glob -result {views: * is not a shape record: *}

test shapes-3 {a shape record without ports fails} -body {
    ulrec::views::read_shapes [file join $cases no_ports_shapes.tcl]
} -returnCodes error -match glob -result {views: * has no 'ports'}

test number-1 {numbers lose trailing zeros, negative zero is zero} -body {
    lmap value {0.500 -0.220 4.000 -0.0001 2.88} { ulrec::views::number $value }
} -result {0.5 -0.22 4 0 2.88}

test verilog-1 {PFAL takes its data on the rising PWR edge and gates with AND} -body {
    set text [ulrec::views::verilog_cell ulrec_pfal_inv_1]
    list [string match "*always @(posedge PWR)\n    iq <= A_N;*" $text] \
        [string match "*assign Y = iq & PWR;\n  assign Y_N = ~iq & PWR;*" $text]
} -result {1 1}

test verilog-2 {IPFAL takes its data on the falling PWR edge and gates with OR} -body {
    set text [ulrec::views::verilog_cell ulrec_ipfal_inv_1]
    list [string match "*always @(negedge PWR)\n    iq <= A_N;*" $text] \
        [string match "*assign Y = iq | PWR;\n  assign Y_N = ~iq | PWR;*" $text]
} -result {1 1}

test verilog-3 {MPFAL has the model of PFAL} -body {
    string map {mpfal pfal} [ulrec::views::verilog_cell ulrec_mpfal_inv_1]
} -result [ulrec::views::verilog_cell ulrec_pfal_inv_1]

test verilog-4b {a filler has PWR only} -body {
    ulrec::views::verilog_cell ulrec_fill_2
} -result "module ulrec_fill_2 (PWR);\n  input PWR;\nendmodule\n"

test verilog-4c {the ties drive their levels and pass PWR through} -body {
    list [ulrec::views::verilog_cell ulrec_tiehi_1] [ulrec::views::verilog_cell ulrec_tielo_1]
} -result [list "module ulrec_tiehi_1 (L_HI, PWR);\n  output L_HI;\n  input PWR;\n\n  assign L_HI = 1'b1;\nendmodule\n" \
    "module ulrec_tielo_1 (L_LO, PWR);\n  output L_LO;\n  input PWR;\n\n  assign L_LO = 1'b0;\nendmodule\n"]

test verilog-4 {the tap has PWR only} -body {
    ulrec::views::verilog_cell ulrec_tap_1
} -result "module ulrec_tap_1 (PWR);\n  input PWR;\nendmodule\n"

test verilog-5 {an unknown cell fails} -body {
    ulrec::views::verilog_cell ulrec_nand9_1
} -returnCodes error -result {library: unknown cell 'ulrec_nand9_1'}

test verilog-6 {an unknown family fails} -body {
    ulrec::views::stage_model case_cell_1 qfal inv
} -returnCodes error -result {views: case_cell_1 has unknown family 'qfal'}

test verilog-7 {an unknown function fails} -body {
    ulrec::views::stage_model case_cell_1 pfal nand2
} -returnCodes error -result {views: case_cell_1 has unknown function 'nand2'}

test verilog-8 {every library cell is in the library file once} -body {
    set text [ulrec::views::verilog [ulrec::library::names]]
    lsort -unique [lmap name [ulrec::library::names] { regexp -all "module $name " $text }]
} -result 1
