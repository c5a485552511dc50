# Ulrec

Ulrec is a library of positive-feedback adiabatic logic cells (PFAL, IPFAL and
MPFAL) for IHP SG13G2. It is built to answer one question for a sensor-node
chip: is adiabatic logic worth its area on SG13G2 from -40 to 125 C? Each cell
is drawn by Tcl that places Magic's device generators from the kit, signed off
with the `signoff` command, and compared with the kit's sg13g2_stdcell.

## Build and test

```sh
bash scripts/setup && make    # set up the machine, then build the cells and their views
make test                     # build, run the unit tests, route the showcase block and sign off
```

`PDK_ROOT` must name the folder that holds the kit (`ihp-sg13g2`),
`FLOW_HOME` the OpenROAD flow with the ihp-sg13g2 platform, and `PYTHON_EXE`
a Python with KLayout's module.
`scripts/setup` installs the Debian packages the project uses (make, Tcl,
tcllib, patch, gawk, git) and checks that the EDA tools and the kit are
there. `make` writes every layout, view and bench deck into `build/`;
`make update-views` copies the LEF and Verilog views and the decks over the
committed ones in `lef/`, `verilog/` and `benches/`. `make update-lib`
extracts the cells, characterises them at both corners of the specification
and copies the Liberty files over those in `lib/` (`doc/liberty.md`); the
Verilog takes its specify blocks from the committed typical Liberty, so run
it before `make update-views`. `make block` places and
routes the showcase block and streams its GDS (`doc/blocks.md`).
`make study JOBS=N` runs the energy-versus-frequency and mismatch-yield
studies on the extracted cells, with N ngspice runs at a time, and rewrites
the tables and CSV files of `doc/studies/`; from a fresh clone with
`JOBS=6` it took 32.6 min. `make datasheets` then writes `doc/cells/CELL.md` from the last
full `make test` and the committed study results. Neither is part of CI. CI runs
`.ci/run`, which calls the same two steps, prints the open items of `signoff/pending` and the
wall time of each stage (characterisation and the setup bench among them,
on `JOBS=2` ngspice runs at a time), with that of signoff's spec, arcs,
liberty and logic checks. The spec check runs the 36
chain runs, 24 runs of the wired chain (PFAL and IPFAL at both corners, three
temperatures and 2 and 5 fF of wire, at fanout 1), 24 runs of the XOR2
chains (PFAL and IPFAL at both corners, -40 and 125 C and both fanouts, and
with 5 fF of wire at fanout 1), 20 mismatch samples of the chain at the cold
slow corner and the energy calibration bench.

## Tools

| tool | used for |
|---|---|
| magic (with the kit's magicrc) | drawing the cells from `tcl/ulrec/cells/*.tcl` |
| tclsh, tcllib | view and bench writers, the chain figures, the characteriser and setup bench, and the tcltest unit tests in `tests/` |
| signoff | the project's sign-off: DRC, abutment, LVS, extraction, LEF, originality, logic, Liberty and its arcs, spec rows, rebuilt views and planted faults |
| netgen, klayout, ngspice | run by signoff; ngspice also for the characterisation and the setup bench (`tcl/characterise.tcl`, `tcl/setup_bench.tcl`) and for the chain benches through `signoff sim` in `tests/crosscheck.test` and `tests/liberty.test` |
| openroad | placing and routing the showcase block (`tcl/place_route.tcl`), and extracting its wires for the study (`tcl/extract_block.tcl`) |
| KLayout's Python module | streaming the block's GDS and drawing it (`scripts/stream_block.py`) |

`signoff run signoff/ulrec.toml` prints one verdict on its last line. Only
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed
is listed in `signoff/pending` with its reason; that list also holds every part
of the plan that is not built yet (`ulrec-todo:` rows) and every stretch figure
not met (`ulrec-stretch:` rows). No release is cut while it holds a row.

## Layout of the repository

| path | content |
|---|---|
| `tcl/ulrec/` | Tcl package: row template, drawing layer, stage, network, tap, fill and tie generators, LEF and Verilog writers, chain bench and its figures, the energy estimate and its calibration bench, row and tap arithmetic of the block flow, its load rule, the characteriser with its Liberty writer and reader, the studies, the SPEF reader of the wire study and the datasheet writer |
| `tcl/ulrec/cells/` | one generator call per cell; a network cell's file also states its function and networks (`doc/template.md`, Network stages) |
| `cells/` | schematics, written directly as SPICE subcircuits |
| `lef/`, `verilog/` | committed views, written by `tcl/write_views.tcl` |
| `lib/` | committed Liberty of each corner, written by `tcl/characterise.tcl` |
| `benches/` | chain bench decks (plain, wired, with wire between the rails, and the static chain of sg13g2_inv_1) and the energy calibration deck, written by `tcl/write_views.tcl` (see `doc/chain.md` and `doc/energy.md`), and the threshold bench `threshold.sp`, kept as a plain deck (see `doc/cells/inverters.md`) |
| `blocks/` | block netlists and floorplans, placed and routed by `tcl/place_route.tcl` |
| `scripts/` | machine setup, and the KLayout script that streams a block to GDS |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `tests/` | tcltest suite (`tests/all.tcl`), test inputs in `tests/cases/`, planted faults in `tests/faults/`, and `tests/misses`, the cases that fail today and stay in the suite |
| `doc/` | row template, cell sizes, the chain bench and its results, the energy estimate (`doc/energy.md`), the cell datasheets and the inverters' redesign for the slow corner and the XOR2 sizing (`doc/cells/`), the studies (`doc/studies/`), the showcase block (`doc/blocks.md`), and the design review table |
