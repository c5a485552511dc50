// each output drives one top pin of a stage of the next phase, from PWR3 to
// PWR0, and Y the block's output pin as well
module loadnext (a, a_n, y, PWR0, PWR1, PWR2, PWR3);
  input a, a_n, PWR0, PWR1, PWR2, PWR3;
  output y;
  wire y_n;

  ulrec_mpfal_inv_1 mpfal_1 (.A(a), .A_N(a_n), .PWR(PWR3), .Y(y), .Y_N(y_n));
  ulrec_mpfal_inv_1 mpfal_2 (.A(y), .A_N(a), .PWR(PWR0), .Y(), .Y_N());
  ulrec_mpfal_inv_1 mpfal_3 (.A(a_n), .A_N(y_n), .PWR(PWR0), .Y(), .Y_N());
endmodule
