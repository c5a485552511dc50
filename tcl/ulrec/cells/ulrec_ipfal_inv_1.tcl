ulrec::stage::inverter ulrec_ipfal_inv_1 ipfal {
    sites 9 x0 0.40 fingers 2 pitch_eval 0.52 pitch_latch 0.73
    w_eval 1.2 w_latch 0.6 w_two 0.96
    l_eval 0.13 l_latch 0.13 l_two 0.35
}
