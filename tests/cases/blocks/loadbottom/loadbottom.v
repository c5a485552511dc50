// the XOR2 stage drives only the B rails of a next-phase XOR2 whose B gates
// no device at PWR
module loadbottom (a, a_n, b, b_n, PWR0, PWR1, PWR2, PWR3);
  input a, a_n, b, b_n, PWR0, PWR1, PWR2, PWR3;
  wire d1, d1_n, d2, d2_n, d3, d3_n, e1, e1_n, e2, e2_n, y, y_n;

  ulrec_pfal_inv_1 pfal_1 (.A(a), .A_N(a_n), .PWR(PWR1), .Y(d1), .Y_N(d1_n));
  ulrec_pfal_inv_1 pfal_2 (.A(d1), .A_N(d1_n), .PWR(PWR2), .Y(d2), .Y_N(d2_n));
  ulrec_pfal_inv_1 pfal_3 (.A(d2), .A_N(d2_n), .PWR(PWR3), .Y(d3), .Y_N(d3_n));
  ulrec_pfal_inv_1 xor_1 (.A(b), .A_N(b_n), .PWR(PWR1), .Y(e1), .Y_N(e1_n));
  ulrec_pfal_inv_1 xor_2 (.A(e1), .A_N(e1_n), .PWR(PWR2), .Y(e2), .Y_N(e2_n));
  ulrec_pfal_xor2_1 xor_3 (.A(d2), .A_N(d2_n), .B(e2), .B_N(e2_n), .PWR(PWR3), .Y(y), .Y_N(y_n));
  ulrec_topa_xor2_1 xor_4 (.A(d3), .A_N(d3_n), .B(y), .B_N(y_n), .PWR(PWR0), .Y(), .Y_N());
endmodule
