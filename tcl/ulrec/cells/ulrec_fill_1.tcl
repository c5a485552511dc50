ulrec::tap::fill ulrec_fill_1 1
