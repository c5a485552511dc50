// written by tclsh tcl/write_views.tcl from tcl/ulrec/library.tcl and the typical Liberty
`timescale 1ns/1ps

`celldefine
module ulrec_pfal_inv_1 (A, A_N, PWR, Y, Y_N);
  input A;
  input A_N;
  input PWR;
  output Y;
  output Y_N;
  reg iq;
  reg notifier;

  always @(posedge PWR)
    iq <= A_N;

  // a setup or hold violation leaves the stored value unknown
  always @(notifier)
    iq <= 1'bx;

  assign Y = iq & PWR;
  assign Y_N = ~iq & PWR;

  specify
    (PWR => Y) = (0.039542, 0.04497);
    (PWR => Y_N) = (0.040325, 0.045913);
    $setuphold(posedge PWR, posedge A, -0.126954, 0.157422, notifier);
    $setuphold(posedge PWR, negedge A, -0.142188, 0.170118, notifier);
    $setuphold(posedge PWR, posedge A_N, -0.142188, 0.170118, notifier);
    $setuphold(posedge PWR, negedge A_N, -0.126954, 0.157422, notifier);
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
  reg notifier;

  always @(negedge PWR)
    iq <= A_N;

  // a setup or hold violation leaves the stored value unknown
  always @(notifier)
    iq <= 1'bx;

  assign Y = iq | PWR;
  assign Y_N = ~iq | PWR;

  specify
    (PWR => Y) = (0.046309, 0.062208);
    (PWR => Y_N) = (0.046091, 0.061192);
    $setuphold(negedge PWR, posedge A, 0.208203, -0.16504, notifier);
    $setuphold(negedge PWR, negedge A, 0.198047, -0.152344, notifier);
    $setuphold(negedge PWR, posedge A_N, 0.198047, -0.152344, notifier);
    $setuphold(negedge PWR, negedge A_N, 0.208203, -0.16504, notifier);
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
  reg notifier;

  always @(posedge PWR)
    iq <= A_N;

  // a setup or hold violation leaves the stored value unknown
  always @(notifier)
    iq <= 1'bx;

  assign Y = iq & PWR;
  assign Y_N = ~iq & PWR;

  specify
    (PWR => Y) = (0.208971, 0.251939);
    (PWR => Y_N) = (0.202617, 0.246102);
    $setuphold(posedge PWR, posedge A, 0.385938, 0.0152343, notifier);
    $setuphold(posedge PWR, negedge A, 0.571289, -0.0050781, notifier);
    $setuphold(posedge PWR, posedge A_N, 0.571289, -0.0050781, notifier);
    $setuphold(posedge PWR, negedge A_N, 0.385938, 0.0152343, notifier);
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
