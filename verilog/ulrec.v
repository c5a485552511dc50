// written by tclsh tcl/write_views.tcl from tcl/ulrec/library.tcl and the typical Liberty
`timescale 1ns/10ps

`celldefine
module ulrec_pfal_inv_1 (A, A_N, PWR, Y, Y_N);
  input A;
  input A_N;
  input PWR;
  output Y;
  output Y_N;
  reg iq;

  always @(posedge PWR)
    iq <= A_N;

  assign Y = iq & PWR;
  assign Y_N = ~iq & PWR;

  specify
    (PWR => Y) = (0.029925, 0.034994);
    (PWR => Y_N) = (0.030443, 0.035616);
    $setuphold(posedge PWR, posedge A, -0.08125, 0.1625);
    $setuphold(posedge PWR, negedge A, -0.121875, 0.1625);
    $setuphold(posedge PWR, posedge A_N, -0.121875, 0.1625);
    $setuphold(posedge PWR, negedge A_N, -0.08125, 0.1625);
  endspecify
endmodule
`endcelldefine

`celldefine
module ulrec_ipfal_inv_1 (A, A_N, PWR, Y, Y_N);
  input A;
  input A_N;
  input PWR;
  output Y;
  output Y_N;
  reg iq;

  always @(negedge PWR)
    iq <= A_N;

  assign Y = iq | PWR;
  assign Y_N = ~iq | PWR;

  specify
    (PWR => Y) = (0.031569, 0.034873);
    (PWR => Y_N) = (0.031469, 0.034091);
    $setuphold(negedge PWR, posedge A, -0.040625, 0.08125);
    $setuphold(negedge PWR, negedge A, -0.040625, 0.121875);
    $setuphold(negedge PWR, posedge A_N, -0.040625, 0.121875);
    $setuphold(negedge PWR, negedge A_N, -0.040625, 0.08125);
  endspecify
endmodule
`endcelldefine

`celldefine
module ulrec_mpfal_inv_1 (A, A_N, PWR, Y, Y_N);
  input A;
  input A_N;
  input PWR;
  output Y;
  output Y_N;
  reg iq;

  always @(posedge PWR)
    iq <= A_N;

  assign Y = iq & PWR;
  assign Y_N = ~iq & PWR;

  specify
    (PWR => Y) = (0.157099, 0.209332);
    (PWR => Y_N) = (0.152807, 0.203659);
    $setuphold(posedge PWR, posedge A, 0.203125, 0.040625);
    $setuphold(posedge PWR, negedge A, 0.284375, 0);
    $setuphold(posedge PWR, posedge A_N, 0.284375, 0);
    $setuphold(posedge PWR, negedge A_N, 0.203125, 0.040625);
  endspecify
endmodule
`endcelldefine

`celldefine
module ulrec_tap_1 (PWR);
  input PWR;
endmodule
`endcelldefine

`celldefine
module ulrec_fill_1 (PWR);
  input PWR;
endmodule
`endcelldefine

`celldefine
module ulrec_fill_2 (PWR);
  input PWR;
endmodule
`endcelldefine

`celldefine
module ulrec_fill_4 (PWR);
  input PWR;
endmodule
`endcelldefine

`celldefine
module ulrec_tiehi_1 (L_HI, PWR);
  output L_HI;
  input PWR;

  assign L_HI = 1'b1;
endmodule
`endcelldefine

`celldefine
module ulrec_tielo_1 (L_LO, PWR);
  output L_LO;
  input PWR;

  assign L_LO = 1'b0;
endmodule
`endcelldefine
