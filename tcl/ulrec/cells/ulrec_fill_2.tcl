ulrec::tap::fill ulrec_fill_2 2
