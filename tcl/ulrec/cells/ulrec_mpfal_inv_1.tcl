ulrec::stage::inverter ulrec_mpfal_inv_1 mpfal {
    sites 8 x0 0.35 fingers 1 pitch_eval 0.51 pitch_latch 0.57
    w_eval 0.45 w_latch 0.3 w_two 0.3 w_diode 0.55
    l_eval 0.13 l_latch 0.13 l_two 0.13 l_diode 0.13
}
