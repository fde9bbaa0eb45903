# Budgets

CI prints the wall time of each stage. The figures below are from two runs of `.ci/run` on clean clones: one on all 8 cores of the machine (the commit that added the routed block), and one on a later commit pinned to 2 cores with `taskset -c 0,1`, where every stage that runs ngspice, KLayout or OpenROAD used both.

| stage | 8 cores (s) | 2 cores (s) | what it runs |
|---|---|---|---|
| environment | 6 | 7 | the Python 3.12 environment, from uv's cache |
| views | 9 | 8 | layout sources, CDL and LEF of every cell |
| layout | 24 | 20 | one process builds every GDS, most of it gdsfactory's import |
| kit LVS | 49 | 51 | the kit's KLayout LVS on each logic cell between taps |
| second extraction | 10 | 12 | klayout-pex on axrail_sdmlp_1 |
| extraction | 2 | 3 | `signoff extract` of the logic cells |
| characterisation tt | 101 | 304 | ten cells, 7 × 7 grids |
| characterisation ss | 140 | 344 | the same at ss |
| models | 28 | 31 | Liberty, setup and hold of the SDMLp cell, balance figures |
| block | 40 | 47 | OpenROAD-flow-scripts on the routed block |
| test | 204 | 350 | pytest and `signoff run`, whose fault replays take the most |
| whole run | 613 | 1177 | |

The plan budgeted 2 minutes for the layout of every cell, 10 minutes for the block on 2 cores and 45 minutes for the whole of CI on 2 cores. All three hold, the whole run taking under 20 minutes on 2 cores. Characterisation is the largest stage: a whole `make` (views, layout, extraction and characterisation of the whole library at both corners) took 20 min 49 s of CPU and 3 min 50 s of wall time on 8 cores, against the plan's 25 minutes of CPU for characterisation alone.
