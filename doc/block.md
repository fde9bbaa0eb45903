# Routed block

The block `axrail_block` is the tiler's proof block with one instance of each row cell that the tiler does not use. `make tiler` writes its Verilog (`python -m axrail.tiler.tiler tests/cases/tiler/proof.pla --all-orders --block ...`), and `block/axrail_block.v` is the committed copy, which signoff's `rebuilt` check holds to a fresh one. The tiled part computes f = a·b + (c ⊕ d) in the order a, b, c, d with four axrail_sdmlp_1 cells, one axrail_tie, and for each of the four levels two axrail_buf_1 in the delay chain, an axrail_mux2_1 gate and an axrail_pdbuf_2 select buffer (doc/tiler.md). The other nine cells sit on ports of their own, so the tiled part's energy can be measured alone.

| port | direction | function |
|---|---|---|
| CLK | input | high evaluates, low pre-discharges |
| a, a_n ... d, d_n | input | the dual-rail inputs, changing only while CLK is low |
| f, f_n | output | a·b + (c ⊕ d) and its complement while CLK is high, both low while CLK is low |
| e0, e1, e2 | input | data for the one-of-each cells |
| g_nand, g_nor | output | !(e0 & e1), !(e0 \| e1) from axrail_nand2_1 and axrail_nor2_1 |
| g_einv | output | !e1 from axrail_einvn_2, its enable tied on |
| y0 | output | e2 ? e1 : e0 through axrail_mux2_2, driven by axrail_ebufn_1 while e2 is low |
| y1 | output | axrail_mux4_1's output, e1 ? !e0 : (e0 & !e2), driven by axrail_ebufn_2 while e0 is high |
| h, h_n | output | e2 & !e0 and e2 & e0 from axrail_sdmlps_1, with S on e2 and SN tied low |

axrail_inv_1 makes e0's complement for the last three rows. The single tie of the tiled part also enables axrail_einvn_2 and holds SN of axrail_sdmlps_1 low, so the flow maps no tie of its own. `tests/test_tiler.py` simulates the block's Verilog with Icarus on the cells' models and checks every one-of-each output above over all eight values of e0 to e2.

## Clocking

Every level's clock is CLK gated by an axrail_mux2_1 with a delayed copy of the clock of the level below, so rises climb the diagram and every fall comes from CLK through one gate. The block has no register, and `block/axrail_block.sdc` times every port against a virtual clock `vclk` of 5 ns with 1 ns input and output delays, so CLK is timed as a data input.

## Flow

`make block` runs OpenROAD-flow-scripts in the run folder `build/block`, which it deletes first. It copies from the platform `$FLOW_HOME/platforms/ihp-sg13g2` only what the run reads (`pdn.tcl`, `setRC.tcl`, `fastroute.tcl`, `sg13g2.lyt`, `sg13g2.map` and the RCX rules), takes the tech LEF from the kit (`$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef`), and adds our own `config.mk`, `make_tracks.tcl`, `tapcell.tcl`, `tap_policy.tcl` and `stripe_keepout.tcl` from `block/platform`. The copy loads our LEF, the whole tt library `views/lib/axrail_tt.lib` and our GDS only, marks `sg13g2_*` don't-use, and names axrail_fill_1 and axrail_fill_2 as fill and axrail_tie HI and LO as tie cells.

- Synthesis reads the block's structural Verilog, in which ABC finds no logic to map, and `SYNTH_INSBUF = 0` keeps yosys from buffering the ports. The copy still names axrail_buf_1 (pins A and X) as ABC's input driver, because ABC's buffering stops on an assertion in `sclBufSize.c` (`p->pPiDrive->n_inputs == 1`) when the driver has more than one input. With axrail_mux2_1 there, the multiplier below stopped in ABC.
- The die is 141.12 × 143.64 um and the core 100.8 × 98.28 um (26 rows of 210 `axrail_slice` sites) at (20.16, 22.68). The core corner sits on a whole site and a whole row, so every pin column meets a vertical track and every pin row a horizontal one.
- Metal1, Metal3 and Metal5 have tracks at 0.42 um from y = 0, and Metal2 and Metal4 at 0.48 um from x = 0.24. Each layer's tracks in the other direction follow the same two grids.
- `tapcell` places axrail_tap at both ends of every row and inside the rows at a pitch of 35.52 um or less, staggered between rows. `tapcell.tcl` then calls `check_tap_policy` from `tap_policy.tcl`, which stops the run if the block has no rows, a row lacks an end tap or two taps of a row lie more than 36 um apart, centre to centre. `tests/test_tap_policy.py` runs that check in OpenROAD on hand-placed rows, each bad case just past its limit.
- `pdn.tcl` drops a Via1 stack onto every rail under each TopMetal1 stripe, and its Metal2 pad lies 0.175 um from a cell's Metal2 on the track beside the rail, under M2.b (0.21 um). `tapcell.tcl` therefore calls `stripe_keepout` from `stripe_keepout.tcl`, which fills every row under each stripe, 0.21 um either side and out to whole sites, with fixed axrail_fill_1 and axrail_fill_2 cells before placement, round the taps already there. With 2.2 um stripes 75.6 um apart from 13.6 um into the core, that is 32.16 to 35.52 um and 108.00 to 110.88 um, 170 fill cells.
- The platform's `pdn.tcl` runs unchanged. Its Metal1 follow-pin rails are 0.44 um wide and centred on the row edges, as our cells' rails are, and its ring lies 16.5 um outside the core. In the routed database all 27 rails are centred on row edges and every supply pin of every instance is connected.
- `tapcell.tcl` then calls `place_tiled` from `tiled_place.tcl`, which fixes the tiled part's cells on one vertical axis before placement, a row for each level's cells and the row below each for the level's axrail_pdbuf_2, from row 24 down (`block/tiled_rows.tcl`, which the tiler writes beside the Verilog, and `TILED_TOP_ROW` in `block/config.mk`). Each row is centred on the axis on a whole site, and the axis is the first from the core's middle outwards where no tap or keep-out fill stands in any of those rows. Here that is x = 74.40 um, rows 17 to 24. Global placement puts the delay chains, gates, tie and one-of-each cells round them. `tests/test_tap_policy.py` runs it on hand-made rows with a tap in the way, and with an instance, rows or room missing.
- `block/dont_touch.tcl`, the floorplan's PRE hook, connects the supplies and then sets every instance dont_touch, so no repair, dead-logic removal or `remove_buffers` can resize or delete one. The supplies come first because `global_connect` skips a dont_touch instance (ODB-0383).
- Detailed routing has `OR_SEED=1` and at most 20 iterations, and the whole run has a 600 s time-out. Before the tiled placement, the block gave the same counts, margins and pair table in every run, here and in the CI runs of commit 69c4e99.

`make platform PLATFORM_COPY=DIR` makes the same copy in another folder. `tests/test_flow_synth.py` uses it to guard the copy's synthesis settings on ordinary logic. It runs the flow's own `synth` target in `build/flow_synth` on an 8 x 8 array multiplier of our own (`tests/cases/flow_synth`), and fails if the step stops, if the netlist holds fewer than 500 cells or a cell that is not a usable cell of the tt library, or if Icarus finds a wrong product among the 65,536 operand pairs. The step on the multiplier, on 2 cores, with the platform of commit 863890d and of commit c831430, gave these results.

| ABC driver | synthesis step | cells | wall time |
|---|---|---|---|
| axrail_mux2_1 | stopped in ABC on the assertion | none | 5.3 s |
| axrail_buf_1 | mapped | 1,514 (667 axrail_nand2_1, 595 axrail_nor2_1, 120 axrail_inv_1, 67 axrail_buf_1, 65 axrail_mux2_1) | 7.1 s |

After the flow, `make block` runs four steps of our own on its results (`build/block/results/ihp-sg13g2/axrail_block/base`), and any of them stops the target when it fails.

| step | reads | prints or writes |
|---|---|---|
| `python -m axrail.block.block_counts` | the Verilog and `6_final.odb` | each cell's count in both, failing on any difference but the taps, fill and ties the flow adds |
| `python -m axrail.block.margins` | `6_final.v`, `6_final.sdc`, `6_final.spef`, our tt and ss Liberty | every rise and fall margin below, failing on a negative one |
| `python -m axrail.block.pairs` | `6_final.spef` | the pair table below and the worst pair's share |
| `python -m axrail.block.routed_deck` | `6_final.v`, `6_final.spef` | `build/block/routed_proof.sp`, the bench `routed_proof` of `signoff/axrail.toml` |

## Results

Made by `make block` and signoff's `routed` check in the `.ci/run` of commit 293a1fc on 6 cores (`taskset -c 2-7`, an empty HOME, a clean clone).

| figure | value |
|---|---|
| flow wall time | 73 s |
| detailed-route violations | 25 after the first iteration, 1 after the second, 0 after the third (`logs/.../5_2_route.log`) |
| antenna violations after routing | 0 nets, 0 pins |
| signoff's `routed` check | KLayout DRC clean, LVS 268 devices matching, every row cell used as drawn |

| cell | in the Verilog | in the routed database |
|---|---|---|
| axrail_buf_1 | 8 | 8 |
| axrail_ebufn_1 | 1 | 1 |
| axrail_ebufn_2 | 1 | 1 |
| axrail_einvn_2 | 1 | 1 |
| axrail_inv_1 | 1 | 1 |
| axrail_mux2_1 | 4 | 4 |
| axrail_mux2_2 | 1 | 1 |
| axrail_mux4_1 | 1 | 1 |
| axrail_nand2_1 | 1 | 1 |
| axrail_nor2_1 | 1 | 1 |
| axrail_pdbuf_2 | 4 | 4 |
| axrail_sdmlp_1 | 4 | 4 |
| axrail_sdmlps_1 | 1 | 1 |
| axrail_tie | 1 | 1 |
| axrail_tap | 0 | 122 |
| axrail_fill_1 | 0 | 122 |
| axrail_fill_2 | 0 | 2404 |

The block has 30 instances without the taps and fill and 2678 with them. We hold the 200-instance budget to the first figure. The results for sign-off are `build/block/6_final.odb` and `build/block/6_final.gds`.

## Timing margins

Two bounds hold the tiled part together, and `python -m axrail.block.margins` times both for every edge of the diagram (a parent cell and a child cell whose rails it reads) with OpenSTA, on our Liberty at tt and at ss and on the routed wires of `6_final.spef`.

Both arrivals of a margin are taken at the parent's own input pins, so the routed wire from each driver to its reader is included. The child's rails arrive on Ip1 and Ip1N, or on Ip2 and Ip2N, or on all four where both of the parent's edges lead to the child (u_n1 reads u_n2 on all four, because one of its edges to it is complemented for c ⊕ d).

- **Rise.** The child's rails must have settled before the parent's select rises. The margin is the earliest rise of the parent's S or SN after CLK rises, less the latest rise of the child's rails over the parent's pins that read them. Both paths run from CLK through the delay chains, so they are held to pin A1 of every level's gate from the bottom up. A path through a gate's S pin is false on this edge, because the gate's A1 is still low when CLK rises.
- **Fall.** The parent's select must fall before any rail of its children falls. The margin is the earliest fall of the child's rails over the parent's pins that read them, less the latest fall of the parent's S or SN after CLK falls. Both paths run from CLK through the S pin of their level's gate.

The select buffers' data arcs are disabled for both, since the data settles in the pre-discharge, and so is each gate's arc that cannot move its output on the edge being timed. Every path that STA reports is checked for its start edge, end edge, gate pins and the driver's pin just before the reader's, and a missing or unreadable report fails, as does a child whose rails the parent does not read as a pair. A negative margin stops `make block`. The flow writes one SPEF, from the platform's typical RCX rules, and it is used at both corners.

The same margins are measured in ngspice by the bench before routing (`tiler_proof`) and after it (`routed_proof`), from the times at which each pair's summed level passes half the supply, least over the 16 cycles and over the parent's readings of the child. In the routed deck both pairs are probed on the SPEF nodes of the parent's pins, and before routing those nodes are the nets themselves. Those times have a resolution of 5 ps. In ps:

| edge | bound | STA tt | ngspice tt, routed | ngspice tt, before | STA ss | ngspice ss, routed | ngspice ss, before |
|---|---|---|---|---|---|---|---|
| u_n0 over u_n3 | rise | 148.7 | 140 | 135 | 240.9 | 225 | 220 |
| u_n0 over u_n3 | fall | 139.3 | 140 | 130 | 225.6 | 225 | 205 |
| u_n0 over u_n1 | rise | 369.2 | 365 | 345 | 598.5 | 585 | 565 |
| u_n0 over u_n1 | fall | 147.8 | 150 | 140 | 239.9 | 240 | 225 |
| u_n1 over u_n2 | rise | 156.8 | 145 | 140 | 253.3 | 235 | 225 |
| u_n1 over u_n2 | fall | 138.3 | 140 | 125 | 224.9 | 230 | 205 |
| u_n3 over u_n1 | rise | 157.9 | 145 | 135 | 255.0 | 230 | 225 |
| u_n3 over u_n1 | fall | 134.2 | 140 | 130 | 218.2 | 220 | 210 |

The STA columns are from `make block` on commit 6b7808b, on 8 cores, and the ngspice columns from the benches `routed_proof` and `tiler_proof` of `signoff run signoff/axrail.toml --only spec` on commit f0bed20 on 2 cores, with the committed Liberty and the cells that signoff extracts. The routed wires of both runs are the same (the pair table below is equal). STA and the routed simulation agree within 13 ps on every edge at tt and 25 ps at ss. The least margins are 148.7 ps (rise) and 134.2 ps (fall) at tt, and 240.9 and 218.2 ps at ss, so none is negative. `tests/test_margins.py` holds a fresh tt run to the STA tt column within 0.2 ps. The fall margin is about one SDMLp pre-discharge, because the parent's and the child's selects fall through equal paths. The rise margin is about one buffer, which is what the chain's 1.5 of an evaluation at the heavy Liberty point leaves once a routed SDMLp evaluates in about 60 ps at tt and 240 ps at ss.

## Simulation after routing

`python -m axrail.block.routed_deck` writes the tiler's bench with the routed block in place of the cells: every logic instance of `6_final.v`, and each net's resistors and capacitors from `6_final.spef`, coupling capacitors between the two nets' nodes. Each net's driving pin keeps the net's name, so the bench's sources and probes land on it. The one-of-each cells take a supply of their own and their inputs are held low, so the energy from VDD, CLK and the inputs is the tiled part's alone. signoff runs the deck as the bench `routed_proof` at tt and ss on the cells it extracts, with the same rows as `tiler_proof`.

| figure | tt, before routing | tt, routed | ss, before routing | ss, routed |
|---|---|---|---|---|
| outputs that miss the truth table | 0 | 0 | 0 | 0 |
| pairs that did not rise exactly once in a cycle | 0 | 0 | 0 | 0 |
| pairs whose rails both rose in a cycle | 0 | 0 | 0 | 0 |
| mean energy per cycle (fJ) | 451.48 | 512.30 | 361.96 | 411.46 |
| spread over the inputs (%) | 2.98 | 7.06 | 2.86 | 7.07 |
| standard deviation over the mean (%) | 0.96 | 2.38 | 0.92 | 2.37 |

The columns before routing are from the bench `tiler_proof` and the routed ones from the bench `routed_proof`, both of `signoff run signoff/axrail.toml --only spec` on 2 cores on commit f0bed20. There `routed_proof` took 395 s at tt and 376 s at ss, the two corners side by side.

Routing adds 60.8 fJ a cycle at tt. As a hand check, the nets that switch every cycle (CLK, the eight chain nets and the four level clocks) hold 17.1 fF of wire in the SPEF, and one rail of each of the eight pairs switches, 10.4 fF on the average of the pairs. At 1.2 V that is 1.44 × 27.5 = 39.6 fJ. The inputs change 30 times in the 16 cycles, and each change charges one input rail of 6.0 fF on the average, another 16.2 fJ a cycle. The estimate of 55.8 fJ is 8 % under the simulated 60.8 fJ, partly because a wire that couples to another switching net draws more than its capacitance to ground.

The spread over the inputs is mostly the inputs' own. Between 1 and 4 input rails rise at the start of a cycle, as the count steps through the 16 values, and a rail of 6.0 fF costs 8.7 fJ. With the tiled part fixed on one axis the input nets run further to it, so the spread grows from 2.98 % before routing to 7.06 %.

## Rail balance after routing

`python -m axrail.block.pairs` reads the routed wire capacitance of each net of every rail pair and select pair from `6_final.spef`, ground and coupling together, and gives their difference as a share of the pair's mean. It runs after `make block` and again as the post script of the bench `routed_proof`, where the row `routed_pair_balance` of `signoff/axrail.toml` holds the worst pair to 2 %, the bound of Out against Outbar inside the cells. A missing or unreadable SPEF prints no figure and fails the row.

| driver | rail | wire (fF) | rail | wire (fF) | difference (fF) | of the mean (%) |
|---|---|---|---|---|---|---|
| u_n0 | f | 2.776 | f_n | 3.910 | -1.135 | -33.9 |
| u_n1 | n1_out | 1.672 | n1_outbar | 1.884 | -0.212 | -11.9 |
| u_n2 | n2_out | 1.949 | n2_outbar | 1.900 | +0.048 | +2.5 |
| u_n3 | n3_out | 1.590 | n3_outbar | 1.183 | +0.407 | +29.4 |
| u_sel_d | s_d | 0.467 | sn_d | 0.412 | +0.055 | +12.6 |
| u_sel_c | s_c | 0.552 | sn_c | 0.515 | +0.038 | +7.0 |
| u_sel_b | s_b | 0.440 | sn_b | 0.411 | +0.029 | +6.9 |
| u_sel_a | s_a | 0.616 | sn_a | 0.549 | +0.067 | +11.5 |

From `make block` on commit f0bed20, and the row `routed_pair_balance` read the same 33.94 % at tt and ss in the signoff run above. No pair meets 2 %, n2's rails coming nearest at 2.5 %, so the row is open in `signoff/pending`. As a hand check of the reader, f is routed as 27.36 um of Metal2 in `6_final.def`, straight up from u_n0 to its port. The tech LEF's area and edge capacitance give a 0.2 um Metal2 wire 0.093 fF/um, so 2.54 fF, against the SPEF's 2.78 fF to ground.

The tiled placement took the worst pair from 79 % to 34 %. Before it, the placer put u_n3 in u_n0's own row, abutting it on the left, so n3_outbar ran 3.4 um to u_n0's Ip1 while n3_out crossed the whole of u_n0 to Ip1N, 13.0 um, and the select pairs reached their readers from wherever the placer put each axrail_pdbuf_2, up to 30 % apart. With each child under its parent and each select buffer under its level's cell, the select pairs are within 13 %. The rails are not yet mirror images. In axrail_sdmlp_1, Out lands 3.06 um from the left edge and Outbar 5.05 um, while a reader's Ip1 and Ip2 lie in the left half and Ip1N and Ip2N in the right half, so a child's two rails cross each other to reach its parent, and the detailed router routes the crossing nets apart (n3_out 1.59 fF against n3_outbar 1.18 fF). f_n runs beside the input net a_n on its way to its port and couples 0.99 fF to it, while f couples to no other net. Three more changes would close it:

- Keep a free track beside each rail of a pair, so no other net couples to one rail alone (a_n to f_n here).
- Route each pair as a pair: both rails on the same layers, side by side, to readers mirrored about the pair's axis. OpenROAD's detailed router has no matched pairs, so this means routing the pairs with our own router before the flow routes the rest, as the cells' pairs are routed.
- Trim after routing: a Metal stub on the lighter rail of each pair, sized from the SPEF, as the mirror flow now does for S and SN inside the SDMLp cells (`doc/balance.md`). This closes the capacitance but not the resistance.

Port pairs such as f and f_n need their pins placed side by side, in the same order as the driver's pins.

## What did not work

- An earlier LEF put only each pin's access shape in its PORT and the rest of its net under OBS, where the detailed router found no access point (DRT-0073). The LEF writer now puts all of a pin net's Metal1 and Metal2 in its PORT and every Via1 cut under OBS, and the flow reads `views/lef` as it is.
- The block must keep exactly the cells of its Verilog, so it does no repair. `repair_design`, `repair_timing` and CTS are replaced with stubs in `block/no_buffer.tcl` (they stopped with RSZ-0022 or RSZ-0110 before the library had a buffer), `remove_buffers` runs in floorplan, and timing-driven placement is off, because it sizes through the same resizer. So the delay chains, select buffers and one-of-each cells keep their place in the netlist.
- The library has no diode, so the flow's antenna repair has nothing to insert (GRT-0246). Our LEFs carry each input's gate area and each output's diffusion area, and the antenna checks after global and detailed routing found no violation.
- A placement blockage under each power stripe kept our cells off the stripes' Via1 stacks, but the filler step left the blocked sites empty, and the NWell of the cells beside each gap missed NW.c (0.31 um round P+ diffusion). Fixed fill cells placed before placement take the blockage's place.
- Before the keep-out, signoff's `routed` check found one M2.b violation at (33.66, 60.25), where a stripe's Via1 stack met the Metal2 of axrail_einvn_2 on the track beside its rail. Keeping our cells' Metal2 off those two tracks instead made axrail_einvn_2 5.76 um wide and axrail_mux4_1 12.96 um, and took 16 minutes to draw the library.
- Fixing only the tiled part's cells on the axis, with the select buffers left to the placer, brought the worst rail pair to 14 %, but the placer then put axrail_pdbuf_2 of level c far from its cell and s_c against sn_c came to 60 %. The select buffers now sit on the axis too.
- In OpenSTA 3.1.0, `report_checks -rise_to` on an internal pin such as `u_n0/S` finds no path and gives no error, so the margins take `-rise_through` on the pin and read its arrival from the path. A rise path held only to the parent's own gate took a lower gate's S pin, which is why every gate below is named.
- The worst routed pair was kept out of signoff at first, because a command bench must read one cell's extracted netlist and the block's SPEF is not one. A deck bench's post script has no such condition (signoff's help on spec, under Scripts), so `axrail.block.pairs` now runs after `routed_proof` and the row `routed_pair_balance` judges its figure.
