# Budgets

CI prints the wall time of each stage. The first column is from `.ci/run` on a clean clone of commit e61b8c2 (the routed tiled block), with an empty HOME, on all 8 cores of the machine while other work ran beside it. The second is from commit 7c32614 (the one that drew axrail_mux4_1), also on 8 cores. The last is from an earlier commit, before axrail_mux4_1 and the rule-pitch placement, pinned to 2 cores with `taskset -c 0,1`. It was not repeated for the later commits.

| stage | e61b8c2, 8 cores (s) | 7c32614, 8 cores (s) | 2 cores, earlier commit (s) | what it runs |
|---|---|---|---|---|
| environment | 6 | 9 | 7 | the Python 3.12 environment, from uv's cache |
| views | 135 | 182 | 8 | layout sources, CDL and LEF of every cell, a worker a cell, most of it axrail_mux4_1 in one worker |
| layout | 25 | 25 | 20 | one process builds every GDS, most of it gdsfactory's import |
| kit LVS | 60 | 55 | 51 | the kit's KLayout LVS on each logic cell between taps |
| second extraction | 11 | 12 | 12 | klayout-pex on axrail_sdmlp_1 |
| extraction | 2 | 1 | 3 | `signoff extract` of the logic cells |
| characterisation tt | 215 | 164 | 304 | thirteen cells, 7 × 7 grids |
| characterisation ss | 248 | 121 | 344 | the same at ss |
| models | 29 | 24 | 31 | Liberty, setup and hold of the SDMLp cell, balance figures |
| block | 95 | 56 | 47 | OpenROAD-flow-scripts on the routed block, then its counts, margins, pair table and bench |
| disable arcs | 3 | 5 | | the kit's tri-state cells through our disable runs |
| tiler | 3 | | | the proof case's counts, brute force, Verilog and benches (`make tiler`) |
| test | 1580 | 996 | 350 | pytest and `signoff run` with its fault replays; `make test` also repeats the block and the second extraction |
| whole run | 2413 | 1651 | 1177 | |

Commit e61b8c2 ran the block stage in 95 s, against the plan's 10 minutes on 2 cores. Its test stage grew by ten minutes over 7c32614's, from the tiler's bench and the routed block's bench, each about three minutes of ngspice a corner in `signoff run`, and the pytest cases added since. The commit that draws axrail_sdmlps_1 adds a cell to characterise and the tiler's bench once more with that cell, and was not measured in CI when this table was written.

The plan budgeted 2 minutes for the layout of every cell, 10 minutes for the block on 2 cores and 45 minutes for the whole of CI on 2 cores. The views stage took 135 s on 8 cores for e61b8c2, because routing axrail_mux4_1 takes most of that time in one worker, so the layout budget is missed. On 2 cores the views stage would take about 6 minutes and pytest, which draws the views and axrail_mux4_1 again, longer than on 8. The whole run on 2 cores was not measured for these commits, and at 40 minutes on 8 cores it would not fit 45 minutes on 2.
