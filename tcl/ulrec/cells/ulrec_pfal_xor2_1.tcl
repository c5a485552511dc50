ulrec::network::stage ulrec_pfal_xor2_1 pfal {
    function {A ^ B}
    inputs {A B}
    y   {A * B_N + A_N * B}
    y_n {B * A + B_N * A_N}
    sites 17 x0 0.30 w_unit 0.48 w_low 0.48 l_eval 0.22
    w_latch 0.96 l_latch 0.25 pitch_latch 0.63
    w_two 0.6 l_two 0.18
}
