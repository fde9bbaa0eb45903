# Area beside the kit

Our cells are compared with their neighbours in the kit's standard cell library. Each of our areas is the figure `CELL.area_um2` that `signoff run signoff/axrail.toml` printed on the cells as now drawn. Each kit area is the SIZE of the cell in `$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef`, read with `grep -A6 "^MACRO sg13g2_mux2_1$"` and the same for each other kit cell named.

| cell | width (um) | area (um2) | kit neighbour | width (um) | area (um2) | ours over the kit's |
|---|---|---|---|---|---|---|
| axrail_inv_1 | 1.44 | 5.443 | sg13g2_inv_1 | 1.44 | 5.443 | 1.00 |
| axrail_buf_1 | 1.92 | 7.258 | sg13g2_buf_1 | 1.92 | 7.258 | 1.00 |
| axrail_nand2_1 | 1.92 | 7.258 | sg13g2_nand2_1 | 1.92 | 7.258 | 1.00 |
| axrail_nor2_1 | 1.92 | 7.258 | sg13g2_nor2_1 | 1.92 | 7.258 | 1.00 |
| axrail_mux2_1 | 4.32 | 16.330 | sg13g2_mux2_1 | 4.80 | 18.144 | 0.90 |
| axrail_mux2_2 | 4.80 | 18.144 | sg13g2_mux2_2 | 5.28 | 19.958 | 0.91 |
| axrail_mux4_1 | 11.04 | 41.731 | sg13g2_mux4_1 | 10.08 | 38.102 | 1.10 |
| axrail_einvn_2 | 4.32 | 16.330 | sg13g2_einvn_2 | 4.32 | 16.330 | 1.00 |
| axrail_ebufn_1 | 3.36 | 12.701 | none at drive 1 | | | |
| axrail_ebufn_2 | 4.80 | 18.144 | sg13g2_ebufn_2 | 4.80 | 18.144 | 1.00 |
| axrail_sdmlp_1 | 8.16 | 30.845 | sg13g2_mux2_1 | 4.80 | 18.144 | 1.70 |
| axrail_sdmlps_1 | 12.00 | 45.360 | sg13g2_mux2_1 | 4.80 | 18.144 | 2.50 |
| axrail_tie | 1.44 | 5.443 | sg13g2_tiehi and sg13g2_tielo | 1.92 each | 7.258 each | 0.38 of the pair |
| axrail_pdbuf_2 | 6.24 | 23.587 | none | | | |

The kit has no dual-rail cell, so axrail_sdmlp_1 stands beside the kit's single-rail mux2. It holds twelve transistors for both rails and is drawn as two mirrored halves with an empty column on the axis. axrail_sdmlps_1 holds sixteen. It would route at 7.20 um, but its select trunks balance only at 12.00 um (`doc/select_symmetry.md`), so it pays 47 % more area than axrail_sdmlp_1 for an energy that does not depend on the select.

Our cells are tapless, while each kit cell carries its own ties under the rails, so a row of ours also pays for one 0.96 um `axrail_tap` at least every 36 um.

Gates are placed at the rule pitches: 0.31 um apart on shared uncontacted diffusion, 0.51 um across a contact, 0.48 um where a poly pad faces a neighbour's line and 0.65 um where two pads face each other, with 1.02 um across a diffusion break. Every static cell is now drawn at its least width at these pitches. axrail_pdbuf_2 takes one more site on each side of its axis, and axrail_sdmlp_1 three more. The two 2:1 muxes and the tri-state buffers shrank by one to three sites when the router began to keep pin columns free of Metal2 and to let a port's column stay free toward one edge only (design review M1).

axrail_mux4_1 is the one static cell above its neighbour. It has 30 transistors to the kit's 26, because each AOI22 has an S0 inverter of its own (design review M3), and its diffusion breaks in five places, four of them beside the select inverters.
