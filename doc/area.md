# Area beside the kit

Our cells are compared with their neighbours in the kit's standard cell library. Each of our areas is the figure `CELL.area_um2` that `signoff run signoff/axrail.toml` printed on the cells as now drawn. Each kit area is the SIZE of the cell in `$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef`, read with `grep -A6 "^MACRO sg13g2_mux2_1$"` and the same for each other kit cell named.

| cell | width (um) | area (um2) | kit neighbour | width (um) | area (um2) | ours over the kit's |
|---|---|---|---|---|---|---|
| axrail_inv_1 | 1.44 | 5.443 | sg13g2_inv_1 | 1.44 | 5.443 | 1.00 |
| axrail_buf_1 | 2.40 | 9.072 | sg13g2_buf_1 | 1.92 | 7.258 | 1.25 |
| axrail_nand2_1 | 2.40 | 9.072 | sg13g2_nand2_1 | 1.92 | 7.258 | 1.25 |
| axrail_nor2_1 | 2.40 | 9.072 | sg13g2_nor2_1 | 1.92 | 7.258 | 1.25 |
| axrail_mux2_1 | 7.20 | 27.216 | sg13g2_mux2_1 | 4.80 | 18.144 | 1.50 |
| axrail_mux2_2 | 8.16 | 30.845 | sg13g2_mux2_2 | 5.28 | 19.958 | 1.55 |
| axrail_einvn_2 | 7.20 | 27.216 | sg13g2_einvn_2 | 4.32 | 16.330 | 1.67 |
| axrail_ebufn_1 | 5.28 | 19.958 | none at drive 1 | | | |
| axrail_ebufn_2 | 8.16 | 30.845 | sg13g2_ebufn_2 | 4.80 | 18.144 | 1.70 |
| axrail_sdmlp_1 | 9.12 | 34.474 | sg13g2_mux2_1 | 4.80 | 18.144 | 1.90 |
| axrail_tie | 2.40 | 9.072 | sg13g2_tiehi and sg13g2_tielo | 1.92 each | 7.258 each | 0.63 of the pair |
| axrail_pdbuf_2 | 9.12 | 34.474 | none | | | |

The kit has no dual-rail cell, so axrail_sdmlp_1 stands beside the kit's single-rail mux2. It holds twelve transistors for both rails and is drawn as two mirrored halves with an empty column on the axis.

Our cells are tapless, while each kit cell carries its own ties under the rails, so a row of ours also pays for one 0.96 um `axrail_tap` at least every 36 um.

The difference comes mostly from the gate pitch. The synthesiser places every gate on a pin column with a contacted diffusion column on each side, so each gate costs 0.96 um of width, where the kit draws gates at about half that. A diffusion break costs another 0.96 um (one in axrail_mux2_1). Two gates in series on shared, uncontacted diffusion need only 0.31 um between them, and packing such pairs is the first area step for the synthesiser.
