# agcell7

agcell7 is a dense arithmetic standard-cell library for SKY130. Its cells sit in 2.38 um rows of 0.46 um sites, one met1 track lower than sky130_fd_sc_hd, with the well taps in a separate cell. It is built for small multiplier arrays that must take less area than the kit's cells.

Every cell is rebuilt from source: an xschem schematic for the circuit and a Python description for the layout, written as a Magic cell. Magic writes the GDS, Python writes the LEF, our characteriser measures the extracted cells in ngspice for the Liberty and Verilog views, and `signoff` judges what was built.

## Cells

| Cell | Function | Sites | Area (um2) |
|---|---|---|---|
| agcell7__inv_1 | Y = !A | 3 | 3.2844 |
| agcell7__and2_1 | X = A & B | 5 | 5.474 |
| agcell7__buf_2 | X = A | 4 | 4.3792 |
| agcell7__ha_1 | SUM = A ^ B, COUT = A & B | 10 | 10.948 |
| agcell7__fa_28t_1 | SUM = A ^ B ^ CIN, COUT = majority(A, B, CIN) | 18 | 19.706 |
| agcell7__tie_1 | HI = 1, LO = 0 | 3 | 3.2844 |
| agcell7__tap_1 | n-well tap to VPWR, substrate tap to VGND | 1 | 1.0948 |
| agcell7__fill_1, _2, _4, _8 | filler | 1, 2, 4, 8 | 1.0948 per site |

The logic cells have Liberty at four corners in lib/ and Verilog models in verilog/ (doc/characterisation.rst), and doc/results/comparison.rst sets ha_1 and fa_28t_1 beside the kit's ha_1 and fa_1. The other full adders, the compressor and the proof blocks are still to come. signoff/pending lists every item that remains.

## Commands

Run them from the repository's root on a machine of the project's kind. `make` and `make test` install the Python packages they need first.

| Command | What it does |
|---|---|
| `make` | the main job: netlists, layouts, GDS and LEF of every cell into build/, the tap's own tie check and our pin-access check, characterisation of the logic cells at four corners with their Liberty and Verilog, the comparison with the kit's cells, then `signoff run signoff/agcell7.toml` and the pending list |
| `make test` | the same, with the pytest tests before sign-off; CI runs this through `.ci/run` |
| `make compare` | our adders against the kit's ha_1 and fa_1 on one testbench at every corner, into build/compare (doc/compare.rst, results in doc/results/comparison.rst) |

Each stage prints its wall time and its run counts. `make update` copies the netlists, LEF, Liberty and Verilog just built over the committed ones in netlist/, lef/, lib/ and verilog/, and signoff's `rebuilt` check holds the two equal.

The locked specification, signoff/agcell7.limits.toml, is a copy of the one in ../shared/lock. `make lock` copies it again with cp after the lock changes, and `signoff run` compares the locked files with ../shared/lock wherever that folder exists. CI never names the shared folder.

## Sign-off

The project needs the `signoff` command. It builds nothing: it checks the layouts, netlists, views and benches that this repository builds, and its configuration is signoff/agcell7.toml, which includes the locked specification signoff/agcell7.limits.toml.

Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands in signoff/pending with its reason; `make` accepts it and prints the list, but it is not a sign-off. `SIGNOFF FAIL` stops `make`.

## Layout

| Folder | Contents |
|---|---|
| agcell7/ | template, rules, layout writer, netlister, LEF writer, marker, tie and pin-access checks, characteriser, Liberty and Verilog writers |
| cells/CELL/ | xschem schematic and symbol |
| layout/ | one Python description per cell |
| netlist/, lef/, lib/, verilog/ | committed views, generated |
| benches/ | ngspice decks for signoff's benches, the whole-path bench and the comparison with the kit |
| signoff/ | configuration, locked limits, pending list |
| tests/ | pytest tests, own cases, planted faults |
| doc/ | template, cells, characterisation, design review, CI figures |
