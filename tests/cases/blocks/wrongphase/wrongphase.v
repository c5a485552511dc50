// a stage whose PWR pin is on a supply net instead of a power clock
module wrongphase (a, a_n, y, y_n, PWR0, PWR1, PWR2, PWR3, VDD);
  input a, a_n, PWR0, PWR1, PWR2, PWR3, VDD;
  output y, y_n;

  ulrec_pfal_inv_1 pfal_1 (.A(a), .A_N(a_n), .PWR(VDD), .Y(y), .Y_N(y_n));
endmodule
