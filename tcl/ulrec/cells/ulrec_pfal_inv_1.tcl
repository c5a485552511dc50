ulrec::stage::inverter ulrec_pfal_inv_1 pfal {
    sites 9 x0 0.33 fingers 2 pitch_eval 0.60 pitch_latch 0.63
    w_eval 0.96 w_latch 0.96 w_two 0.6
    l_eval 0.22 l_latch 0.13 l_two 0.13
}
