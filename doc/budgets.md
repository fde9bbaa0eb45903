# Budgets

CI prints the wall time of each stage. The first two columns are from `.ci/run` on clean clones of commits 69c4e99 (which drew axrail_sdmlps_1) and e61b8c2 (the routed tiled block), each with an empty HOME on all 8 cores of the machine. Other work ran beside both, a sweep of three to four workers beside most of 69c4e99's run. The last column is from an earlier commit, before axrail_mux4_1 and the rule-pitch placement, pinned to 2 cores with `taskset -c 0,1`. It was not repeated for the later commits.

| stage | 69c4e99, 8 cores (s) | e61b8c2, 8 cores (s) | 2 cores, earlier commit (s) | what it runs |
|---|---|---|---|---|
| environment | 7 | 6 | 7 | the Python 3.12 environment, from uv's cache |
| views | 152 | 135 | 8 | layout sources, CDL and LEF of every cell, a worker a cell, most of it axrail_mux4_1 in one worker |
| layout | 22 | 25 | 20 | one process builds every GDS, most of it gdsfactory's import |
| kit LVS | 98 | 60 | 51 | the kit's KLayout LVS on each logic cell between taps |
| second extraction | 22 | 11 | 12 | klayout-pex on axrail_sdmlp_1 |
| extraction | 4 | 2 | 3 | `signoff extract` of the logic cells |
| characterisation tt | 275 | 215 | 304 | the logic cells, 7 × 7 grids |
| characterisation ss | 247 | 248 | 344 | the same at ss |
| models | 56 | 29 | 31 | Liberty, setup and hold of the SDMLp cells, balance figures |
| block | 102 | 95 | 47 | OpenROAD-flow-scripts on the routed block, then its counts, margins, pair table and bench |
| disable arcs | 3 | 3 | | the kit's tri-state cells through our disable runs |
| tiler | 5 | 3 | | the proof case's counts, brute force, Verilog and benches (`make tiler`) |
| test | 1367 | 1580 | 350 | pytest and `signoff run` with its fault replays; `make test` also repeats the block and the second extraction |
| whole run | 2361 | 2413 | 1177 | |

The block stage took about 100 s against the plan's 10 minutes on 2 cores. The test stage holds the tiler's benches with each SDMLp cell and the routed block's bench, each about three minutes of ngspice a corner in `signoff run`.

`make least-energy`, the sizing sweep of both SDMLp cells (54 candidates), is not part of CI. It took 6.5 minutes on 8 workers with nothing beside it, and 12.5 minutes on 4 workers beside a CI run.

The plan budgeted 2 minutes for the layout of every cell, 10 minutes for the block on 2 cores and 45 minutes for the whole of CI on 2 cores. The views stage took 135 to 152 s on 8 cores, because routing axrail_mux4_1 takes most of that time in one worker, so the layout budget is missed. On 2 cores the views stage would take about 6 minutes and pytest, which draws the views and axrail_mux4_1 again, longer than on 8. The whole run on 2 cores was not measured for these commits, and at about 40 minutes on 8 cores it would not fit 45 minutes on 2.
