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
    ulrec::views::stage_model case_cell_1 qfal A A_N
} -returnCodes error -result {views: case_cell_1 has unknown family 'qfal'}

test verilog-7 {a stored value over a pin the cell does not have fails} -body {
    ulrec::views::stage_model case_cell_1 pfal {A B} {A ^ C}
} -returnCodes error -result {views: case_cell_1 stores 'A ^ C', which names 'C', no input rail (A, A_N, B, B_N)}

test verilog-7b {a stored value with another operator fails} -body {
    ulrec::views::stage_model case_cell_1 pfal {A B} {A + B}
} -returnCodes error -result {views: case_cell_1 stores 'A + B', with an operator other than & | ^ ~ !}

test verilog-7c {a stage with no inputs fails} -body {
    ulrec::views::stage_model case_cell_1 pfal {} A
} -returnCodes error -result {views: case_cell_1 has no inputs}

# A network cell stores the function of its cell file over the true pins,
# with its ports in the order of its schematic's subcircuit, VDD and VSS
# aside
test verilog-9 {PFAL XOR2 stores A ^ B on the rising PWR edge, ports in the subcircuit's order} -body {
    set text [ulrec::views::verilog_cell ulrec_pfal_xor2_1]
    set ports [ulrec::char::ports [file join [file dirname $cases] .. cells ulrec_pfal_xor2_1.spice] ulrec_pfal_xor2_1]
    list [string match "module ulrec_pfal_xor2_1 ([join [lrange $ports 0 end-2] {, }]);*" $text] \
        [string match "*always @(posedge PWR)\n    iq <= A ^ B;*" $text] \
        [string match "*assign Y = iq & PWR;\n  assign Y_N = ~iq & PWR;*" $text] \
        [regexp -all {input (A|A_N|B|B_N|PWR);} $text]
} -result {1 1 1 5}

test verilog-10 {IPFAL XOR2 stores A ^ B by voltage on the falling PWR edge and gates with OR} -body {
    set text [ulrec::views::stage_model case_xor2 ipfal {A B} {A ^ B}]
    list [string match "module case_xor2 (A, A_N, B, B_N, PWR, Y, Y_N);*" $text] \
        [string match "*always @(negedge PWR)\n    iq <= A ^ B;*" $text] \
        [string match "*assign Y = iq | PWR;\n  assign Y_N = ~iq | PWR;*" $text]
} -result {1 1 1}

test verilog-8 {every library cell is in the library file once} -body {
    set text [ulrec::views::verilog [ulrec::library::names]]
    lsort -unique [lmap name [ulrec::library::names] { regexp -all "module $name " $text }]
} -result 1
