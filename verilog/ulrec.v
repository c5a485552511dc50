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
    (PWR => Y) = (0.039542, 0.044927);
    (PWR => Y_N) = (0.040325, 0.045918);
    $setuphold(posedge PWR, posedge A, -0.126562, 0.158203, notifier);
    $setuphold(posedge PWR, negedge A, -0.139746, 0.171387, notifier);
    $setuphold(posedge PWR, posedge A_N, -0.139746, 0.171387, notifier);
    $setuphold(posedge PWR, negedge A_N, -0.126562, 0.158203, notifier);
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
    (PWR => Y) = (0.046328, 0.061874);
    (PWR => Y_N) = (0.046152, 0.060781);
    $setuphold(negedge PWR, posedge A, 0.208301, -0.166114, notifier);
    $setuphold(negedge PWR, negedge A, 0.200391, -0.15293, notifier);
    $setuphold(negedge PWR, posedge A_N, 0.200391, -0.15293, notifier);
    $setuphold(negedge PWR, negedge A_N, 0.208301, -0.166114, notifier);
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
    (PWR => Y) = (0.208721, 0.278884);
    (PWR => Y_N) = (0.202612, 0.275308);
    $setuphold(posedge PWR, posedge A, 0.387598, 0.036914, notifier);
    $setuphold(posedge PWR, negedge A, 0.569532, 0.0210937, notifier);
    $setuphold(posedge PWR, posedge A_N, 0.569532, 0.0210937, notifier);
    $setuphold(posedge PWR, negedge A_N, 0.387598, 0.036914, notifier);
  endspecify
endmodule
`endcelldefine

`celldefine
module ulrec_pfal_xor2_1 (A, A_N, B, B_N, PWR, Y, Y_N);
  input A;
  input A_N;
  input B;
  input B_N;
  input PWR;
  output Y;
  output Y_N;
  reg iq;
  reg notifier;

  always @(posedge PWR)
    iq <= A ^ B;

  // a setup or hold violation leaves the stored value unknown
  always @(notifier)
    iq <= 1'bx;

  assign Y = iq & PWR;
  assign Y_N = ~iq & PWR;

  specify
    (PWR => Y) = (0.201221, 0.191519);
    (PWR => Y_N) = (0.211854, 0.20075);
    $setuphold(posedge PWR, posedge A, 0.110742, 0.0474609, notifier);
    $setuphold(posedge PWR, negedge A, 0.110742, 0.0448242, notifier);
    $setuphold(posedge PWR, posedge A_N, 0.110742, 0.0448242, notifier);
    $setuphold(posedge PWR, negedge A_N, 0.110742, 0.0474609, notifier);
    $setuphold(posedge PWR, posedge B, 0.0764648, 0.00263673, notifier);
    $setuphold(posedge PWR, negedge B, 0.0764648, 0.00527345, notifier);
    $setuphold(posedge PWR, posedge B_N, 0.0764648, 0.00527345, notifier);
    $setuphold(posedge PWR, negedge B_N, 0.0764648, 0.00263673, notifier);
  endspecify
endmodule
`endcelldefine

`celldefine
module ulrec_ipfal_xor2_1 (A, A_N, B, B_N, PWR, Y, Y_N);
  input A;
  input A_N;
  input B;
  input B_N;
  input PWR;
  output Y;
  output Y_N;
  reg iq;
  reg notifier;

  always @(negedge PWR)
    iq <= A ^ B;

  // a setup or hold violation leaves the stored value unknown
  always @(notifier)
    iq <= 1'bx;

  assign Y = iq | PWR;
  assign Y_N = ~iq | PWR;

  specify
    (PWR => Y) = (0.066412, 0.217612);
    (PWR => Y_N) = (0.068514, 0.223357);
    $setuphold(negedge PWR, posedge A, 0.435059, -0.221484, notifier);
    $setuphold(negedge PWR, negedge A, 0.435059, -0.224121, notifier);
    $setuphold(negedge PWR, posedge A_N, 0.435059, -0.224121, notifier);
    $setuphold(negedge PWR, negedge A_N, 0.435059, -0.221484, notifier);
    $setuphold(negedge PWR, posedge B, 0.411328, -0.234668, notifier);
    $setuphold(negedge PWR, negedge B, 0.413965, -0.237305, notifier);
    $setuphold(negedge PWR, posedge B_N, 0.413965, -0.237305, notifier);
    $setuphold(negedge PWR, negedge B_N, 0.411328, -0.234668, notifier);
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
