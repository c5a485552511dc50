ulrec::tap::fill ulrec_fill_4 4
