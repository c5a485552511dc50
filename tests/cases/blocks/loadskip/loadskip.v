// a stage loaded by a stage two phases on
module loadskip (a, a_n, PWR0, PWR1, PWR2, PWR3);
  input a, a_n, PWR0, PWR1, PWR2, PWR3;
  wire d, d_n;

  ulrec_ipfal_inv_1 ipfal_1 (.A(a), .A_N(a_n), .PWR(PWR1), .Y(d), .Y_N(d_n));
  ulrec_ipfal_inv_1 ipfal_2 (.A(d), .A_N(d_n), .PWR(PWR3), .Y(), .Y_N());
endmodule
