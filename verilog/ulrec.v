// written by tclsh tcl/write_views.tcl from tcl/ulrec/library.tcl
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
