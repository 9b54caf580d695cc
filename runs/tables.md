# Tables of one's own

A size table of one's own is built by `make SIZES=path/NAME.tbl` into `build/NAME/` and signed off by `signoff run signoff/table.toml -D table=NAME`. `.ci/run` does both for the example table `tests/cases/example.tbl`, two mirrors off the reference sizes.

## Example table

Figures from `.ci/run` on a fresh clone of commit 1007ccb under `taskset -c 0,1`, with an empty HOME and an environment cleared by `env -i` but for PATH. The run ended `SIGNOFF PASS table-example` (lock, lef, lvs, pex, drc and spec).

| cell | row | pattern | worst over the CI corners | sigma of 40 samples at tt |
|---|---|---|---|---|
| `ex_n1to2` (nfet_01v8 1:2, 2/4 um) | `ex_n1to2_ratio` | BAB | 2.7e-8 % (tt) | 3.78 % |
| `ex_p1to8` (pfet_01v8 1:8, 1/4 um stack of two) | `ex_p1to8_ratio` | BBBBABBBB | 5.4e-9 % (fs_hot) | 3.15 % |

The ratio rows are met at the solver's precision, because OUT is held at the voltage of IN and the extraction adds only capacitance. The spread is that of single small units at 20 nA in weak inversion. The whole `.ci/run` took 16 min 20 s, against 10 min 20 s at a04e9fd. Since then it has gained the generated benches of both reference tables in the primitive sign-off (with 40 mismatch samples each), the example table's build, checks and sign-off, and the tests of this change, among them ngspice runs at the model limits. The share of each was not measured.

A table without mirrors signs off too. A table of a 3x2 MiM array of 12.3 um units and a resistor of two res_xhigh_po segments of 0.69 by 8 um ended `SIGNOFF PASS` on its `CELL_units` and `CELL_segments` rows (`signoff run signoff/table.toml -D table=caponly` at commit 174ae97). Before those rows existed, the same table ended `SIGNOFF FAIL` with "no binding row is measured by a bench".

## Trial of the README

A clean clone of commit 38b7259 was tried with an empty HOME, following only the README, with a table of a 1:2 nfet_01v8 mirror of 2/4 um, a 1:8 pfet_01v8 mirror and 3x3 and 3x2 MiM arrays. The table built into `build/mine/` with the reference build unchanged (checksums of every other file under `build/` equal before and after), stayed in place through another `make`, ended `SIGNOFF PASS` in 3.7 s, and its mirror simulated in an ngspice deck written from the README at a ratio of 2.000. The one-call builder printed its build line and passed the layout checks, a placed symbol netlisted with its subcircuit and simulated, and four bad tables (misspelt device, W below the kit minimum, L of 25 um, a reference cell's name) each stopped `make` with one line naming the table, the line and the cell, writing nothing.

One hazard was found. With `addpath build/mine/mag` and `addpath build/mag` in one Magic session, Magic renamed the ring pieces that both folders held under one name (`Cell name conflict: Renaming original cell to ring_ptap_corner__0`), and a `writeall` then left the user's cell naming files that do not exist. Since commit cfe1ff6 the leaf cells of a table's own folder carry the table's name, and the test "tables: a table of one's own builds into build/NAME and leaves the other builds alone" loads a cell of each folder in one session and fails on a rename. The README points that the trial found unclear (setting `PDK_ROOT`, the columns of a row, the xschem batch command, what the ratio row holds) were rewritten in the same commit.
