# Budgets

CI prints the wall time of each stage. The 8-core column is from `.ci/run` on a clean clone of commit 7c32614 (the one that drew axrail_mux4_1), on all 8 cores of the machine with one pytest run beside it for part of the time. The 2-core column is from an earlier commit, before axrail_mux4_1 and the rule-pitch placement, pinned to 2 cores with `taskset -c 0,1`. It was not repeated for 7c32614.

| stage | 8 cores (s) | 2 cores, earlier commit (s) | what it runs |
|---|---|---|---|
| environment | 9 | 7 | the Python 3.12 environment, from uv's cache |
| views | 182 | 8 | layout sources, CDL and LEF of every cell, a worker a cell, most of it axrail_mux4_1 in one worker |
| layout | 25 | 20 | one process builds every GDS, most of it gdsfactory's import |
| kit LVS | 55 | 51 | the kit's KLayout LVS on each logic cell between taps |
| second extraction | 12 | 12 | klayout-pex on axrail_sdmlp_1 |
| extraction | 1 | 3 | `signoff extract` of the logic cells |
| characterisation tt | 164 | 304 | thirteen cells, 7 × 7 grids |
| characterisation ss | 121 | 344 | the same at ss |
| models | 24 | 31 | Liberty, setup and hold of the SDMLp cell, balance figures |
| block | 56 | 47 | OpenROAD-flow-scripts on the routed block |
| disable arcs | 5 | | the kit's tri-state cells through our disable runs |
| tiler | | | the proof case's counts, brute force, Verilog and bench (`make tiler`); added after the run above, about 2 s here alone |
| test | 996 | 350 | pytest (677 s, one process) and `signoff run` with its fault replays; `make test` also repeats the block and the second extraction. The tiler's bench and its fault, added after this run, put about two more minutes of ngspice a corner into `signoff run` |
| whole run | 1651 | 1177 | |

The plan budgeted 2 minutes for the layout of every cell, 10 minutes for the block on 2 cores and 45 minutes for the whole of CI on 2 cores. The views stage now takes 3 minutes on 8 cores, because routing axrail_mux4_1 takes most of that time in one worker, so the layout budget is missed by a minute. On 2 cores the views stage would take about 6 minutes and pytest, which draws the views and axrail_mux4_1 again, longer than on 8. The whole run on 2 cores was not measured for this commit.
