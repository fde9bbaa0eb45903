# Budgets

CI must end within 45 minutes on a machine of 2 cores. `.ci/run` writes each stage's wall time to `build/ci/stages.log` and at its end prints it beside the budget below (`axrail.budgets`). The comparison is a report and gates nothing, because stage times on a shared machine vary from run to run. A stage missing from the log or a time that cannot be read does fail the run, since then the report itself is broken.

## Stage budgets

| stage | budget on 2 cores (s) | what it runs |
|---|---|---|
| tools | 15 | the machine's tools and the kit are present |
| environment | 30 | the Python 3.12 environment, from uv's cache |
| views | 120 | layout sources, CDL and LEF of every cell, one worker a core, the largest cells first |
| layout | 60 | one process builds every GDS, most of it gdsfactory's import |
| kit LVS | 90 | the kit's KLayout LVS on each logic cell between taps, one row a core |
| second extraction | 30 | klayout-pex on axrail_sdmlp_1 |
| extraction | 15 | `signoff extract` of the logic cells |
| characterisation tt | 300 | the logic cells, 8 × 8 grids |
| characterisation ss | 300 | the same at ss |
| models | 60 | balance extraction, setup and hold of both SDMLp cells at once, Liberty, Verilog and datasheets |
| block | 120 | OpenROAD-flow-scripts on the routed block, then its counts, margins, pair table and bench |
| disable arcs beside the kit | 15 | the kit's tri-state cells through our disable runs |
| tiler | 15 | the proof case's counts, brute force, Verilog and benches |
| test | 1530 | pytest, then `signoff run` with its fault replays |
| whole run | 2700 | |

Characterisation on the 8 × 8 grid, each edge a transient of its own, costs about 7.5 s of CPU per timing group and corner (47 groups, 697 s of CPU for both corners in `make char` of commit 6b7808b on 8 workers). On 2 cores a cell added later therefore costs about 4 s of wall time per timing group in each characterisation stage, 8 s for both corners. signoff's `arcs` and `logic` checks and the between bench grow with the cells as well. The next release's 66 groups would add about 8 minutes to characterisation alone, so the release that adds them must cut elsewhere or state its overrun.

## Runs after the cuts

`.ci/run` on clean clones of commit d213e27 with an empty HOME: pinned with `taskset -c 0,1` and nothing else of ours running, and then on all 8 cores, beside which only two short pytest runs of ours ran. The 2-core run ended green in 2,281 s (38 minutes) and the 8-core run in 1,378 s (23 minutes).

| stage | d12197f, 2 cores (s) | d213e27, 2 cores (s) | d213e27, 8 cores (s) |
|---|---|---|---|
| tools | 7 | 0 | 1 |
| environment | 17 | 16 | 9 |
| views | 345 | 80 | 51 |
| layout | 44 | 30 | 39 |
| kit LVS | 119 | 52 | 16 |
| second extraction | 21 | 17 | 19 |
| extraction | 8 | 6 | 3 |
| characterisation tt | 1137 | 246 | 69 |
| characterisation ss | 1169 | 236 | 60 |
| models | 75 | 42 | 43 |
| block | 96 | 86 | 82 |
| disable arcs beside the kit | 7 | 4 | 4 |
| tiler | 5 | 5 | 4 |
| test | 2990 | 1461 | 978 |
| whole run | 6040 | 2281 | 1378 |

In the 2-core run of d213e27 the test stage held pytest (775 tests, 95 s) and `signoff run` (about 1,350 s), which ended SIGNOFF OPEN with only the goal `area_ratio_mux4_1` open. signoff's report gave `arcs` 835 s, `logic` 825 s, `spec` 824 s, `faults` 526 s, `abutment` 91 s, `routed` 67 s and `drc` 24 s. The benches took `routed_proof` 260 and 277 s, `tiler_proof` 202 and 221 s, `tiler_proof_sdmlps` 195 and 202 s and `energy` 51 and 73 s at tt and ss. The fault replays took 38 to 44 s each, but `tiler_first_wiring` 371 s. On 8 cores signoff took about 880 s, of which `spec` 404 s and `faults` 473 s. The faults check starts when the other checks have ended, so the replay of the tiler bench made the last seven to nine minutes of both runs.

## Runs of the review repairs

The review repairs added CI work: a test that runs the flow's synthesis step on an 8 x 8 multiplier (13 s of pytest on 2 cores), three labelled rows through the kit's LVS (about 13 s), the routed pair row's post script, and 115 more tests. `.ci/run` on two clean clones of commit 293a1fc with an empty HOME, started together: one pinned with `taskset -c 0,1`, the other with `taskset -c 2-7`. The 2-core run ended green in 2,171 s (36 minutes) and the 6-core run in 1,413 s (24 minutes). Both ended SIGNOFF OPEN with only `routed_pair_balance` and the goal `area_ratio_mux4_1` open, each in `signoff/pending`.

| stage | 293a1fc, 2 cores (s) | 293a1fc, 6 cores (s) |
|---|---|---|
| tools | 0 | 0 |
| environment | 14 | 9 |
| views | 77 | 50 |
| layout | 39 | 35 |
| kit LVS | 54 | 22 |
| second extraction | 17 | 17 |
| extraction | 6 | 3 |
| characterisation tt | 230 | 89 |
| characterisation ss | 225 | 77 |
| models | 42 | 42 |
| block | 96 | 85 |
| disable arcs beside the kit | 4 | 4 |
| tiler | 6 | 6 |
| test | 1361 | 974 |
| whole run | 2171 | 1413 |

In the 2-core run pytest took 118 s for 890 tests and `signoff run` about 1,240 s: `arcs` 786 s, `logic` 776 s and `spec` 764 s side by side, then `faults` 452 s. The 2-core run is 110 s shorter than that of d213e27 though it does more, and the two runs shared the machine's disk and memory, so we take its stage times as a measure of this commit and not of the cuts.

## The 2-core run before the cuts

`.ci/run` on a clean clone of d12197f with an empty HOME, pinned with `taskset -c 0,1`. This session's other work ran on the other six cores of the machine throughout. The whole run took 6,040 s, and its stages stand in the first column of the table above.

The test stage held pytest (1,180 s), the second extraction, the models, the block and the disable runs a second time (about 200 s), and `signoff run` (about 1,610 s). signoff runs its checks side by side, so their times overlap. Its report gave these wall times on 2 cores:

| check | seconds |
|---|---|
| arcs | 1046 |
| spec | 1021 |
| logic | 990 |
| faults | 567 |
| abutment | 97 |
| routed | 78 |
| drc | 65 |
| lvs, pex | 16 each |
| rebuilt, liberty, lef, original, lock | under 10 each |

The benches of `spec` took these wall times, read from their logs' times: `routed_proof` 348 (tt) and 382 (ss), `tiler_proof` 231 and 229, `tiler_proof_sdmlps` 243 and 248, `energy` 43 and 70, the three balance commands 2 to 66 each. The fault replays run on one core each: `tiler_first_wiring` 405 s (the tiler bench at both corners), `swap_s_ip1` 104 s (the logic check of all 17 cells), and `cut_outbar`, `lengthen_x` and `remove_x_contact` 42 to 53 s each, most of it the copy of the project and gdsfactory's import in the rebuild.

pytest's slowest tests were those that drew cells again:

| test | seconds |
|---|---|
| `test_lef.py` fixture, every cell drawn | 377 |
| `test_views.py::test_builds_every_view_as_committed` | 258 |
| `test_static.py::test_mux4_routes` | 185 |
| `test_static.py::test_pins_cover_pin_columns_on_pin_tracks[axrail_einvn_2]` | 79 |
| `test_static.py::test_placements_are_tried_narrowest_first`, both floor orders | 55 and 54 |
| `test_kit_lvs.py`, three runs of the kit's LVS | 16, 15 and 8 |
| `test_mirror.py::test_same_inputs_give_equal_layout_sources[axrail_sdmlp_1]` | 14 |

## Cuts

Every check, test, bench row, fault replay and corner that ran before still runs. What went is work done twice or done slowly.

| cut | before | after | measured on |
|---|---|---|---|
| The router skips another net's shape that lies at least the space away along x or y before it computes the distance, which gives the same answer, and keeps each bar, pad, cut, move and toll once computed | axrail_mux4_1 drawn in 256 s | 44 s | one core, views byte-equal |
| A placement floor is planned only once the next candidate could be its own, in the same order as before | axrail_einvn_2 drawn in 59 s | 24 s | one core, views byte-equal |
| The views stage draws the largest cells first, one worker a core | views stage 345 s | 80 s | the 2-core runs, with the two cuts above |
| Tests read the views, the drawn cells (`build/generated/drawn`), GDS, extracted netlists and runs that the stages built, through one session fixture; the searches are tested on small synthetic cells | pytest 1,180 s | 95 s | the 2-core run of d213e27 |
| `make test` runs no stage again: balance, the second extraction, models, derived views, the block and the disable runs leave stamps | about 200 s in the test stage | 0 | `make -n test` after the stages prints only pytest and signoff |
| Characterisation: ngspice's truncation error sets the step in place of a 10 ps cap, runs altered in one session, a two-state arc screened at the grid's corners and middle, enable runs stopped after their edge, pin charge and leakage one deck a cell | 2,372 s of CPU at tt, 2,282 at ss | 480 and 477 | 4 workers |
| The kit's LVS runs one row a core | 119 s | 52 s | the 2-core runs |
| Setup and hold of both SDMLp cells run at once | models stage 75 s | 42 s | the 2-core runs |
| The fault `swap_s_ip1` judges the logic of the one cell it changes | 63 s of replay | about 3 s | the logic check of axrail_sdmlp_1 alone, unpatched, on 2 cores |

pytest collected 657 tests before the cuts and 775 after. Three tests of the searches moved from real cells to small synthetic ones, and each says so in a comment: `test_static.py::test_placements_are_tried_narrowest_first` (a NAND3, was axrail_einvn_2), `test_static.py::test_first_order_is_freed_by_negotiation` (a grid of four columns, was `test_mux4_first_order_is_freed_by_negotiation` on axrail_mux4_1) and `test_mirror.py::test_same_inputs_give_equal_layout_sources` (two synthetic dual-rail cells, was axrail_sdmlp_1 and axrail_pdbuf_2). The real cells are held by the views stage, whose output the tests and signoff's `rebuilt` check compare with the committed views byte for byte.

The characterisation tables moved with the new step. Against the tables of the 10 ps cap, every delay and slew at a load above 1 fF lies within 1 % or 0.5 ps, largest 0.95 %. In the 1 fF column and the three-state release tables, 631 entries moved further, up to 12.6 % on a slew of 11 ps. Each of these was run again with a 0.5 ps step, and the new value lay nearer that run in 630 of them, because a 10 ps step is coarse for an edge of 10 to 50 ps. Energies moved by at most 0.056 fJ, and by at most 0.9 % where they are above 1 fJ. Liberty, Verilog, datasheets and the notes that read them were rerun.

## What is left

- signoff's own checks took about 23 minutes of the 2-core run of d213e27, and their work follows from the library (arcs, logic) and the benches. A bench's time step sets its figures: `tiler_proof` at 10 ps in place of 5 ps halved its time and moved its mean energy by 0.9 %, so the benches keep their step.
- `tiler_first_wiring` replays the tiler bench at both corners on one core, 371 s in the 2-core run, after every other check.
- axrail_mux4_1 costs about 20 s of CPU per group and corner against 6.5 s for the other cells, because it has 30 devices and screens every side state of its arcs at the grid's middle point.
- The three tests of `test_kit_lvs.py` that run the kit's LVS take about 35 s on 2 cores.

## Runs of the characteriser's own grid and settled edges

The characteriser's own 8 × 8 grid, each edge from its operating point and the between bench's added cases made the characterisation and the bench runs longer. `.ci/run` on two clean clones of commit 803d017 with an empty HOME, started together: one pinned with `taskset -c 0,1`, the other with `taskset -c 2-7`. The 2-core run ended green in 1,624 s (27 minutes) and the 6-core run in 928 s (15 minutes). Both ended SIGNOFF OPEN with `arcs` open on the three-state cells' 'tool:' rows and `routed_pair_balance` and the goal `area_ratio_mux4_1` open, each in `signoff/pending`. The views stage, whose work did not change, took 36 s against 77 s in the 2-core run of 293a1fc, so this machine is faster than the one of that run, and the columns do not measure the change alone.

| stage | 803d017, 2 cores (s) | 803d017, 6 cores (s) |
|---|---|---|
| tools | 0 | 1 |
| environment | 8 | 4 |
| views | 36 | 23 |
| layout | 20 | 19 |
| kit LVS | 26 | 11 |
| second extraction | 9 | 8 |
| extraction | 3 | 2 |
| characterisation tt | 183 | 68 |
| characterisation ss | 186 | 71 |
| models | 21 | 25 |
| block | 44 | 44 |
| disable arcs beside the kit | 2 | 2 |
| tiler | 3 | 3 |
| test | 1083 | 647 |
| whole run | 1624 | 928 |

In the 2-core run pytest took 79 s for 960 tests and `signoff run` about 1,000 s: `arcs` 687 s, `spec` 692 s and `logic` 130 s side by side, then `faults` 311 s. On 6 cores signoff's report gave `spec` 315 s, `arcs` 56 s and `faults` 247 s.
