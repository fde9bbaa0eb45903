# Select symmetry

axrail_sdmlps_1 is the SDMLp mux of axrail_sdmlp_1 with a pre-discharge network that is symmetric in S and SN. In a tiled block the select carries data, so an evaluation with S high must cost what one with SN high costs. The reference cell's single stack (VDD, S, p, SN, x) cannot do that. While S evaluates, SN keeps the lower device on, so p follows x down and is charged again in the next pre-discharge. While SN evaluates, p stays at VDD.

The new cell splits each half's stack in two, S over SN through p and SN over S through q, so whichever select evaluates, one internal node of each half follows x. The pins, the function and the precharge protocol are those of axrail_sdmlp_1.

| device | axrail_sdmlp_1 | axrail_sdmlps_1 |
|---|---|---|
| pass NMOS, on S and on SN | 0.50 um | 0.50 um |
| pre-discharge PMOS | one stack of two, 0.50 um | two stacks of two, 0.30 um |
| output inverter, P and N | 0.84 and 0.50 um | 0.84 and 0.50 um |
| transistors | 12 | 16 |

A schematic deck sized the stack devices at 0.25 um, which keeps the PMOS gate width on S equal to the reference's. The layout takes 0.30 um instead, because our fold needs a finger to hold a contact (Cnt.a plus twice Cnt.c), so the cell has 20 % more PMOS gate on each select and pre-discharges slightly faster. The sizing sweep (`doc/energy.md`, Least energy) kept these sizes: every cheaper candidate of its grid evaluates slower at ss.

## Schematic check

`benches/review/select_symmetry.sp` (`make review`, ngspice with the kit's mos_tt models, 1.2 V, 2 fF on every output, no extraction) drives both cells from inverters on supplies of their own, return-to-zero rails, and counts the energy from the cell's VDD and its drivers. Each cell sees an S evaluation and an SN evaluation with both data inputs low, then both with both data inputs high. `tests/test_select_symmetry.py` runs it.

| figure | axrail_sdmlp_1 | axrail_sdmlps_1 |
|---|---|---|
| S evaluation less SN evaluation, data low (fJ) | 1.009 | 0.000 |
| S evaluation less SN evaluation, data high (fJ) | 1.009 | 0.000 |
| mean cycle (fJ) | 26.56 | 27.32 |

The reference cell pays 1.0 fJ for an S evaluation in this deck whatever the data, and the symmetric cell pays the same within 0.1 aJ, for 0.76 fJ a cycle more. `benches/review/select_cycle.sp`, with 5 fF loads and ideal drivers, gave 1.8 fJ for the reference.

## Layout

The mirror flow draws the cell as for axrail_sdmlp_1. Its S and SN are 13.96 % apart at the narrowest routable width, 7.20 um, and the select stubs (`doc/balance.md`) balance them only from 12.00 um, with three bars on SN, to 0.528 %. Every other declared pair is a mirror image. The cell is 12.00 um wide (45.36 um²), against 8.16 um for axrail_sdmlp_1.

signoff's drc, lvs (16 devices and 10 ports matching), abutment, pex, lef and original checks pass on it, and so do its Liberty, arcs and logic checks.

### The kit's LVS

The kit's KLayout LVS, run by `make kit-lvs` on the cell between two taps, reports a mismatch. The extracted netlist is right. In each half the layout holds VDD, S, p, SN, x and VDD, SN, q, S, x, as the schematic does. KLayout's netlist comparer pairs the layout's qbar with the schematic's pbar (and pbar with qbar) as an ambiguous match. It then reports the four stack devices of that half mismatched and the four stack nets matched with a warning.

`tests/test_kit_lvs.py` shows this with KLayout's `NetlistComparer` on the files that `make kit-lvs` writes (`build/kit_lvs/axrail_sdmlps_1`):

- As extracted, the row does not match the schematic.
- With the four stack nodes of the extracted row named p, q, pbar and qbar by their devices (p or q by the select on the VDD side, bar by the inverter its stack feeds), it matches.
- Named the other way round (p as q and q as p), it mismatches again.

In one more probe, not kept as a test, the schematic against itself with its internal nets renamed and its devices shuffled matched in each of 200 orders. A second probe, also not kept, gave the layout's four stack nodes arbitrary names (N1 to N4, A to D). They matched in one order and mismatched in the reverse order, so the comparer's choice depends on the names of the layout's nets, even names that the schematic does not hold.

Text labels on the four stack nodes are the usual remedy, and we tried them. Each node is PMOS diffusion between two gates with no contact, and the kit's deck attaches text to metal and NWell only, so there is no metal for a label to name. The same test file runs the kit's LVS on three altered rows (pytest on commit 888c792):

| row | kit LVS |
|---|---|
| a Metal1 label over each stack node | the mismatch of the unaltered row, unchanged |
| a contact, a Metal1 square and a label on each stack node | match |
| the same with p and q swapped in each half | mismatch |

The labels therefore work once the nodes carry metal. The contact squares of these rows are for the comparer only. At q and qbar the x and xbar straps run 25 nm from them, against M1.b of 0.18 um, so a legal contact there needs the cell drawn again. That adds a contact's capacitance to each stack node and needs new extraction, balance and characterisation. The drawn cell keeps its layout and carries no internal labels.

The kit's deck is not ours to change. `make kit-lvs` therefore runs the cell as a listed miss (`KIT_LVS_MISSES` in the Makefile), which prints the mismatch, does not fail the stage, and fails if the cell ever matches. The row `plan:kit_lvs:axrail_sdmlps_1` in `signoff/pending` holds it, and signoff's own lvs check stands in.

## Timing

From the Liberty of our own runs (commit d213e27), at the point the tiler reads (329.4 ps input transition, 64.8 fF), the slowest arc of each kind:

| arc | axrail_sdmlp_1 tt | axrail_sdmlps_1 tt | axrail_sdmlp_1 ss | axrail_sdmlps_1 ss |
|---|---|---|---|---|
| select rise to output rise (ps) | 381.4 | 391.6 | 569.3 | 584.2 |
| select fall to output fall, the pre-discharge (ps) | 458.5 | 445.5 | 692.2 | 686.5 |

| pin capacitance, tt (fF) | axrail_sdmlp_1 | axrail_sdmlps_1 |
|---|---|---|
| S | 5.47 | 6.51 |
| SN | 5.84 | 6.46 |
| Ip1, Ip1N | 0.70 | 0.58 |
| Ip2, Ip2N | 1.11 | 0.51 |

The pre-discharge at ss is 5.9 ps faster than the reference's, as the plan asks. An evaluation is 14.5 ps slower at ss. The select pins of the reference differ in pin capacitance by 6.6 % of their mean at tt (5.468 and 5.843 fF in the Liberty of commit d213e27), because S drives the top of the stack and SN the bottom, while the symmetric cell's differ by 0.8 %.
