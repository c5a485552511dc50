# Network stages: expressions, device order, widths, wire levels and the
# top device of every input rail

set xor2_rails {A A_N B B_N}

proc pins_of {trails devices} {
    set seen {}
    foreach trail $trails {
        foreach {node index} [lrange $trail 0 end-1] {
            lappend seen $index
        }
    }
    lsort -integer $seen
}

# every step of a walk joins the two nodes of its device
proc walk_faults {trails devices} {
    set faults {}
    foreach trail $trails {
        for {set k 1} {$k < [llength $trail]} {incr k 2} {
            set from [lindex $trail [expr {$k - 1}]]
            set to [lindex $trail [expr {$k + 1}]]
            lassign [lindex $devices [lindex $trail $k]] - - top bottom
            if {[lsort [list $from $to]] ne [lsort [list $top $bottom]]} {
                lappend faults "device [lindex $trail $k] between $from and $to"
            }
        }
    }
    return $faults
}

proc description {changes} {
    set spec {
        function {A ^ B} inputs {A B}
        y {A * B_N + A_N * B} y_n {B * A + B_N * A_N}
        sites 16 x0 0.30 w_unit 0.48 w_low 0.96 l_eval 0.22
        w_latch 0.96 l_latch 0.13 pitch_latch 0.63 w_two 0.6 l_two 0.13
    }
    ulrec::network::describe ulrec_case_xor2_1 pfal [dict merge $spec $changes]
}

test expression-1 {series and parallel with the first factor at PWR} -body {
    ulrec::network::devices [ulrec::network::parse {A * B_N + A_N * B} $xor2_rails case] 0.22
} -result {{A 0.22 PWR n1 2} {B_N 0.22 n1 OUT 2} {A_N 0.22 PWR n2 2} {B 0.22 n2 OUT 2}}

test expression-2 {a factor takes its own length, and nesting counts the longest chain} -body {
    ulrec::network::devices [ulrec::network::parse {A/0.25 * (B + B_N * A_N)} $xor2_rails case] 0.13
} -result {{A 0.25 PWR n1 3} {B 0.13 n1 OUT 2} {B_N 0.13 n1 n2 3} {A_N 0.13 n2 OUT 3}}

test expression-3 {a name that is no input rail fails} -body {
    ulrec::network::parse {A * C} $xor2_rails case
} -returnCodes error -result {network: case names 'C', which is no input rail of the cell (A, A_N, B, B_N)}

test expression-4 {a misspelt rail fails} -body {
    ulrec::network::parse {A * BN} $xor2_rails case
} -returnCodes error -result {network: case names 'BN', which is no input rail of the cell (A, A_N, B, B_N)}

test expression-5 {two operators in a row fail} -body {
    ulrec::network::parse {A * * B} $xor2_rails case
} -returnCodes error -result {network: case has '*' where a pin name should be}

test expression-6 {an expression cut short fails} -body {
    ulrec::network::parse {A * B +} $xor2_rails case
} -returnCodes error -result {network: case ends where a pin name should follow}

test expression-7 {an unclosed parenthesis fails} -body {
    ulrec::network::parse {A * (B + B_N} $xor2_rails case
} -returnCodes error -result {network: case has an unclosed '('}

test expression-8 {a character of another notation fails} -body {
    ulrec::network::parse {A & B} $xor2_rails case
} -returnCodes error -result {network: case cannot read '& B'}

test expression-9 {an empty network fails} -body {
    ulrec::network::parse {  } $xor2_rails case
} -returnCodes error -result {network: case is empty}

test euler-1 {the XOR2 network is one strip with the output at both ends} -body {
    set devices [ulrec::network::devices [ulrec::network::parse {A * B_N + A_N * B} $xor2_rails case] 0.22]
    set trails [ulrec::network::trails $devices]
    list $trails [walk_faults $trails $devices]
} -result {{{OUT 1 n1 0 PWR 2 n2 3 OUT}} {}}

test euler-2 {two odd nodes give one strip from one to the other} -body {
    set rails {A A_N B B_N C C_N}
    set devices [ulrec::network::devices [ulrec::network::parse {A * B + C * A_N + B_N} $rails case] 0.13]
    set trails [ulrec::network::trails $devices]
    list [llength $trails] [lindex $trails 0 0] [lindex $trails 0 end] \
        [pins_of $trails $devices] [walk_faults $trails $devices]
} -result {1 OUT PWR {0 1 2 3 4} {}}

test euler-3 {four odd nodes have no single walk, so the strip breaks once} -body {
    set rails {A A_N B B_N C C_N D D_N}
    set devices [ulrec::network::devices [ulrec::network::parse {A * (B + C) + A_N * (B_N + C_N) + D} $rails case] 0.13]
    set trails [ulrec::network::trails $devices]
    list [llength $trails] [pins_of $trails $devices] [walk_faults $trails $devices]
} -result {2 {0 1 2 3 4 5 6} {}}

test euler-4 {three series pairs, as MAJ3 takes them, are one strip} -body {
    set rails {A A_N B B_N C C_N}
    set devices [ulrec::network::devices [ulrec::network::parse {A * B + B * C + C * A} $rails case] 0.13]
    set trails [ulrec::network::trails $devices]
    list [llength $trails] [pins_of $trails $devices] [walk_faults $trails $devices]
} -result {1 {0 1 2 3 4 5} {}}

test stack-1 {a pair at twice 0.48 fills the NMOS region exactly} -body {
    lsort -unique [lmap gate [dict get [ulrec::network::plan [description {}]] gates] {lindex $gate 5}]
} -result 0.960

test stack-2 {a pair just past the region's height fails} -body {
    ulrec::network::plan [description {w_unit 0.485}]
} -returnCodes error -result {network: ulrec_case_xor2_1 y_n has 2 devices in series, which take 0.970 of diffusion at 0.485 each, where the NMOS region holds 0.960}

test stack-3 {a stack of three at the pair's width fails} -body {
    ulrec::network::plan [description {y_n {B * A * A + B_N * A_N}}]
} -returnCodes error -match glob -result {network: ulrec_case_xor2_1 y_n has 3 devices in series, which take 1.440 of diffusion*}

test place-1 {the XOR2 plan: strips, latch and four wire levels} -body {
    set plan [ulrec::network::plan [ulrec::network::load ulrec_pfal_xor2_1]]
    list [lmap contact [dict get $plan contacts] {lindex $contact 0}] [dict get $plan latch] [dict get $plan levels]
} -result {{Y_N Y_N_n1 PWR Y_N_n2 Y_N Y Y_n1 PWR Y_n2 Y} {6.360 6.990 7.620} {A 2.095 B 2.475 B_N 2.855 A_N 3.235}}

test place-2 {a cell one site too narrow for its strips fails} -body {
    ulrec::network::plan [description {sites 15}]
} -returnCodes error -result {network: ulrec_case_xor2_1 diffusion from 0.150 to 7.530 does not keep half of Act.b inside a cell 7.200 wide}

test place-3 {an input rail that gates nothing fails} -body {
    ulrec::network::plan [description {y {A * B_N + A * B} y_n {B * A + B_N * A}}]
} -returnCodes error -result {network: ulrec_case_xor2_1 input rail A_N gates no evaluation device}

test level-1 {overlapping spans take new levels, and a free level is reused, in both orders} -body {
    list [ulrec::network::colour {A {0 4} B {1 2} C {3 5}}] [ulrec::network::colour {C {3 5} B {1 2} A {0 4}}]
} -result {{A 0 B 1 C 1} {A 0 B 1 C 1}}

test level-2 {four levels fit above the PWR line and five do not} -body {
    list [ulrec::network::level_places 4 above case] [catch {ulrec::network::level_places 5 above case} message] $message
} -result {{2.095 2.475 2.855 3.235} 1 {network: case needs 5 input wire levels, where the band from 2.095 to 3.235 holds 4}}

test level-3 {the NMOS half holds two levels, too few for an IPFAL XOR2 on Metal1 alone} -body {
    list [ulrec::network::level_places 2 below case] [catch {ulrec::network::level_places 3 below case} message] $message
} -result {{0.545 1.265} 1 {network: case needs 3 input wire levels, where the band from 0.545 to 1.265 holds 2}}

test level-4 {the IPFAL XOR2 joins the nested pair on Metal2 and the other two on the wires} -body {
    set plan [ulrec::network::plan [ulrec::network::load ulrec_ipfal_xor2_1]]
    list [dict get $plan levels] [dict get $plan metal2]
} -result {{B_N 0.520 A_N 1.290} {B {0.905 0.905} A {0.905 0.445}}}

test level-5 {an outer span just short of the Metal2 margin past the inner one does not nest} -body {
    ulrec::network::metal2_scheme case {P {1.0 2.0} Q {0.545 2.455} R {1.2 3.0} S {0.6 3.4}} below fail
} -returnCodes error -result {fail, and no two inputs nest for Metal2 with the others on two wires}

test level-6 {an outer span at the Metal2 margin nests, in either order of the spans} -body {
    list [lindex [ulrec::network::metal2_scheme case {P {1.0 2.0} Q {0.54 2.46} R {1.2 3.0} S {0.6 3.4}} below fail] 2] \
        [lindex [ulrec::network::metal2_scheme case {S {0.6 3.4} R {1.2 3.0} Q {0.54 2.46} P {1.0 2.0}} below fail] 2]
} -result {{P {0.905 0.905} Q {0.905 0.445}} {P {0.905 0.905} Q {0.905 0.445}}}

test level-7 {three inputs left over for the two wires fail} -body {
    ulrec::network::metal2_scheme case {P {1.0 2.0} Q {0.0 3.0} R {0.5 3.5} S {0.6 3.6} T {0.7 3.7}} below fail
} -returnCodes error -result {fail, and no two inputs nest for Metal2 with the others on two wires}

test function-1 {each network conducts exactly where the cell file's function says} -body {
    set faults {}
    # A PMOS network conducts on low rails and pulls its output low, so by
    # voltage IPFAL's Y network conducts where Y is 0
    foreach name {ulrec_pfal_xor2_1 ulrec_ipfal_xor2_1} {
        set cell [ulrec::network::load $name]
        set low [expr {[dict get $cell family] eq "ipfal"}]
        foreach a {0 1} {
            foreach b {0 1} {
                set on [dict create A [expr {$a ^ $low}] A_N [expr {!$a ^ $low}] B [expr {$b ^ $low}] B_N [expr {!$b ^ $low}]]
                set value [expr {[ulrec::network::value [dict get $cell function] [dict create A $a B $b]] ^ $low}]
                if {[ulrec::network::conducts [dict get $cell devices_y] $on] != $value
                        || [ulrec::network::conducts [dict get $cell devices_y_n] $on] != !$value} {
                    lappend faults "$name at A=$a B=$b"
                }
            }
        }
    }
    set faults
} -result {}

test function-2 {a function naming another pin fails} -body {
    description {function {A ^ C}}
} -returnCodes error -result {network: ulrec_case_xor2_1 function 'A ^ C' names 'C', which is no input pin (A, B)}

test function-3 {an unknown key in a cell file fails} -body {
    description {fingers 2}
} -returnCodes error -result {network: ulrec_case_xor2_1 has unknown key 'fingers'}

test function-4 {a missing cell file fails} -body {
    ulrec::network::load ulrec_none_xor2_1
} -returnCodes error -match glob -result {network: no cell file */cells/ulrec_none_xor2_1.tcl}

# Every input rail of an adiabatic schematic gates a device on PWR, or its
# driver's stale output has nothing to pull it down
proc bottom_only {path} {
    set role [ulrec::load::role [ulrec::load::read_schematic $path]]
    set missing {}
    foreach pin [dict get $role inputs] {
        if {$pin ni [dict get $role top]} { lappend missing $pin }
    }
    list [dict get $role adiabatic] $missing
}

test top-1 {every input rail of every adiabatic schematic has a top device} -body {
    set faults {}
    foreach path [lsort [glob [file join $root cells *.spice]]] {
        lassign [bottom_only $path] adiabatic missing
        if {$adiabatic && [llength $missing]} {
            lappend faults "[file tail $path]: $missing"
        }
    }
    set faults
} -result {}

test top-2 {an XOR2 whose B rails gate only lower devices is found} -body {
    bottom_only [file join $here cases schematics ulrec_low_xor2_1.spice]
} -result {1 {B B_N}}

test top-3 {the check has adiabatic schematics with two input pairs to read} -body {
    set count 0
    foreach path [glob [file join $root cells *.spice]] {
        set role [ulrec::load::role [ulrec::load::read_schematic $path]]
        if {[dict get $role adiabatic] && [llength [dict get $role inputs]] == 4} { incr count }
    }
    expr {$count >= 1}
} -result 1

test stack-4 {a narrower lower device takes the pitch that keeps Gat.d from the taller top device} -body {
    lsort -unique [lmap gate [dict get [ulrec::network::plan [description {w_low 0.48 sites 17}]] gates] {
        list [lindex $gate 4] [lindex $gate 5]
    }]
} -result {{0.600 0.960} {0.660 0.480}}

test stack-5 {a lower device just past the region fails} -body {
    ulrec::network::plan [description {w_low 0.965}]
} -returnCodes error -result {network: ulrec_case_xor2_1 y_n lower device A is 0.965 wide, where the NMOS region holds 0.960}

test expression-10 {a factor's length under the shortest gate fails} -body {
    description {y {A/0.12 * B_N + A_N * B}}
} -returnCodes error -result {network: ulrec_case_xor2_1 y A 0.12 is under the shortest gate 0.13}

test expression-11 {a factor's length off the grid fails} -body {
    description {y {A/0.2234 * B_N + A_N * B}}
} -returnCodes error -result {network: ulrec_case_xor2_1 y A 0.2234 is off the grid}

test euler-5 {an inner node that a walk meets twice fails} -body {
    ulrec::network::plan [description {y {A * (B + B_N) + A_N * B}}]
} -returnCodes error -match glob -result {network: ulrec_case_xor2_1 inner node * takes two contacts, which the generator does not join}

test placement-1 {a network stage takes its crossovers in exactly one half} -body {
    list [dict get [ulrec::network::placement pfal] two cross] [dict get [ulrec::network::placement pfal] four cross] \
        [dict get [ulrec::network::placement ipfal] four cross] [dict get [ulrec::network::placement pfal] four source]
} -result {1 0 1 VSS}

test euler-6 {a network whose output has even degree walks from an odd node} -body {
    set devices [ulrec::network::devices [ulrec::network::parse {A * (B + B_N)} $xor2_rails case] 0.13]
    set trails [ulrec::network::trails $devices]
    list [lindex $trails 0 0] [walk_faults $trails $devices]
} -result {PWR {}}
