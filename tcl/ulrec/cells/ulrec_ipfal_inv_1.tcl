ulrec::stage::inverter ulrec_ipfal_inv_1 ipfal {
    sites 6 x0 0.35 pitch_eval 0.51 pitch_latch 0.57
    w_eval 0.6 w_latch 0.3 w_two 0.3
}
