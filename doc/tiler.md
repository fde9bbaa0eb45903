# The ROBDD tiler

The tiler reads a function from a Berkeley PLA file (`axrail/tiler/pla.py`, types f and fr, with no don't-care) and builds its ROBDD with CUDD through the `dd` package, over one variable order or every order (`axrail/tiler/tiler.py`). Outputs share one diagram. Every non-terminal node becomes one dual-rail cell, axrail_sdmlp_1 or with `--cell axrail_sdmlps_1` the select-symmetric cell, a bare literal included, and a node and its complement are one cell, since CUDD keeps them as one node with complemented edges. Terminals are the outputs of one axrail_tie.

    make tiler

runs `python -m axrail.tiler.tiler tests/cases/tiler/proof.pla --all-orders --brute-force --verilog build/tiler/proof.v --bench build/tiler/tiler_proof.sp --block build/tiler/axrail_block.v`. The bench, the routed block's Verilog and its rows for placement are committed as `benches/tiler_proof.sp`, `block/axrail_block.v` and `block/tiled_rows.tcl`, and signoff's `rebuilt` check compares each with the fresh copy. It prints each order's cell count, checks each against a brute force that builds the order's diagram in a fresh manager and takes CUDD's own shared node count, and builds the first order of least count. The proof case, f = a·b + (c ⊕ d), takes 4 cells in the order a, b, c, d and 7 in d, b, c, a, and its diagram has complemented edges and a literal node (the node of d, which reads the ties).

## Clocking

Each variable level has its own axrail_pdbuf_2, whose select pair is the level's variable and its complement gated by the level's clock. That clock is CLK gated by an axrail_mux2_1 (A0 tied low, S on CLK) with a delayed copy of the clock of the level below, and the bottom level's with a delayed copy of CLK. So rises climb the diagram, and every fall comes from CLK through one gate. The delay is a chain of axrail_buf_1, as many as 1.5 times one SDMLp evaluation at ss needs. At the Liberty point the Verilog models use (329.4 ps transition, 64.8 fF), the slowest select-to-output rise at ss is 569.3 ps and a buffer's faster edge 504.9 ps in the Liberty of commit d213e27, so each level has two buffers. Both figures are read at that one heavy load, while the buffers in the chain drive one buffer each, so the sizing is a first one. The bench after extraction below shows that it holds, and the routed block's margins in `doc/block.md` bound it with OpenSTA at tt and ss (least rise margin 148.7 ps at tt). Only a drive of 2 exists for the pre-discharge buffer, so no level's drive is chosen for its fan-out yet.

## Outputs and bench

The tiler writes the block's structural Verilog (dual-rail ports `a`/`a_n` for each input and `f`/`f_n` for each output, plus CLK), a placement hint beside it (`.place`, each node's instance with its level as a column), and an ngspice deck of the same block. `tests/test_tiler.py` simulates the Verilog with Icarus on the cells' models over every input of the proof case, in two orders, and of a two-output case whose outputs share a node.

The deck (`benches/tiler_proof.sp`) is the bench `tiler_proof` of `signoff/axrail.toml`, so signoff runs it on the cells it extracts at tt and ss. Each input takes a whole cycle of 3 ns of pre-discharge and of evaluation long enough for every level, after one cycle that repeats the last input. Inputs change halfway through the pre-discharge. At the end of each evaluation every output rail is read against the truth table (above 0.8 of the supply for the true value, under 0.2 for the other). In each cycle each rail pair, and each select pair, must show exactly one rise across half the supply. For every edge of the diagram the deck also prints the least rise and fall margin over the cycles (`rise_margin_*`, `fall_margin_*`, in ps, as `doc/block.md` defines them, from where each pair's summed level passes half the supply), and `margin_unclear` counts the windows in which a pair crossed other than once. The deck prints the count of wrong outputs, the count of pairs that did not rise exactly once in a cycle, the count of pairs whose rails both rose in one, and the mean, spread and standard deviation over the inputs of the energy per cycle from VDD and the drivers of CLK and every input, as `doc/energy.md` defines it.

## Results

Made by `signoff run signoff/axrail.toml` (its bench `tiler_proof`) in the 2-core `.ci/run` of commit d213e27, at tt and at ss, on the netlists that signoff extracts from the cells as now drawn, with the deck that `make tiler` wrote. The margins are those of the table in `doc/block.md`, whose last columns come from this bench, and the same block tiled with axrail_sdmlps_1 is compared in `doc/energy.md`.

| figure | tt | ss |
|---|---|---|
| outputs that miss the truth table | 0 | 0 |
| pairs that did not rise exactly once in a cycle | 0 | 0 |
| pairs whose rails both rose in a cycle | 0 | 0 |
| mean energy per cycle (fJ) | 451.48 | 361.96 |
| spread over the inputs (%) | 2.98 | 2.86 |
| standard deviation over the mean (%) | 0.96 | 0.92 |

The block holds four SDMLp cells, one tie, and for each of its four levels two buffers, a gate and a pre-discharge buffer. One SDMLp cell alone costs 34.23 fJ a cycle at tt in the energy bench (`doc/energy.md`), and four times that is about 137 fJ of the block's 451 fJ, though the cells' loads in the block differ from the bench's 5 fF. The rest goes to the level clocks, since every cycle each level's buffers, gate and select buffer switch up and down, but this bench does not measure the parts apart. The spread over the inputs comes mostly from the inputs themselves, since between 1 and 4 input rails rise at the start of a cycle as the count steps through the 16 values.

The fault `tiler_first_wiring` (`tests/faults/tiler_first_wiring.patch`) wires each cell to its children's true rails on Ip1 and Ip2, as the plan first did, and signoff's `faults` check requires the truth-table row to fail on it.

This note also holds the rules that the tiler follows, which the second review of the plan added. Each is backed by a schematic run of `make review` (ngspice-45, IHP SG13G2 models at mos_tt, 1.2 V, 2 fF on every output, no extraction).

## Rail polarity

An SDMLp cell inverts: with its select high, Out is the complement of the selected Ip input, because Out is driven by the inverter on node x. A node's true value therefore appears on Out only when its Ip1 and Ip2 inputs carry the complement rails of its children. The tiler connects every child, terminal and input as follows.

| cell input | takes |
|---|---|
| Ip1, Ip2 | the child's complement rail (Outbar of a child cell, the false rail of an input, the opposite tie of a terminal) |
| Ip1N, Ip2N | the child's true rail |

A reader of a complemented node takes the node's Outbar in place of its Out. With the plan's wiring (Out read as the true rail), `benches/review/tiler_polarity.sp` built f = a ? b·c : d from two cells and gave the wrong value in 8 of 16 input cases. With the rails swapped as above, all 16 were right.

The tiled block is simulated against the function's truth table at tt and ss, over every input, and a mismatch fails.

## Fall order

Every level's select must be low before any rail of its children falls. In `benches/review/select_fall_order.sp`, a parent select that fell 60 ps after its child's let the parent's second rail rise in 8 of 16 cycles, and 40 ps or less gave none. The same gating cell therefore drives every level, the bottom one included, so all selects fall through equal paths. After routing, the block is timed at tt and ss to show that each parent's select falls before every child rail that it reads. The least such margin is 128.2 ps at tt and 208.6 ps at ss, at the parent's pins (`doc/block.md`).

## Every node is a cell

Each non-terminal node of the ROBDD is one SDMLp cell with its select on the node's variable, a node for a bare input literal included. A literal node takes tie outputs as its data, so its output pair is pre-discharged every cycle like any other. Only a node that is the complement of another is not built, and its readers take that node's other rail. The brute-force search over variable orders counts nodes by the same rule.
