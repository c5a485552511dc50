# Mismatch yield

The plain chain runs under the kit's local mismatch models (mos_tt_mismatch
and mos_ss_mismatch) at 100 MHz, at tt and ss, -40 and 27 C, fanout 1 and
10, over seeds 101 to 130. These are kept apart from signoff's seeds 1 to
10, which the mismatch rows use. For each condition `make study` asks
`signoff sim --samples 2` for the sampled deck, runs its first sample again
with each seed of the study, and judges every draw as the energy study
judges a point. A draw works when every stage keeps its data and stages 3
and 5 meet the hold limits. The worst draw is the one with the most wrong
holds, then the least margin to a hold limit, then the lowest seed. Every
draw is also in mismatch.csv beside this page.

PFAL and IPFAL keep every stage's data in all 30 draws at every condition.
IPFAL meets the hold limits in every draw. PFAL misses them in 3 of 30 draws
at ss, -40 C, fanout 10 (90 % yield). The worst of these, seed 130, holds
88.8 % at stage 3, and seeds 128 and 129 read 90.2 % and 92.9 %.
Signoff's mismatch rows run fanout 1 only, where all 30 draws hold, so the
fanout-10 miss stands in signoff/pending with its figure.

MPFAL works in no draw. Its nominal chain already misses the hold_low limit
by the diode level of node X (signoff/pending, mpfal_hold_low), and under
mismatch it also loses data in 28 to 30 draws of every condition, at tt,
27 C too, where the nominal chain keeps it.

<!-- mismatch tables: written by tclsh tcl/study.tcl -->

Run: `make study` at commit 652899a6221ed27088f97cb386d6c19853962b38, seeds 101 to 130 at 100 MHz, 6 ngspice runs at a time; the mismatch part took 15.9 min.

| cell | corner | temp (C) | fanout | yield | worst seed | its hold_high / hold_low (%) | its stage 5 hold_high / hold_low (%) | its wrong holds, every stage |
|---|---|---|---|---|---|---|---|---|
| ulrec_pfal_inv_1 | tt | -40 | 1 | 30 of 30 | 127 | 100 / 0.042 | 100 / 0.0924 | 0 |
| ulrec_pfal_inv_1 | tt | -40 | 10 | 30 of 30 | 124 | 102 / 0.495 | 100 / 0.101 | 0 |
| ulrec_pfal_inv_1 | tt | 27 | 1 | 30 of 30 | 127 | 100 / 0.0406 | 100 / 0.0895 | 0 |
| ulrec_pfal_inv_1 | tt | 27 | 10 | 30 of 30 | 107 | 102 / 0.439 | 100 / 0.0986 | 0 |
| ulrec_pfal_inv_1 | ss | -40 | 1 | 30 of 30 | 125 | 100 / 0.0581 | 91.9 / 0.825 | 0 |
| ulrec_pfal_inv_1 | ss | -40 | 10 | 27 of 30 | 130 | 88.8 / 1.27 | 99.6 / 0.104 | 0 |
| ulrec_pfal_inv_1 | ss | 27 | 1 | 30 of 30 | 128 | 100 / 0.0504 | 100 / 0.0548 | 0 |
| ulrec_pfal_inv_1 | ss | 27 | 10 | 30 of 30 | 130 | 94.8 / 0.719 | 100 / 0.105 | 0 |
| ulrec_ipfal_inv_1 | tt | -40 | 1 | 30 of 30 | 115 | 100 / 0.163 | 100 / 0.201 | 0 |
| ulrec_ipfal_inv_1 | tt | -40 | 10 | 30 of 30 | 103 | 101 / 1.71 | 100 / 0.183 | 0 |
| ulrec_ipfal_inv_1 | tt | 27 | 1 | 30 of 30 | 103 | 100 / 0.179 | 100 / 0.165 | 0 |
| ulrec_ipfal_inv_1 | tt | 27 | 10 | 30 of 30 | 103 | 101 / 1.8 | 100 / 0.165 | 0 |
| ulrec_ipfal_inv_1 | ss | -40 | 1 | 30 of 30 | 119 | 100 / 0.394 | 99.9 / 0.801 | 0 |
| ulrec_ipfal_inv_1 | ss | -40 | 10 | 30 of 30 | 103 | 101 / 2.68 | 99.9 / 0.698 | 0 |
| ulrec_ipfal_inv_1 | ss | 27 | 1 | 30 of 30 | 102 | 100 / 0.213 | 100 / 0.68 | 0 |
| ulrec_ipfal_inv_1 | ss | 27 | 10 | 30 of 30 | 103 | 101 / 2.39 | 100 / 0.579 | 0 |
| ulrec_mpfal_inv_1 | tt | -40 | 1 | 0 of 30 | 128 | 37.4 / 100 | 38.3 / 101 | 103 |
| ulrec_mpfal_inv_1 | tt | -40 | 10 | 0 of 30 | 128 | 18.3 / 103 | 37.2 / 100 | 104 |
| ulrec_mpfal_inv_1 | tt | 27 | 1 | 0 of 30 | 128 | 34 / 100 | 33 / 100 | 45 |
| ulrec_mpfal_inv_1 | tt | 27 | 10 | 0 of 30 | 128 | 18.6 / 104 | 30.9 / 100 | 38 |
| ulrec_mpfal_inv_1 | ss | -40 | 1 | 0 of 30 | 128 | 33.6 / 102 | 39.5 / 103 | 111 |
| ulrec_mpfal_inv_1 | ss | -40 | 10 | 0 of 30 | 107 | 14.7 / 108 | 40.9 / 94.6 | 113 |
| ulrec_mpfal_inv_1 | ss | 27 | 1 | 0 of 30 | 128 | 34.6 / 101 | 42.6 / 102 | 126 |
| ulrec_mpfal_inv_1 | ss | 27 | 10 | 0 of 30 | 128 | 15.6 / 107 | 43.6 / 98 | 126 |
<!-- end of tables -->
