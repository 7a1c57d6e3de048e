# Flatch

Flatch generates IHP SG13G2 standard cells for MOUSETRAP bundled-data
pipelines from transistor netlists. Each cell is placed and routed by models
that Rust writes as SMT-LIB2 for z3 and as CP-SAT protobuf text for OR-Tools,
and every cell carries a proof that it does not fit one site narrower. The
template (track grid, device bands, well and implant edges, tap distance) is
derived from the kit's own rule values, so no rule number is typed into the
source. The proof holds within the restrictions listed in the note Width proof
(section Restrictions), which says where our models allow less than the kit's
rules.

## Building and testing

```
make          # builds the library into build/ (GDS, LEF, proof records, site LEF, track Tcl, Liberty, Verilog)
make test     # unit tests, the library, width cases, proof records, fault stand-in and signoff run
```

The width cases in `tests/cases/width`, the M1.e cases that
`tests/wide_lines.rs` draws and the netlists of `tests/fixtures/replay` are
drawn by the same generator and held to the kit's drc, lvs and lef by
`signoff` in configurations of their own. `make proofs` replays every proof
record side by side: hashes, the record's form and ledger against its
budget, every solve made again as it was made (each must give its recorded
status, count and core, and each run-out must run out again), every cut
under its core alone, the final relaxation, the routed solution checked in
the other solver's model, and for cells of up to six devices every order
refuted at W - 1 (on z3, and on CP-SAT where z3 leaves it undecided) with the
combined model's answers compared. A cell whose W - 1 is not decided is drawn only under a hand-written
row `todo:proof:CELL` in `signoff/pending`, and `make fault-cell` draws a
patched cell without a proof (`flatch cells --no-proof`). `make report` writes `reports/cells.md`,
with the scale cases of `tests/cases/scale`, the random netlists of
`tests/fixtures/random` and both solvers on the same models. `make scale`
runs the scale cases and the random netlists alone; it is a benchmark and not
part of `make test`. `FLATCH_JOBS` limits the cells or orders solved at once
(one a core by default).

A cell whose search runs out of a part of its budget fails with one line
that gives the width being decided, the widths already settled below and
above it, what the cut loop did before the combined model, the count spent
of that part at the width and on the cell, and the `--budget` key that
raises it (`--budget combined:cp-sat=COUNT`). A drawing solve that runs out
does not fail the cell, which is drawn from its routed solution, and
`flatch cells` prints a note saying so with the key to raise.

After the cells are drawn, `make` extracts them with `signoff extract`,
characterises them in ngspice at tt and ss (`flatch char`, the note
Characterisation) and writes `build/lib/flatch_tt.lib`,
`build/lib/flatch_ss.lib` and the Verilog models in `build/verilog`.
`make views` copies the LEF, Liberty and Verilog into `lef/`, `lib/` and
`verilog/`, where `signoff` holds them to the built ones. `make char-report`
repeats the characterisation and writes `reports/characterisation.md`, our
figures beside the kit's Liberty.

The central circuits are sized on the schematic by the studies in the note
Matched delay. `make studies` runs the sweeps that chose the sizes in
`cells/`, and `make study-point`, which `make test` runs, simulates the
committed schematics of `fl_xnor2_1`, `fl_dlhq_1` and `fl_dly4_1` at tt and ss
beside the kit's cells as `signoff extract` gives them. It fails when a run
fails, when a schematic figure misses the specification's limit or when one
of its second checks disagrees.

`make test` ends with `signoff run signoff/flatch.toml` and prints
`signoff/pending`. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN
means that every failing item stands in `signoff/pending` with its reason, and
`make test` fails on SIGNOFF FAIL or SIGNOFF ERROR. CI runs `.ci/run`, which
installs what it uses and then calls `make test`.

## Tools

| Tool | Used for |
|---|---|
| `signoff` | the project's sign-off: DRC and LVS with the kit's decks, abutment, extraction, LEF and the specification's rows |
| IHP SG13G2 under `$PDK_ROOT` | rule values, Liberty areas of the kit's cells |
| Rust (cargo, stable) | the `flatch` generator; crates `gds21`, `lef21`, `toml`, `serde_json`, `sha2` and `chrono` from crates.io |
| Python 3 with `venv` | `.venv` with `z3-solver` and `ortools` (pinned in `solver/requirements.txt`) and `klayout` (pinned in `tests/requirements.txt`) from PyPI; the relaxation and the combined model run on OR-Tools CP-SAT, and each order's routing and the drawing models on z3 |
| ngspice | the characterisation (`flatch char`) and the circuit studies in `benches/`, with the kit's `cornerMOSlv.lib` and `.spiceinit` |
| GNU make, patch, git | build and the fault copy |

## Status

| Cell | State |
|---|---|
| `fl_inv_1` | 3 sites, below the kit's `sg13g2_inv_1` (5.44 um2); passes drc, abutment, lvs, pex, lef and original, and logic, liberty and arcs at tt and ss |
| `fl_tap` | 2 sites, tap and endcap; passes drc, abutment, lvs, pex, lef and original; in the Liberty as a cell with no logic |
| `fl_xnor2_1` | 8 sites (12.902 um2), below the kit's `sg13g2_xnor2_1` (14.515 um2), each loop event on its own branch; passes drc, abutment, lvs, pex, lef and original, and logic, liberty and arcs at tt and ss |
| `fl_dlhq_1` | 9 sites (14.515 um2), below the kit's `sg13g2_dlhq_1` (30.845 um2), C2MOS with a clocked keeper; passes drc, abutment, lvs, pex, lef and original; logic passes, and it is not in the Liberty until its constraints are characterised |
| `fl_dly4_1` | 9 sites (14.515 um2), below the kit's `sg13g2_dlygate4sd3_1` (16.330 um2), four stages of the latch-plus-logic structure; passes drc, abutment, lvs, pex, lef and original, and logic, liberty and arcs at tt and ss |
| `fl_buf_2`, `fl_fill_1`, `fl_tie`, `fl_ckmux2_1`, `fl_c2mos_1`, `fl_dlclkp_1` | not built yet, listed in `signoff/pending` |

The search first finds a width that routes and then proves one site
narrower, with the combined model on CP-SAT where the relaxation and the cut
loop do not settle it. Of the scale cases in `tests/cases/scale`, the
12-device C2MOS latch `c2mos_latch` is drawn at 9 sites with 8 sites closed
by the combined model, in 58.3 M of CP-SAT and 83.7 M of z3 for finding, and
`mux2` (12 devices) and `bufchain` (16) are drawn with W - 1 closed by the
relaxation. `tgmux2` (12), `ao222` (16) and `dlatch_buf` (18) route no
proposal within their finding budget and stand in `signoff/pending` with the
counts reached (`reports/cells.md`, section Scale). `latch_full_band` is
`fl_dlhq_1` with devices as wide as their bands, which the search does not
decide near the width of the narrower latch, so the circuit studies keep
their widths short of the bands.

The three random netlists of `tests/fixtures/random`, which the search left
undecided or undrawn at 655a409, are decided within the cell budget in the
run of `make report` of 2026-12-23 18:06 UTC: `rf_20261223_5` and
`rf_20261223_10` at 8 sites with 7 closed by the combined model, and
`rf_20261223_25` at 7 sites with 6 closed by the relaxation. All three pass
drc, lvs and lef in a probe `signoff` run. Since the enumeration refutes the
orders at W - 1 only, `rf_20261223_5`'s record replays (all 720 orders
refuted at 7 sites on z3, a check-proof run of 2026-12-23 at 22:00 UTC).
The twelve netlists of `tests/fixtures/replay`, from a probe of the width
proof and a random draw, are part of `make test` and replay to a verdict.

Widths, areas and solver counts of the last recorded run are in
`reports/cells.md` (`make report`). The fault `drop_cnt_f` is built and fails
the kit's Cnt.f, but `signoff`'s fault check cannot count it while cells are
missing. The row `flatch:faults:drop_cnt_f` gives the reason, and
`make fault-standin` stands in.

## Layout of the repository

| Path | Contents |
|---|---|
| `src/` | characteriser and the Liberty and Verilog writers (`char/`), Liberty reader (`liberty.rs`), rules reader, template, netlist, placement relaxation (`place.rs`), routing model by shape kind (`route/`: Metal1, Metal2, pins), width search and proof records (`proof.rs`), run-out messages (`messages.rs`), solver interface (`solver.rs`) above the SMT-LIB terms (`smt.rs`) and the CP-SAT translation (`cpsat.rs`), GDS and LEF writers |
| `cells/` | cell schematics (SPICE) |
| `verilog/` | Verilog models of the cells, written by `flatch verilog` |
| `lib/` | Liberty at tt and ss, written by `flatch char` |
| `lef/` | committed LEF, rebuilt by `make views` and compared by `signoff` |
| `solver/` | `solve.py`, the driver for z3 (`.smt2`) and OR-Tools CP-SAT (`.pbtxt`) |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `tests/` | Rust and Python tests, cases in `tests/cases/` (width cases and their sign-off configuration in `tests/cases/width/`), netlists made outside the project in `tests/fixtures/`, the fault patches in `tests/faults/` |
| `doc/` | design review, width proof, matched delay (the circuit studies), characterisation, rules for parts not built yet |
| `reports/` | `cells.md`, written by `flatch cells --report`, and `characterisation.md`, written by `make char-report` |
| `benches/solver/` | z3 and CP-SAT on the same placement and routing models (`cargo bench --bench solver`) |
| `benches/` | ngspice decks of the circuit studies (`controller.sp`, `latch.sp`, `latch_hold.sp`, `dly4.sp`) and their driver `study.py` |
