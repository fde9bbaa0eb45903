# Rail balance

A dual-rail cell is drawn as one half and its reflection about the middle pin column, so every pair that the SPICE names with `* pair` (Ip1 and Ip1N, Ip2 and Ip2N, x and xbar, p and pbar, Out and Outbar) is drawn as mirror images. The select nets S and SN reach gates in both halves, so each runs on a trunk that is its own reflection, and their pins sit on the two columns beside the axis.

The balance bench (`balance_sdmlp` in `signoff/axrail.toml`, run by `signoff run`) reads the netlist that signoff extracts from the cell as drawn, has signoff extract the cell once more reflected (`build/gds/mirrored`), and reports for each pair the total capacitance of each net, to ground and coupled, and their difference as a share of their mean. The worse orientation counts. The specification bounds Out against Outbar at 2 %, and our own configuration holds S against SN to the same bound.

## Results

Made by `make balance` (Magic through `signoff extract`, both orientations) on the cells as now drawn: axrail_sdmlp_1 8.16 um wide with one stub on S, axrail_sdmlps_1 12.00 um with three stubs on SN, and axrail_pdbuf_2 6.24 um.

| cell | pair | first (fF) | second (fF) | difference (%) |
|---|---|---|---|---|
| axrail_sdmlp_1 | Ip1 / Ip1N | 0.2910 | 0.2910 | 0.000 |
| axrail_sdmlp_1 | Ip2 / Ip2N | 0.7063 | 0.7063 | 0.000 |
| axrail_sdmlp_1 | x / xbar | 1.5281 | 1.5281 | 0.000 |
| axrail_sdmlp_1 | p / pbar | 0.0165 | 0.0165 | 0.000 |
| axrail_sdmlp_1 | Out / Outbar | 0.6198 | 0.6198 | 0.000 |
| axrail_sdmlp_1 | S / SN | 3.1459 | 3.1295 | 0.523 |
| axrail_sdmlps_1 | Ip1 / Ip1N | 0.1696 | 0.1696 | 0.000 |
| axrail_sdmlps_1 | Ip2 / Ip2N | 0.1065 | 0.1065 | 0.000 |
| axrail_sdmlps_1 | x / xbar | 1.7201 | 1.7201 | 0.000 |
| axrail_sdmlps_1 | p / pbar | 0.0222 | 0.0222 | 0.000 |
| axrail_sdmlps_1 | q / qbar | 0.0232 | 0.0232 | 0.000 |
| axrail_sdmlps_1 | Out / Outbar | 0.7569 | 0.7569 | 0.000 |
| axrail_sdmlps_1 | S / SN | 3.7311 | 3.7115 | 0.528 |
| axrail_pdbuf_2 | D / DN | 0.5452 | 0.5452 | 0.000 |
| axrail_pdbuf_2 | n / nbar | 1.4597 | 1.4597 | 0.000 |
| axrail_pdbuf_2 | m / mbar | 0.0230 | 0.0230 | 0.000 |
| axrail_pdbuf_2 | S / SN | 0.7234 | 0.7234 | 0.000 |

The mirrored extraction gave the same figures as the drawn one, so no orientation artefact showed in any cell. Every declared pair has a row of at most 2 % in `signoff/axrail.toml`, the worse orientation counting, and every pair meets it.

## Select stubs

S and SN of an SDMLp cell reach gates in both halves, so each is its own reflection and cannot be balanced by mirroring. Their trunks cross the cell on different tracks with different surroundings, and before the stubs S and SN of axrail_sdmlp_1 were 9.02 % apart (2.859 against 3.130 fF), those of axrail_sdmlps_1 13.96 %.

After the half is routed and reflected, the mirror flow balances every declared pair whose two nets are their own reflections (`axrail/layout/stub.py`). It estimates the wiring capacitance of both nets from the drawn shapes with the nominal coefficients of the kit's Magic extraction tech, following Magic's model: area and perimeter to substrate, overlap and fringe between planes with Magic's shielding of the fringe, and sidewall coupling with its offset on Magic's 0.01 um grid. It then grows a straight Metal1 or Metal2 bar from a grid node of the lighter net, drawn with its reflection so the mirror still holds, where the router's spacing checks clear both and every pin keeps its landing. The bar is cut back in 0.005 um steps until the estimate balances. The estimate must end within 0.5 % with at most four bars a pair, or the drawing fails and the next wider candidate is tried.

On the layout before the stub the estimate gave S less SN as -0.287 fF against Magic's -0.270 fF, and every other net within 2 % of Magic. axrail_sdmlp_1 took one bar on S (Metal1, 1.05 um, and its reflection) at its old width. axrail_sdmlps_1 balances only from 12.00 um. At 7.20 um, where it is drawn without the rule, two bars left 7.22 % by the estimate, at 9.12 um three left 3.26 %, and the other candidates below 12.00 um did not route. `tests/test_stub.py` holds a case with S lighter and one with SN lighter, each balanced, a case whose room runs out 5 nm short of the tolerance, and garbled and missing tech files.

The pins of S and SN beside the axis still lie on different tracks (y 2.52 um for S and 2.10 um for SN in axrail_sdmlp_1), so they are not mirror images (`plan:tests:sdmlp_select_pins`).

## Second extraction

The trace below was made on the 9.12 um layout of axrail_sdmlp_1 that was drawn before the placement at the rule pitches (commit c5e626b). `make pex-compare` extracts axrail_sdmlp_1 with klayout-pex 0.6.12 (2.5D engine, `--pdk ihp_sg13g2`) beside the netlist that `signoff extract` writes with Magic 8.3.629, the version on this machine, and `axrail.studies.pex_compare` compares the total capacitance on Out and Outbar.

| net | Magic (fF) | klayout-pex (fF) | ratio |
|---|---|---|---|
| Out | 0.8664 | 0.5515 | 0.637 |
| Outbar | 0.8664 | 0.5515 | 0.637 |

The two tools agree on the balance and differ on the total. klayout-pex's ihp_sg13g2 tech carries the same area, perimeter and sidewall coefficients as the kit's Magic extraction tech for every layer Out touches, so the difference lies in how the coefficients are applied.

### Hand calculation

Out's wiring capacitance was worked out from the nominal coefficients of the kit's Magic extraction tech by `python -m axrail.layout.wirecap axrail_sdmlp_1 --gds build/gds/axrail_sdmlp_1.gds --net Out`. It sends all of Out's Metal1 and Metal2 area and perimeter to the substrate, and adds the sidewall coupling, the coefficient times the facing length over the separation plus the offset, along each stretch of Out's edges to the nearest metal of another net on the same layer within the tech's 8 um halo. Contacts and vias carry no coefficient in either tech. The net x has no label, and `axrail.layout.wirecap` names it by its lower left corner, (1.045, 0.500).

| layer | area (um²) | perimeter (um) | per area (aF/um²) | per edge (aF/um) | to substrate (fF) |
|---|---|---|---|---|---|
| Metal1 | 0.5019 | 5.620 | 35.015 | 39.585 | 0.2400 |
| Metal2 | 0.4200 | 4.600 | 18.18 | 34.798 | 0.1677 |

| layer | neighbour | facing length (um) | sidewall (aF) | offset (um) | coupling (fF) |
|---|---|---|---|---|---|
| Metal1 | S | 0.730 | 28.735 | -0.057 | 0.1371 |
| Metal1 | SN | 0.730 | 28.735 | -0.057 | 0.0765 |
| Metal1 | VSS | 0.990 | 28.735 | -0.057 | 0.0736 |
| Metal1 | VDD | 0.990 | 28.735 | -0.057 | 0.0716 |
| Metal1 | Outbar | 1.310 | 28.735 | -0.057 | 0.0444 |
| Metal1 | x | 0.605 | 28.735 | -0.057 | 0.0195 |
| Metal1 | Ip2 | 0.185 | 28.735 | -0.057 | 0.0047 |
| Metal2 | x | 1.880 | 40.981 | -0.033 | 0.2077 |
| Metal2 | Outbar | 1.880 | 40.981 | -0.033 | 0.0463 |

This gives 0.4077 fF to the substrate and 0.6814 fF of sidewall coupling, 1.0892 fF in all. The substrate part is an upper bound. Out's Metal1 lies over its inverter's diffusion and gate and much of its Metal2 over Metal1, and the fringe of an edge with a near neighbour ends on that neighbour, so both tools put far less than this on the substrate.

### Sidewall rule of each tool

To see how each tool applies the sidewall coefficient, two Metal1 lines 10 um long and 0.21 um wide (A and B) were drawn with klayout.db into lines.gds, one cell gapN for each gap, and extracted alone. In the table L is the length and s the gap. Magic was run as `magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc` on a script of `gds read`, `load`, `extract all`, `ext2spice cthresh 0` and `ext2spice`, and klayout-pex as `kpex extract --pdk ihp_sg13g2 --2.5D --threads 1 --gds lines.gds --cell gapN`.

| gap (um) | 28.735 L / (s - 0.057) (fF) | Magic A to B (fF) | klayout-pex A to B (fF) | Magic A to substrate (fF) | klayout-pex A to substrate (fF) |
|---|---|---|---|---|---|
| 0.21 | 1.8781 | 1.7959 | 0.9391 | 0.5228 | 0.5275 |
| 0.50 | 0.6486 | 0.6386 | 0.3243 | 0.5709 | 0.5816 |
| 1.00 | 0.3047 | 0.3025 | 0.1524 | 0.6400 | 0.6595 |

Magic applies the whole coefficient to each facing pair, with the Metal1 offset taken as -0.05 um (its figures equal 28.735 L / (s - 0.05) to five digits). klayout-pex applies exactly half of it with the offset as written. Its source divides each edge's term by four and counts both edges. A comment there says that Magic counted the whole coefficient until 8.3.679, which redefined it as the value for both edges and left the kits' techs as they were. We have not run a Magic of that version. The two tools' capacitance to the substrate agrees within 3 %.

### The gap traced

| neighbour of Out | Magic (fF) | klayout-pex (fF) | hand sidewall (fF) | klayout-pex plus half the hand sidewall (fF) |
|---|---|---|---|---|
| x | 0.2602 | 0.1572 | 0.2272 | 0.2708 |
| S | 0.1545 | 0.0927 | 0.1371 | 0.1612 |
| VSS | 0.1301 | 0.0929 | 0.0736 | 0.1297 |
| VDD | 0.1211 | 0.0884 | 0.0716 | 0.1242 |
| Outbar | 0.0985 | 0.0539 | 0.0907 | 0.0992 |
| SN | 0.0962 | 0.0618 | 0.0765 | 0.1001 |
| Ip2 | 0.0059 | 0.0035 | 0.0047 | 0.0059 |
| xbar | | 0.0011 | | 0.0011 |
| total | 0.8664 | 0.5515 | 0.6814 | 0.8922 |

The Magic and klayout-pex columns are the capacitors of the two netlists from `make pex-compare`. klayout-pex keeps the NWell and the substrate as nodes of their own, which Magic puts on VDD and VSS, so they are added to those rows here. Both tools write Out's drain junctions as the transistors' AD, AS, PD and PS (the same values in both netlists) rather than as capacitors, and Out drives no gate in the cell, so neither total holds device capacitance.

Adding back the half of the sidewall coupling that klayout-pex leaves out brings it to 0.8922 fF, 3.0 % above Magic, and every neighbour that Magic lists to within 4.4 % of Magic's figure. The residue has the size and sign of the two smaller differences that the two lines showed: Magic's rounded offset lowers its coupling by up to 4.4 % (at 0.21 um, the gap between Out and S), and its capacitance to the substrate came out up to 3 % under klayout-pex's. What remains of klayout-pex's figure once half the hand sidewall is taken off, area and fringe to the substrate and to the layers below, is 0.21 fF.

Magic is therefore nearer the hand calculation, 0.80 of its 1.0892 fF against 0.51 for klayout-pex. If Magic's area and fringe equal klayout-pex's 0.21 fF, its sidewall coupling is 0.656 fF, 96 % of the hand 0.6814 fF. Both tools read the same coefficients, and the gap comes from klayout-pex halving the sidewall term, which makes up about three quarters of Out's capacitance in this cell. The kit's tech states the coefficient in aF/um, and Magic 8.3.629 applies it whole. Which of the two rules matches the silicon would take a field solver, and none is installed here.

### The present layout

On the 8.16 um layout drawn at the rule pitches, `make pex-compare` gave the figures below. `axrail.studies.pex_compare` works out the hand sidewall with `axrail.layout.wirecap` on the same GDS.

| net | Magic (fF) | klayout-pex (fF) | ratio | hand sidewall (fF) | klayout-pex plus half the hand sidewall, over Magic |
|---|---|---|---|---|---|
| Out | 0.6198 | 0.4250 | 0.686 | 0.4291 | 1.032 |
| Outbar | 0.6198 | 0.4250 | 0.686 | 0.4291 | 1.032 |

The plain ratio moved from 0.637 to 0.686 because sidewall coupling makes up a smaller share of Out here (0.43 of 0.76 fF by hand, against 0.68 of 1.09 fF before), while the ratio with half the hand sidewall added back stayed at 1.03.

### Window

A fixed band on the plain ratio holds only for one layout, since the ratio follows the sidewall share. `axrail.studies.pex_compare` therefore adds half of the hand sidewall back to klayout-pex's figure and fails when that, over Magic's, leaves 0.95 to 1.10, or when the two nets' ratios differ by more than 5 %, which a swapped net does. The band takes the residue that the trace left (Magic's rounded offset, up to 4.4 %, and its substrate part, up to 3 % under klayout-pex's), and 1.03 lies inside it on both layouts. A factor of 2 in either tool fails it, and so does a release of klayout-pex that applies the whole sidewall coefficient (about 1.38 on the present layout).
