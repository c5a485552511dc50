ulrec::tie::cell ulrec_tielo_1 lo {sites 3 x0 0.45 pitch 0.51 w_diode 0.30 w_drive 0.80 l 0.13}
