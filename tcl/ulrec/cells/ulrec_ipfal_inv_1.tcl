ulrec::stage::split_inverter ulrec_ipfal_inv_1 ipfal {
    sites 21 x0 0.44 fingers 6 pitch_eval 0.52 pitch_latch 0.52 pitch_shared 0.57 gap 0.78
    w_eval 1.2 w_latch 0.6 w_two 0.73
    l_eval 0.13 l_latch 0.13 l_two 0.13
}
