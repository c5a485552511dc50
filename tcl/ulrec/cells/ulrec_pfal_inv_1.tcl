ulrec::stage::inverter ulrec_pfal_inv_1 pfal {
    sites 9 x0 0.40 fingers 2 pitch_eval 0.52 pitch_latch 0.72
    w_eval 0.75 w_latch 0.6 w_two 0.6
}
