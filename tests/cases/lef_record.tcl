# Shape record of a made-up two-site cell, in the form tcl/build_cell.tcl writes
set shapes {name case_cell_1 width 0.96 height 3.78 devices 2
    ports {A {input signal} PWR {input clock} Y {output signal} VDD {inout power} VSS {inout ground}}
    shapes {
        {Metal1 VSS 0 -0.22 0.96 0.22}
        {Metal1 VDD 0 3.56 0.96 4.0}
        {Metal1 PWR 0 1.55 0.96 1.81}
        {Metal1 A 0.335 2.36 0.625 2.68}
        {Metal1 A 0.335 2.36 0.625 2.68}
        {Metal1 Y 0.335 0.735 0.625 0.945}
        {Metal1 X 0.7 0.5 0.9 0.7}
        {Metal2 X 0.1 0.5 0.9 0.71}
    }
}
