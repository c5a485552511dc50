// Showcase block: a five-stage chain of each inverter family, a PFAL and an
// IPFAL XOR2 stage, and both ties.  Stage k of the PFAL and MPFAL chains
// runs on phase k mod 4 and stage k of the IPFAL chain on phase (k + 2)
// mod 4, since IPFAL evaluates on the falling edge of PWR.  Each XOR2 is
// stage 3 of a path of its own, as in the chain bench, with A from stage 2
// of its family's chain and B through two inverters of its family from the
// block's pins.  The last stage of every chain and path drives its output
// pins and a next-phase inverter whose outputs stay open.

module showcase (pfal_a, pfal_a_n, pfal_y, pfal_y_n,
                 ipfal_a, ipfal_a_n, ipfal_y, ipfal_y_n,
                 mpfal_a, mpfal_a_n, mpfal_y, mpfal_y_n,
                 xor_b, xor_b_n, xor_y, xor_y_n,
                 ixor_b, ixor_b_n, ixor_y, ixor_y_n,
                 tie_hi, tie_lo, PWR0, PWR1, PWR2, PWR3);
  input PWR0, PWR1, PWR2, PWR3;
  input pfal_a, pfal_a_n;
  output pfal_y, pfal_y_n;
  input ipfal_a, ipfal_a_n;
  output ipfal_y, ipfal_y_n;
  input mpfal_a, mpfal_a_n;
  output mpfal_y, mpfal_y_n;
  input xor_b, xor_b_n;
  output xor_y, xor_y_n;
  input ixor_b, ixor_b_n;
  output ixor_y, ixor_y_n;
  output tie_hi, tie_lo;

  wire [4:1] pfal_d, pfal_d_n;
  wire [4:1] ipfal_d, ipfal_d_n;
  wire [4:1] mpfal_d, mpfal_d_n;
  wire [2:1] xor_d, xor_d_n;
  wire [2:1] ixor_d, ixor_d_n;

  // PFAL chain
  ulrec_pfal_inv_1 pfal_1 (.A(pfal_a), .A_N(pfal_a_n), .PWR(PWR1), .Y(pfal_d[1]), .Y_N(pfal_d_n[1]));
  ulrec_pfal_inv_1 pfal_2 (.A(pfal_d[1]), .A_N(pfal_d_n[1]), .PWR(PWR2), .Y(pfal_d[2]), .Y_N(pfal_d_n[2]));
  ulrec_pfal_inv_1 pfal_3 (.A(pfal_d[2]), .A_N(pfal_d_n[2]), .PWR(PWR3), .Y(pfal_d[3]), .Y_N(pfal_d_n[3]));
  ulrec_pfal_inv_1 pfal_4 (.A(pfal_d[3]), .A_N(pfal_d_n[3]), .PWR(PWR0), .Y(pfal_d[4]), .Y_N(pfal_d_n[4]));
  ulrec_pfal_inv_1 pfal_5 (.A(pfal_d[4]), .A_N(pfal_d_n[4]), .PWR(PWR1), .Y(pfal_y), .Y_N(pfal_y_n));
  ulrec_pfal_inv_1 pfal_6 (.A(pfal_y), .A_N(pfal_y_n), .PWR(PWR2), .Y(), .Y_N());

  // IPFAL chain
  ulrec_ipfal_inv_1 ipfal_1 (.A(ipfal_a), .A_N(ipfal_a_n), .PWR(PWR3), .Y(ipfal_d[1]), .Y_N(ipfal_d_n[1]));
  ulrec_ipfal_inv_1 ipfal_2 (.A(ipfal_d[1]), .A_N(ipfal_d_n[1]), .PWR(PWR0), .Y(ipfal_d[2]), .Y_N(ipfal_d_n[2]));
  ulrec_ipfal_inv_1 ipfal_3 (.A(ipfal_d[2]), .A_N(ipfal_d_n[2]), .PWR(PWR1), .Y(ipfal_d[3]), .Y_N(ipfal_d_n[3]));
  ulrec_ipfal_inv_1 ipfal_4 (.A(ipfal_d[3]), .A_N(ipfal_d_n[3]), .PWR(PWR2), .Y(ipfal_d[4]), .Y_N(ipfal_d_n[4]));
  ulrec_ipfal_inv_1 ipfal_5 (.A(ipfal_d[4]), .A_N(ipfal_d_n[4]), .PWR(PWR3), .Y(ipfal_y), .Y_N(ipfal_y_n));
  ulrec_ipfal_inv_1 ipfal_6 (.A(ipfal_y), .A_N(ipfal_y_n), .PWR(PWR0), .Y(), .Y_N());

  // MPFAL chain
  ulrec_mpfal_inv_1 mpfal_1 (.A(mpfal_a), .A_N(mpfal_a_n), .PWR(PWR1), .Y(mpfal_d[1]), .Y_N(mpfal_d_n[1]));
  ulrec_mpfal_inv_1 mpfal_2 (.A(mpfal_d[1]), .A_N(mpfal_d_n[1]), .PWR(PWR2), .Y(mpfal_d[2]), .Y_N(mpfal_d_n[2]));
  ulrec_mpfal_inv_1 mpfal_3 (.A(mpfal_d[2]), .A_N(mpfal_d_n[2]), .PWR(PWR3), .Y(mpfal_d[3]), .Y_N(mpfal_d_n[3]));
  ulrec_mpfal_inv_1 mpfal_4 (.A(mpfal_d[3]), .A_N(mpfal_d_n[3]), .PWR(PWR0), .Y(mpfal_d[4]), .Y_N(mpfal_d_n[4]));
  ulrec_mpfal_inv_1 mpfal_5 (.A(mpfal_d[4]), .A_N(mpfal_d_n[4]), .PWR(PWR1), .Y(mpfal_y), .Y_N(mpfal_y_n));
  ulrec_mpfal_inv_1 mpfal_6 (.A(mpfal_y), .A_N(mpfal_y_n), .PWR(PWR2), .Y(), .Y_N());

  // PFAL XOR2, with B through two inverters to meet A in phase
  ulrec_pfal_inv_1 xor_1 (.A(xor_b), .A_N(xor_b_n), .PWR(PWR1), .Y(xor_d[1]), .Y_N(xor_d_n[1]));
  ulrec_pfal_inv_1 xor_2 (.A(xor_d[1]), .A_N(xor_d_n[1]), .PWR(PWR2), .Y(xor_d[2]), .Y_N(xor_d_n[2]));
  ulrec_pfal_xor2_1 xor_3 (.A(pfal_d[2]), .A_N(pfal_d_n[2]), .B(xor_d[2]), .B_N(xor_d_n[2]), .PWR(PWR3), .Y(xor_y), .Y_N(xor_y_n));
  ulrec_pfal_inv_1 xor_4 (.A(xor_y), .A_N(xor_y_n), .PWR(PWR0), .Y(), .Y_N());

  // IPFAL XOR2, the same path two phases on
  ulrec_ipfal_inv_1 ixor_1 (.A(ixor_b), .A_N(ixor_b_n), .PWR(PWR3), .Y(ixor_d[1]), .Y_N(ixor_d_n[1]));
  ulrec_ipfal_inv_1 ixor_2 (.A(ixor_d[1]), .A_N(ixor_d_n[1]), .PWR(PWR0), .Y(ixor_d[2]), .Y_N(ixor_d_n[2]));
  ulrec_ipfal_xor2_1 ixor_3 (.A(ipfal_d[2]), .A_N(ipfal_d_n[2]), .B(ixor_d[2]), .B_N(ixor_d_n[2]), .PWR(PWR1), .Y(ixor_y), .Y_N(ixor_y_n));
  ulrec_ipfal_inv_1 ixor_4 (.A(ixor_y), .A_N(ixor_y_n), .PWR(PWR2), .Y(), .Y_N());

  // ties, each on a row of its own phase
  ulrec_tiehi_1 tie_1 (.L_HI(tie_hi), .PWR(PWR0));
  ulrec_tielo_1 tie_0 (.L_LO(tie_lo), .PWR(PWR2));
endmodule
