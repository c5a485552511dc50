// the last stage drives the block's output pins and no next-phase stage
module loadpin (a, a_n, y, y_n, PWR0, PWR1, PWR2, PWR3);
  input a, a_n, PWR0, PWR1, PWR2, PWR3;
  output y, y_n;
  wire d, d_n;

  ulrec_pfal_inv_1 pfal_1 (.A(a), .A_N(a_n), .PWR(PWR1), .Y(d), .Y_N(d_n));
  ulrec_pfal_inv_1 pfal_2 (.A(d), .A_N(d_n), .PWR(PWR2), .Y(y), .Y_N(y_n));
endmodule
