# The ROBDD tiler

The tiler reads a function from a Berkeley PLA file (`axrail/pla.py`, types f and fr, with no don't-care) and builds its ROBDD with CUDD through the `dd` package, over one variable order or every order (`axrail/tiler.py`). Outputs share one diagram. It counts one cell for each non-terminal node, a bare literal included, and one for a node and its complement together, since CUDD keeps them as one node with complemented edges.

    python -m axrail.tiler tests/cases/tiler/proof.pla --all-orders --brute-force

prints each order's count, checks each against a brute force that builds the order's diagram in a fresh manager and takes CUDD's own shared node count, and prints the least. The proof case, f = a·b + (c ⊕ d), takes 4 cells in the order a, b, c, d and 7 in d, b, c, a. The cells, their wiring, the clocking and the generated Verilog and bench are not built yet.

This note also holds the rules that the rest of the tiler must follow, which the second review of the plan added. Each is backed by a schematic run of `make review` (ngspice-45, IHP SG13G2 models at mos_tt, 1.2 V, 2 fF on every output, no extraction).

## Rail polarity

An SDMLp cell inverts: with its select high, Out is the complement of the selected Ip input, because Out is driven by the inverter on node x. A node's true value therefore appears on Out only when its Ip1 and Ip2 inputs carry the complement rails of its children. The tiler connects every child, terminal and input as follows.

| cell input | takes |
|---|---|
| Ip1, Ip2 | the child's complement rail (Outbar of a child cell, the false rail of an input, the opposite tie of a terminal) |
| Ip1N, Ip2N | the child's true rail |

A reader of a complemented node takes the node's Outbar in place of its Out. With the plan's wiring (Out read as the true rail), `benches/review/tiler_polarity.sp` built f = a ? b·c : d from two cells and gave the wrong value in 8 of 16 input cases. With the rails swapped as above, all 16 were right.

The tiled block is simulated against the function's truth table at tt and ss, over every input, and a mismatch fails.

## Fall order

Every level's select must be low before any rail of its children falls. In `benches/review/select_fall_order.sp`, a parent select that fell 60 ps after its child's let the parent's second rail rise in 8 of 16 cycles, and 40 ps or less gave none. The same gating cell therefore drives every level, the bottom one included, so all selects fall through equal paths. After routing, the block is timed at tt and ss to show that each parent's select falls before every child rail that it reads.

## Every node is a cell

Each non-terminal node of the ROBDD is one SDMLp cell with its select on the node's variable, a node for a bare input literal included. A literal node takes tie outputs as its data, so its output pair is pre-discharged every cycle like any other. Only a node that is the complement of another is not built, and its readers take that node's other rail. The brute-force search over variable orders counts nodes by the same rule.
