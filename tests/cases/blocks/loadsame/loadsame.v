// a stage loaded by a stage of its own phase
module loadsame (a, a_n, PWR0, PWR1, PWR2, PWR3);
  input a, a_n, PWR0, PWR1, PWR2, PWR3;
  wire d, d_n;

  ulrec_pfal_inv_1 pfal_1 (.A(a), .A_N(a_n), .PWR(PWR1), .Y(d), .Y_N(d_n));
  ulrec_pfal_inv_1 pfal_2 (.A(d), .A_N(d_n), .PWR(PWR1), .Y(), .Y_N());
endmodule
