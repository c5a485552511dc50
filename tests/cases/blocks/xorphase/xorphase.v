// the XOR2 stage takes A from stage 3 of the chain, which runs on its own
// phase, while stage 3 still loads stage 4 as the rule asks
module xorphase (a, a_n, b, b_n, y, y_n, PWR0, PWR1, PWR2, PWR3);
  input a, a_n, b, b_n, PWR0, PWR1, PWR2, PWR3;
  output y, y_n;
  wire d1, d1_n, d2, d2_n, d3, d3_n, e1, e1_n, e2, e2_n;

  ulrec_pfal_inv_1 pfal_1 (.A(a), .A_N(a_n), .PWR(PWR1), .Y(d1), .Y_N(d1_n));
  ulrec_pfal_inv_1 pfal_2 (.A(d1), .A_N(d1_n), .PWR(PWR2), .Y(d2), .Y_N(d2_n));
  ulrec_pfal_inv_1 pfal_3 (.A(d2), .A_N(d2_n), .PWR(PWR3), .Y(d3), .Y_N(d3_n));
  ulrec_pfal_inv_1 pfal_4 (.A(d3), .A_N(d3_n), .PWR(PWR0), .Y(), .Y_N());
  ulrec_pfal_inv_1 xor_1 (.A(b), .A_N(b_n), .PWR(PWR1), .Y(e1), .Y_N(e1_n));
  ulrec_pfal_inv_1 xor_2 (.A(e1), .A_N(e1_n), .PWR(PWR2), .Y(e2), .Y_N(e2_n));
  ulrec_pfal_xor2_1 xor_3 (.A(d3), .A_N(d3_n), .B(e2), .B_N(e2_n), .PWR(PWR3), .Y(y), .Y_N(y_n));
  ulrec_pfal_inv_1 xor_4 (.A(y), .A_N(y_n), .PWR(PWR0), .Y(), .Y_N());
endmodule
