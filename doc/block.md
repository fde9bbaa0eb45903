# Routed block

The block `axrail_block` (`block/axrail_block.v`) holds two SDMLp dual-rail muxes on one select. An axrail_inv_1 makes sel_n, and two axrail_einvn_2 cells with TE_B tied low make the complements of d0 and d1. The first mux, `u_q_mux`, takes its select pair from an axrail_mux2_1 and an axrail_mux2_2 that pass sel and sel_n while clk is high and a tied-low A0 while it is low. The second, `u_r_mux`, takes its pair from an axrail_pdbuf_2 (S = sel·clk, SN = sel_n·clk) clocked through an axrail_buf_1, and sees the data inputs swapped. An axrail_ebufn_1 and an axrail_ebufn_2 put q and r out on three-state ports, an axrail_nand2_1 and an axrail_nor2_1 combine d0 and d1, and an axrail_mux4_1 picks among d0, d1 and their complements on sel and d1. Every cell of the block is ours, and the flow adds the taps, the fill and the tie.

| port | direction | function |
|---|---|---|
| clk | input | high evaluates, low precharges |
| sel | input | selects d1 for q and d0 for r while high |
| d0, d1 | input | data |
| q, q_n | output | !(sel ? d1 : d0) and its complement while clk is high, both low while clk is low |
| r, r_n | output | !(sel ? d0 : d1) and its complement while clk is high, both low while clk is low |
| y0 | output | q while sel is low, floating while it is high |
| y1 | output | r while sel is high, floating while it is low |
| n0 | output | !(d0 & d1) |
| n1 | output | !(d0 \| d1) |
| m | output | d1 ? (sel ? !d0 : !d1) : (sel ? d1 : d0) |

## Clocking

While clk is low both select pairs are low whatever sel and sel_n do, so both muxes precharge and all four outputs are low. sel, d0 and d1 must change only while clk is low. Then sel_n and the data complements have settled before clk rises, S and SN of each pair are never high together, and the data is stable while a select is high, as the SDMLp cell requires.

The block has no register. `block/axrail_block.sdc` times every port against a virtual clock `vclk` of 5 ns, with 1 ns input and output delays, so clk is timed as a data input.

## Flow

`make block` runs OpenROAD-flow-scripts in the run folder `build/block`, which it deletes first. It copies from the platform `$FLOW_HOME/platforms/ihp-sg13g2` only what the run reads (`pdn.tcl`, `setRC.tcl`, `fastroute.tcl`, `sg13g2.lyt`, `sg13g2.map` and the RCX rules), takes the tech LEF from the kit (`$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef`), and adds our own `config.mk`, `make_tracks.tcl`, `tapcell.tcl`, `tap_policy.tcl` and `stripe_keepout.tcl` from `block/platform`. The copy loads our LEF, the whole tt library `views/lib/axrail_tt.lib` and our GDS only, marks `sg13g2_*` don't-use, and names axrail_fill_1 and axrail_fill_2 as fill and axrail_tie HI and LO as tie cells.

- The die is 141.12 × 143.64 um and the core 100.8 × 98.28 um (26 rows of 210 `axrail_slice` sites) at (20.16, 22.68). The core corner sits on a whole site and a whole row, so every pin column meets a vertical track and every pin row a horizontal one.
- Metal1, Metal3 and Metal5 have tracks at 0.42 um from y = 0, and Metal2 and Metal4 at 0.48 um from x = 0.24. Each layer's tracks in the other direction follow the same two grids.
- `tapcell` places axrail_tap at both ends of every row and inside the rows at a pitch of 35.52 um or less, staggered between rows. `tapcell.tcl` then calls `check_tap_policy` from `tap_policy.tcl`, which stops the run if the block has no rows, a row lacks an end tap or two taps of a row lie more than 36 um apart, centre to centre. `tests/test_tap_policy.py` runs that check in OpenROAD on hand-placed rows, each bad case just past its limit.
- `pdn.tcl` drops a Via1 stack onto every rail under each TopMetal1 stripe, and its Metal2 pad lies 0.175 um from a cell's Metal2 on the track beside the rail, under M2.b (0.21 um). `tapcell.tcl` therefore calls `stripe_keepout` from `stripe_keepout.tcl`, which fills every row under each stripe, 0.21 um either side and out to whole sites, with fixed axrail_fill_1 and axrail_fill_2 cells before placement, round the taps already there. With 2.2 um stripes 75.6 um apart from 13.6 um into the core, that is 32.16 to 35.52 um and 108.00 to 110.88 um, 170 fill cells.
- The platform's `pdn.tcl` runs unchanged. Its Metal1 follow-pin rails are 0.44 um wide and centred on the row edges, as our cells' rails are, and its ring lies 16.5 um outside the core. In the routed database all 27 rails are centred on row edges and every supply pin of every instance is connected.
- `block/dont_touch.tcl`, the floorplan's PRE hook, connects the supplies and then sets every instance dont_touch, so no repair, dead-logic removal or `remove_buffers` can resize or delete one. The supplies come first because `global_connect` skips a dont_touch instance (ODB-0383).
- Detailed routing has `OR_SEED=1` and at most 20 iterations, and the whole run has a 600 s time-out. Two runs gave the same database at every stage.

The last step, `python -m axrail.block_counts block/axrail_block.v build/block/6_final.odb`, counts each cell in the routed database through OpenROAD and compares the count with the Verilog. Taps, fill and ties are counted apart, and any other difference fails the target.

## Results

Made by `make block` on the cells as now committed, on 8 cores.

| figure | value |
|---|---|
| flow wall time | 75 s |
| detailed-route violations | 0 (`logs/.../5_2_route.log`) |
| signoff's `routed` check | KLayout DRC clean, LVS 104 devices matching, every drawn row cell used as drawn |

| cell | in the Verilog | in the routed database |
|---|---|---|
| axrail_buf_1 | 1 | 1 |
| axrail_ebufn_1 | 1 | 1 |
| axrail_ebufn_2 | 1 | 1 |
| axrail_einvn_2 | 2 | 2 |
| axrail_inv_1 | 1 | 1 |
| axrail_mux2_1 | 1 | 1 |
| axrail_mux2_2 | 1 | 1 |
| axrail_mux4_1 | 1 | 1 |
| axrail_nand2_1 | 1 | 1 |
| axrail_nor2_1 | 1 | 1 |
| axrail_pdbuf_2 | 1 | 1 |
| axrail_sdmlp_1 | 2 | 2 |
| axrail_tie | 0 | 1 |
| axrail_tap | 0 | 122 |
| axrail_fill_1 | 0 | 110 |
| axrail_fill_2 | 0 | 2482 |

The counts come from the count step of `make block`. The block has 137 instances without the fill and 2729 with it, and we hold the 200-instance budget to the first figure.

The results for sign-off are `build/block/6_final.odb` and `build/block/6_final.gds`. In the GDS the pins lie on datatype 2 and their labels on datatype 25, which is the kit's own layer map, so no copy step is added.

## What did not work

- An earlier LEF put only each pin's access shape in its PORT and the rest of its net under OBS, where the detailed router found no access point (DRT-0073). The LEF writer now puts all of a pin net's Metal1 and Metal2 in its PORT and every Via1 cut under OBS, and the flow reads `views/lef` as it is.
- The block must keep exactly the cells of its Verilog, so it does no repair. `repair_design`, `repair_timing` and CTS are replaced with stubs in `block/no_buffer.tcl` (they stopped with RSZ-0022 or RSZ-0110 before the library had a buffer), `remove_buffers` runs in floorplan, and timing-driven placement is off, because it sizes through the same resizer.
- Every load of a constant is dont_touch, so the tie fanout repair cannot move one. Its step is off, and the single axrail_tie that yosys maps drives the five tied-low pins.
- The fill makes up most of the instances. We kept the core at about 100 um for the platform's ring, and the two fill widths need 2592 cells to fill it, 170 of them under the power stripes.
- The library has no diode, so the flow's antenna repair has nothing to insert (GRT-0246). Our LEFs carry each input's gate area and each output's diffusion area, and the antenna checks after global and detailed routing found 0 net and 0 pin violations.
- A placement blockage under each power stripe kept our cells off the stripes' Via1 stacks, but the filler step left the blocked sites empty, and the NWell of the cells beside each gap missed NW.c (0.31 um round P+ diffusion). Fixed fill cells placed before placement take the blockage's place.
- Before the keep-out, signoff's `routed` check found one M2.b violation at (33.66, 60.25), where a stripe's Via1 stack met the Metal2 of axrail_einvn_2 on the track beside its rail. Keeping our cells' Metal2 off those two tracks instead made axrail_einvn_2 5.76 um wide and axrail_mux4_1 12.96 um, and took 16 minutes to draw the library.
- The block has no tiler levels yet, so no level delay is timed at ss.
