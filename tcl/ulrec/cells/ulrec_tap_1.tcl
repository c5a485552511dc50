ulrec::tap::cell ulrec_tap_1 3
