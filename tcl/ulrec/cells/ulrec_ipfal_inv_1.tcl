ulrec::stage::inverter ulrec_ipfal_inv_1 ipfal {
    sites 7 x0 0.47 pitch_eval 0.51 pitch_latch 0.66
    w_eval 0.6 w_latch 0.3 w_two 0.3
}
