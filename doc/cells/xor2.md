# PFAL and IPFAL XOR2

Both XOR2 cells are drawn by the network generator (doc/template.md,
Network stages) from the networks of the plan, with the top factor first so
that every input rail gates a device on PWR. Each network is two series
pairs; the top device of a pair is 0.96 wide and the lower one 0.48. The
IPFAL cell keeps every stage's data and meets every hold limit of the chain
at both corners, both temperatures and both fanouts, with 5 fF of wire too.
The PFAL cell keeps its data everywhere without wire, but at the slow corner
it misses the hold limit at fanout 10, and with 5 fF at -40 C it loses its
data (signoff/pending).

| cell | sites | area (um2) | against sg13g2_xor2_1 (14.52 um2) |
|---|---|---|---|
| ulrec_pfal_xor2_1 | 17 | 30.85 | 2.12 |
| ulrec_ipfal_xor2_1 | 16 | 29.03 | 2.00 |

Device widths and lengths, in um (each device one finger):

| cell | top devices (on PWR) | lower devices | latch, evaluation half | latch, other half |
|---|---|---|---|---|
| ulrec_pfal_xor2_1 | 4 x 0.96 NMOS, L = 0.22 | 4 x 0.48 NMOS, L = 0.22 | 0.96 NMOS, L = 0.25, sources on VSS | 0.60 PMOS, L = 0.18, sources on PWR |
| ulrec_ipfal_xor2_1 | 4 x 0.96 PMOS, L = 0.13 | 4 x 0.48 PMOS, L = 0.13 | 0.60 PMOS, L = 0.13, sources on VDD | 0.96 NMOS, L = 0.35, sources on PWR |

## Chain figures

Stage 3 of the XOR2 chain (doc/chain.md, XOR2 chain) at 100 MHz, each cell
as errors, hold_high_pct / hold_low_pct of stage 3 and all_stage_errors. The
runs were `signoff sim signoff/ulrec.toml BENCH --corner CORNER --at
temp=-40,125 --at fanout=1,10 --at freq=100e6 --samples 0` (the wired bench
with `--at fanout=1 --at wire=5e-15`) on the cells of the commit that adds
this page.

| PFAL | fanout 1 | fanout 10 | 5 fF, fanout 1 |
|---|---|---|---|
| ss, -40 C | 0, 95.5 / 0.4, 0 | 0, 79.1 / 2.5, 0 | 8, 0.3 / 100.8, 24 |
| ss, 125 C | 0, 100.5 / 0.1, 0 | 0, 88.1 / 1.5, 0 | 0, 100.0 / 0.1, 0 |
| tt, -40 C | 0, 100.3 / 0.0, 0 | 0, 98.2 / 0.6, 0 | 0, 100.3 / 0.0, 0 |
| tt, 125 C | 0, 100.4 / 0.0, 0 | 0, 96.7 / 1.0, 0 | 0, 100.4 / 0.0, 0 |

| IPFAL | fanout 1 | fanout 10 | 5 fF, fanout 1 |
|---|---|---|---|
| ss, -40 C | 0, 100.0 / 0.4, 0 | 0, 100.6 / 2.5, 0 | 0, 99.6 / 6.3, 0 |
| ss, 125 C | 0, 100.1 / 0.1, 0 | 0, 101.6 / 2.2, 0 | 0, 100.1 / 0.2, 0 |
| tt, -40 C | 0, 100.1 / 0.1, 0 | 0, 100.7 / 1.6, 0 | 0, 100.1 / 0.1, 0 |
| tt, 125 C | 0, 100.1 / 0.1, 0 | 0, 101.4 / 1.7, 0 | 0, 100.1 / 0.1, 0 |

Energy per cycle of stage 3 is not a row for these cells. At tt, 27 C and
100 MHz (the same command with `--corner typ_1p20V_25C --at temp=27`) it
reads 2.76 fJ at fanout 1 and 18.1 fJ at fanout 10 for PFAL, and 1.46 and
6.48 fJ for IPFAL, against 1.21 and 10.9 fJ for the PFAL inverter and 0.96
and 4.82 fJ for the IPFAL one (doc/studies/energy_frequency.md).

## Sizing

The XOR2 has two weaknesses the inverter does not. The inner node of a pair
keeps the charge of the last evaluation in which its top device conducted,
and in a later one where only the lower device conducts that charge flows
into the output that should stay low. And every input gates one device in
each network, so the output straps and the latch crossovers bring Y and Y_N
close together, and their coupling acts against the latch while it decides.
At ss, -40 C the latch decides on a few millivolts, so both count.

Each PFAL attempt below is a drawn and extracted layout, run on the chain as
above at ss, 1.08 V, -40 C. The coupling is Magic's Y to Y_N capacitance in
the extracted netlist.

| attempt | layout | Y to Y_N (fF) | fanout 1 | fanout 10 | 5 fF |
|---|---|---|---|---|---|
| 1 | 16 sites, all evaluation devices 0.96, latch NMOS L = 0.13, PMOS 0.60 at L = 0.13, the Y_N strap beside the Y strap across the Y strip | 1.28 | 1 error, 0.3 / 100.6 | 73.2 / 14.2 | 8 errors |
| 2 | 17 sites, lower devices 0.48, latch NMOS L = 0.25, the Y_N strap on a detour row at y = 0.36 | 0.77 | 79.1 / 5.5 | 82.5 / 2.1 | |
| 3 | as 2, detour row at y = 0.21 | 0.72 | 86.3 / 2.1 | 82.7 / 2.0 | |
| 4 | crossovers in the NMOS half (latch NMOS 0.30 at L = 0.25), PMOS 1.20 at L = 0.18, both straps on track 2 | 1.03 | 87.4 / 18.9 | 95.6 / 5.5 | 51.7 / 49.3 |
| 5 | 21 sites, latch of two fingers a device (NMOS 2 x 0.48 at L = 0.25, PMOS 2 x 0.60 at L = 0.18), drawn by a version of the generator with the latch of `split_inverter`, not kept | 1.23 | 1 error | 93.8 / 1.3 | 8 errors |
| 6, chosen | as 3 with the latch PMOS at L = 0.18 | 0.73 | 95.5 / 0.4 | 79.1 / 2.5 | 8 errors |

Between the drawn attempts, copies of the chain's deck were run with the
extracted netlist edited (widths, lengths and the one Y to Y_N capacitor),
one ngspice run each at ss, -40 C. They showed what each lever does:

- With the netlist of attempt 1 and its 1.28 fF set to 0.4 fF, stage 3 held
  60.5 % at fanout 1, and with it set to 0, 79.6 %; coupling alone loses
  the data.
- The latch PMOS sets fanout 10: on attempt 3's netlist a PMOS of 1.20 at
  L = 0.18 held 99.4 % at fanout 1 and 96.9 % at fanout 10, where 0.60
  held 95.8 and 79.1 %. In one finger the latch PMOS under the crossovers
  is at most 0.60 (the near crossover's Gat.d), and the two-finger latch of
  attempt 5 adds more coupling than its PMOS wins.
- Shorter top channels (L = 0.13) left fanout 10 at 74.7 to 81.9 %, and
  wider pairs were worse in the schematic trials of the chain
  (doc/chain.md, XOR2 chain).
- With 5 fF of wire the stale output of the last cycle, at about 0.45 V at
  the start of evaluation, wins every time in all variants tried: the
  series pair cannot lift the new output past it.

IPFAL took three drawn attempts. Its first layout (15 sites, all
evaluation devices 0.96, both straps on track 7) met every row without wire
and read 17.96 % hold_low with 5 fF at ss, -40 C; with the Y strap on track
6 it read 13.1 %, and with the lower devices at 0.48 (16 sites) 6.45 %. Moved to x0 = 0.60, so that every pin has a column where the
router's Via1 keeps M2.b from the cell's own Metal2, it reads 6.35 %; that
is the cell drawn.
