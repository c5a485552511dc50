ulrec::stage::split_inverter ulrec_pfal_inv_1 pfal {
    sites 21 x0 0.49 fingers 6 pitch_eval 0.52 pitch_latch 0.52 gap 0.78
    w_eval 0.96 w_latch 0.96 w_two 0.6
    l_eval 0.13 l_latch 0.13 l_two 0.13
}
