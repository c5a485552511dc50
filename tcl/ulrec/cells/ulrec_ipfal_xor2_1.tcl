ulrec::network::stage ulrec_ipfal_xor2_1 ipfal {
    function {A ^ B}
    inputs {A B}
    y   {A * B + A_N * B_N}
    y_n {B_N * A + B * A_N}
    sites 16 x0 0.60 w_unit 0.48 w_low 0.48 l_eval 0.13
    w_latch 0.6 l_latch 0.13 pitch_latch 0.73
    w_two 0.96 l_two 0.35
}
