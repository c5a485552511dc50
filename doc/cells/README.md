# Cell datasheets

Each cell of the library has a sheet here, CELL.md, written by `make datasheets` after a full `make test` and a `make study`.
A sheet takes its chain figures from signoff's spec values of that run (build/signoff/ulrec/spec/values.csv), its energy, operating limits and mismatch yield from the study results in doc/studies, and its pins, devices, size and Liberty tables from the committed LEF, schematics and Liberty files, with the kit's LEF for the nearest kit cell.
Its first line names the commit of the run and that of the study. The sheets are regenerated, never edited.

`make test` writes build/run.txt at its start with the commit it ran on, and the values must be newer than that record.
The script writes no sheet at all when a source is missing or garbled, or when a value that a sheet needs is not in its source, and its message names the cell, the figure and the file.

The account of the inverters' redesign (inverters.md) is a design note, not one of the sheets.
