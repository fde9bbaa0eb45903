# Axrail

Axrail draws standard cells for IHP SG13G2 in Python. Each cell starts from a hand-written SPICE subcircuit in `cells/`, the rule values of the kit's own DRC deck and one fixed slice template (`axrail/layout/slice.toml`). Its first constraint is the rail pair: in a dual-rail cell such as the SDMLp precharged mux, Out and Outbar are mirror images with extracted loads within 2 %, so the energy per cycle does not depend on the data. Static cells go through the same flow without the mirror.

Every cell sits on the site `axrail_slice` (0.48 x 3.78 um, nine Metal2 tracks). Logic cells are tapless, and `axrail_tap` ties the NWell and the substrate at least every 36 um and at each row end. The slice's edges, finger widths and gate pitches are derived from the kit's rules in [doc/slice.md](doc/slice.md).

## Views

| view | path | made by |
|---|---|---|
| SPICE, written by hand | `cells/NAME.sp` | |
| gdsfactory layout source | `views/layout/NAME.py` | `axrail.layout.views` |
| CDL | `views/cdl/NAME.cdl` | `axrail.layout.views` |
| LEF abstract with merged pin and obstruction shapes and antenna areas, and the site | `views/lef/NAME.lef`, `views/lef/axrail_slice.lef` | `axrail.layout.views` |
| GDS (never committed) | `build/gds/NAME.gds` | `axrail.layout.gds`, one process for every cell |

Views are generated into `build/generated/` and copied into the tree by `make`. The same stage writes each drawn cell as JSON under `build/generated/drawn/`, which the tests read instead of drawing the cell again.

| view | path | made by |
|---|---|---|
| Liberty, tt and ss, a file a cell | `views/lib/CORNER/NAME.lib` | `axrail.models.characterise` (our own ngspice runs on the netlist that `signoff extract` writes) and `axrail.models.liberty` |
| Liberty, tt and ss, the whole library | `views/lib/axrail_CORNER.lib` | `axrail.models.liberty`, from the same runs |
| Verilog with specify | `views/verilog/NAME.v` | `axrail.models.verilog`, from the tt Liberty |
| datasheet | `views/datasheet/NAME.md` | `axrail.models.datasheet`, from the Liberty, the LEF and `views/figures/` |

## Cells

| cell | function | width (um) | state |
|---|---|---|---|
| axrail_tap | NWell and substrate ties | 0.96 | drawn |
| axrail_mux2_1 | static 2:1 mux, X = S ? A1 : A0 | 4.32 | drawn |
| axrail_einvn_2 | tri-state inverter, Z = !A while TE_B is low | 4.32 | drawn |
| axrail_sdmlp_1 | SDMLp dual-rail precharged 2:1 mux | 8.16 | drawn, mirrored about its middle pin column |
| axrail_sdmlps_1 | the same mux with a pre-discharge network symmetric in S and SN | 12.00 | drawn, mirrored about its middle pin column; the kit's LVS is a listed miss |
| axrail_pdbuf_2 | pre-discharge clock buffer, S = D & CLK and SN = DN & CLK | 6.24 | drawn, mirrored about its middle pin column |
| axrail_inv_1 | inverter, Y = !A | 1.44 | drawn |
| axrail_buf_1 | buffer, X = A | 1.92 | drawn |
| axrail_nand2_1 | two-input NAND, Y = !(A & B) | 1.92 | drawn |
| axrail_nor2_1 | two-input NOR, Y = !(A \| B) | 1.92 | drawn |
| axrail_mux2_2 | static 2:1 mux at drive 2 | 4.80 | drawn |
| axrail_mux4_1 | static 4:1 mux, X = S1 ? (S0 ? A3 : A2) : (S0 ? A1 : A0) | 11.04 | drawn |
| axrail_ebufn_1, axrail_ebufn_2 | tri-state buffer, Z = A while TE_B is low | 3.36, 4.80 | drawn |
| axrail_tie | constant outputs HI and LO | 1.44 | drawn |
| axrail_fill_1, axrail_fill_2 | row fill | 0.48, 0.96 | drawn |

The drawn cells pass signoff's drc, abutment, lvs, pex, lef and original checks, and each logic cell but axrail_sdmlps_1 also passes the kit's own KLayout LVS between two taps (`make kit-lvs`). The tap has no device for that run to compare, so signoff's lvs alone checks it. The kit's run pairs two internal nets of axrail_sdmlps_1 wrongly and reports a mismatch, so the cell is a listed miss there. With a contact and a label on each of its four stack nodes the kit's run matches, but those nodes are diffusion with no metal, and a legal contact there needs the cell drawn again ([doc/select_symmetry.md](doc/select_symmetry.md)). Every drawn logic cell has its Liberty at tt and ss, its Verilog and its datasheet. Every cell of the first release is drawn. [doc/area.md](doc/area.md) compares the areas with the kit's cells.

Synthesis and place-and-route tools read the whole library at a corner, `views/lib/axrail_tt.lib` or `views/lib/axrail_ss.lib`. In it the dual-rail cells axrail_sdmlp_1, axrail_sdmlps_1 and axrail_pdbuf_2 are `dont_use`, because they only work under their precharge protocol, so a mapper never picks them for ordinary logic. They are instantiated by hand or by the tiler. `tests/test_synth.py` maps a small function (`tests/cases/synth/vote.v`) onto the tt library with yosys and ABC and simulates the mapped netlist on the cells' Verilog over every input. `tests/test_flow_synth.py` runs the flow's own synthesis step on the routed block's platform copy over an 8 x 8 array multiplier, so a platform setting that stops ABC fails it (see Routed block, section Flow).

## The package

`axrail` is grouped by the data flow, a subpackage a stage:

| package | modules | role |
|---|---|---|
| `axrail.layout` | rules, slice, slice_doc, netlist, fold, order, place, planning, devices, route, access, wiring, static, mirror, stub, wirecap, tap, geometry, antenna, writers, views, gds | reads a subcircuit and the kit's rules, draws the cell and writes its layout source, CDL and LEF |
| `axrail.models` | logic, characterise, dynamic, liberty, verilog, datasheet | runs ngspice on the extracted cells and writes Liberty, Verilog and datasheets |
| `axrail.studies` | balance, pex_compare, kit_lvs, neighbours, disable_arcs, sweep | rail balance, the second extraction, the kit's LVS, the kit's neighbours and the sizing sweep |
| `axrail.tiler` | pla, tiler | a dual-rail block from a PLA file |
| `axrail.block` | spef, block_counts, margins, pairs, routed_deck | reads the routed block back: its counts, margins, pair balance and bench |

`axrail.budgets` sets CI's stage times beside [doc/budgets.md](doc/budgets.md).

## The synthesiser

A static cell is drawn in one pass from its subcircuit (`axrail/layout/static.py`):

1. Each device wider than the slice's largest finger is folded into the fewest equal fingers that fit (`axrail/layout/fold.py`).
2. The fingers are ordered into columns, NMOS and PMOS gates of one net sharing a column, with the fewest diffusion breaks, then the narrowest placement and then the shortest nets (`axrail/layout/order.py`). Up to 10 columns the search is exact, and above that a greedy search runs from each start. A subcircuit may fix the columns' order with a `*.ORDER` line of NMOS/PMOS device pairs, as axrail_mux4_1 does, and each column is then turned for the fewest breaks.
3. Gates are placed at the rule pitches (`axrail/layout/place.py`): Gat.a + Gat.b apart on shared uncontacted diffusion, Gat.a + 2 Cnt.f + Cnt.a apart across a contact, and wider where a gate's poly pad faces a neighbour (0.48 um) or two pads face each other (0.65 um). Each pad is drawn flush with its line on the side of uncontacted diffusion, and all pads lie on one track between the diffusions. Contacts sit at the rail side of each diffusion, so the middle tracks stay free for Metal1 (`axrail/layout/devices.py` draws them). Where a cell does not route at its least width, wider placements are tried, the narrowest first (`axrail/layout/planning.py`): one site wider at three offsets, and the gates at least 0.72 um and 0.96 um apart. A dual-rail cell takes up to three more sites each side of its axis at each of these placements. It is drawn only once its self-symmetric pairs (S and SN) balance after stubs, which took axrail_sdmlps_1 from 7.20 to 12.00 um ([doc/balance.md](doc/balance.md)).
4. A maze router (`axrail/layout/route.py`) joins each net on a grid whose columns are the pin columns and the x of every contact, and whose rows are the Metal2 tracks, with Metal1 and Metal2 both ways and Via1 pads along x. Every move is checked against the other nets' metal with the kit's spacing rules. Nets are routed in a fixed order, and a net that finds no path is moved to the front (`axrail/layout/wiring.py`). Where every order blocks a net, negotiated rip-up and reroute takes over for at most 30 passes, with other nets' metal as an obstacle whose cost grows with each pass in which two nets are too close. Gaps under the space rule between pieces of one net are filled, and Metal1 pieces under M1.d are lengthened. Each port gets a pin on a pin column (`axrail/layout/access.py`) where the block can land a Via1 on its Metal1 and no other net's Metal2 lies within M2.b of the block's vertical Metal2 wire. Metal2 over any pin column costs more, so the router keeps columns free where it can. Where no column stays free across the whole row, the port keeps a column free from its landing to one edge, and the block's wire leaves the pin toward that edge. The dual-rail cells are routed without the toll and with every pin column free across the row.

A dual-rail cell (`axrail/layout/mirror.py`) is drawn as one half, routed with its shared select nets crossing the middle pin column on Metal1, and reflected about that column, so each rail pair is a mirror image. [doc/balance.md](doc/balance.md) gives each pair's extracted capacitance (`make balance`) and the comparison with klayout-pex (`make pex-compare`).

## Characterisation

`axrail.models.characterise` derives each cell's arcs from its function. An input's arc to an output holds in the states of the other inputs where toggling it toggles the output, and each group of those states that one product of literals covers becomes an arc with that product as its `when`, as the kit's sg13g2_mux4_1 has two arcs a sense from each select. Every arc is run over an 8 x 8 grid of our own: input transitions of 18.6, 42.4, 96.6, 174, 329.4, 640.8, 1263 and 2507.4 ps, and loads of 1, 2.3, 5.3, 12.2, 28.2, 64.8, 139.4 and 300 fF. The kit's own grid puts 1 and 23.4 fF side by side, and 18.6 and 96.6 ps, too far apart for the straight line that OpenSTA reads between two points to follow a small cell's delay, so our grid holds the kit's points and adds these. The grid's middle point is the kit grid's, 329.4 ps and 64.8 fF: side states are screened there, internal energy is taken there, and the Verilog and datasheets read the tables there. An arc's table is the slowest over its side states, point by point. An arc with two side states runs both at the grid's four corners and its middle point first, and the whole grid on the state with the larger sum of both edges' delays at the middle point. The other state also runs the whole grid if it is slower at one of those five points in one of the four tables by more than 0.1 % or 0.1 ps. An arc with more than two side states (the data and select arcs of axrail_mux4_1) is first run on every side state at the grid's middle point, and the whole grid is run on the state with the largest sum of both edges' delays there. No state runs a grid point twice. Each edge of each run is a transient of its own from its operating point, so it starts from a settled cell, and ngspice's truncation error sets its step, so the edges get short steps and the settled tails long ones. A three-state output's runs put the grid's load outside the extracted cell, whose own output capacitance is in its netlist. OpenSTA adds the pin's capacitance to a net's load before it reads a table, so, as in the kit's tables, a three-state output's load index is the load outside the cell plus the pin's rise_capacitance in its rise tables and its fall_capacitance in its fall tables.

`axrail.models.between` runs each combinational arc again between the index points: at 3, 5 and 10 fF and the geometric middle of each load interval that holds none of them, at the first, middle and last input transition of the grid, and at the geometric middle of each transition interval, at the first load point and the middle one. Each edge starts from the cell's operating point. The tables are read as OpenSTA reads them, linear between index points and with the output pin's own capacitance added to the load, and `tests/test_between.py` compares that reading with OpenSTA's at one point. It also runs each arc at the grid's first point, 18.6 ps and 1 fF outside the cell, against each table's first value, and a three-state output at each load index point less the output's own capacitance, where OpenSTA reads the table at that point. An arc with more than two side states runs on the state that is slowest at the grid's middle point, whose table the characteriser writes. signoff runs the bench for each logic cell at tt and ss, and the rows `between_loads_CELL`, `first_point_CELL` and `index_loads_CELL` hold every case to 5 % or 2 ps.

## The tiler

`python -m axrail.tiler.tiler FILE.pla [--order a,b,c,d | --all-orders] [--brute-force] [--verilog OUT.v] [--bench OUT.sp] [--block OUT.v] [--cell axrail_sdmlp_1 | axrail_sdmlps_1]` builds a dual-rail block from a Berkeley PLA file: one dual-rail cell (axrail_sdmlp_1 unless `--cell` names the other) for each node of the function's ROBDD (CUDD through `dd`), a select buffer and a clock gate for each variable level, and a tie for the terminals. It prints each order's cell count, checks it against a brute force with `--brute-force`, and writes the block's structural Verilog, a placement hint and an ngspice deck for the first order of least count. With `--block` it writes the routed block's Verilog, the same block with one instance of each other row cell, and beside it `tiled_rows.tcl`, the rows in which the flow fixes the tiled part's cells. `make tiler` does this for the proof case under `build/tiler`, and signoff runs its decks as the benches `tiler_proof` and, with axrail_sdmlps_1, `tiler_proof_sdmlps` ([doc/tiler.md](doc/tiler.md)).

## The routed block

`make block` places and routes `block/axrail_block.v`, the tiler's proof block with one instance of each other row cell, with OpenROAD-flow-scripts on a copy of the kit's platform that takes our site, tracks and tap policy ([doc/block.md](doc/block.md)). Before placement, the rows under each power stripe are filled with fixed fill cells, because the stripe's Via1 stacks onto the rails leave no room for Metal2 on the tracks beside them, and the tiled part's cells and select buffers are fixed on one axis, a level a row, so each pair reaches mirrored pins of its reader. After routing, `make block` compares the cell counts with the Verilog, times the tiled part's rise and fall margins at each parent's input pins at tt and ss with OpenSTA on the routed SPEF (`axrail.block.margins`, failing on a negative one), prints each rail pair's routed wire capacitance (`axrail.block.pairs`, which signoff runs again after `routed_proof` and holds to 2 %), and writes the routed block's bench (`axrail.block.routed_deck`), which signoff simulates as `routed_proof`. signoff's `routed` check runs the kit's DRC and LVS on its GDS.

## Setup

The tools are those of the machine: the IHP SG13G2 kit under `$PDK_ROOT`, KLayout, Magic, Netgen, ngspice and `uv`. The flow makes its own Python 3.12 environment under `build/venv` with gdsfactory 9.51.0 and ihp-gdsfactory 2.0.1 (installed with `--no-deps`, beside the packages it needs to import), and `dd` 0.6.0, whose wheel carries CUDD, for the tiler.

    make          # builds every cell and view that exists
    make test     # runs the tests and signoff run signoff/axrail.toml
    make least-energy   # the sizing sweep of the SDMLp cells, not part of CI

Every stage leaves a stamp under `build/`, so `make test` runs only the stages that are out of date and then pytest and signoff. The tests read what the stages built through one fixture, and a missing piece fails with its path. `.ci/run` prints each stage's time beside its budget on 2 cores from [doc/budgets.md](doc/budgets.md).

## Notes

| note | holds |
|---|---|
| [doc/slice.md](doc/slice.md) | the slice's edges and pitches, generated from the template and the rules |
| [doc/area.md](doc/area.md) | our areas beside the kit's |
| [doc/neighbours.md](doc/neighbours.md) | delay, energy, capacitance and leakage beside the kit's cells (`make neighbours`) |
| [doc/disable_arcs.md](doc/disable_arcs.md) | our three-state disable definition run on the kit's cells, beside the kit's Liberty (`make disable-arcs-doc`) |
| [doc/balance.md](doc/balance.md) | each rail pair's extracted capacitance, and the klayout-pex comparison |
| [doc/energy.md](doc/energy.md) | energy per cycle over the Table I configurations, and the sizing sweep |
| [doc/least_energy.md](doc/least_energy.md) | the sizing sweep's report, generated by `make least-energy` |
| [doc/block.md](doc/block.md) | the routed block |
| [doc/budgets.md](doc/budgets.md) | CI's stage budgets on 2 cores, the measured runs and the cuts |
| [doc/tiler.md](doc/tiler.md) | the ROBDD tiler, its clocking and its block's bench after extraction |
| [doc/select_symmetry.md](doc/select_symmetry.md) | axrail_sdmlps_1, whose cycle costs the same whichever select evaluates |
| [doc/design_review.rst](doc/design_review.rst) | the design review's findings and what covers each |

## Sign-off

The project needs the command `signoff`, which judges the library: the kit's DRC, LVS, extraction, LEF, abutment and originality for each drawn cell, the models against ngspice, the routed block and the specification's rows. It is configured in `signoff/axrail.toml`, which includes the locked limits in `signoff/axrail.limits.toml`. Only a last line of `SIGNOFF PASS` is signed off. While items are open the last line reads `SIGNOFF OPEN`, and every open item stands in `signoff/pending` with its reason.
