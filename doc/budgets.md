# Budgets

CI prints the wall time of each stage. The figures below are from the run of `.ci/run` on a clean clone of the commit that added the routed block, on a machine with 8 cores, where every stage that runs ngspice or KLayout used all of them.

| stage | wall time (s) | what it runs |
|---|---|---|
| environment | 6 | the Python 3.12 environment, from uv's cache |
| views | 9 | layout sources, CDL and LEF of every cell |
| layout | 24 | one process builds every GDS, most of it gdsfactory's import |
| kit LVS | 49 | the kit's KLayout LVS on each logic cell between taps |
| second extraction | 10 | klayout-pex on axrail_sdmlp_1 |
| extraction | 2 | `signoff extract` of the logic cells |
| characterisation tt | 101 | ten cells, 7 × 7 grids |
| characterisation ss | 140 | the same at ss |
| models | 28 | Liberty, setup and hold of the SDMLp cell, balance figures |
| block | 40 | OpenROAD-flow-scripts on the routed block |
| test | 204 | pytest and `signoff run`, whose fault replays took most of it |
| whole run | 613 | |

The plan budgeted 2 minutes for the layout of every cell, 10 minutes for the block on 2 cores and 45 minutes for the whole of CI on 2 cores. The layout and the block are well inside theirs. Characterisation takes 241 s of the run's 613 s on 8 cores. A whole `make` (views, layout, extraction and characterisation of the whole library at both corners) took 20 min 49 s of CPU and 3 min 50 s of wall time on 8 cores, against the plan's 25 minutes of CPU for characterisation alone. On 2 cores the characterisation stages will take about four times as long, and the whole run about 25 to 30 minutes, which we have not measured.
