# Energy per cycle

The energy of one cycle is the energy drawn from the cell's VDD plus the energy that ideal drivers deliver into every input and select pin, over a whole cycle. A driver's energy is the supply voltage times the charge it sends into its pin, counted only while the charge flows in, so charging a pin capacitance C costs C·V², as it would from a real driver's supply. The drivers' own internal energy is not counted. The same definition holds for both SDMLp cells and for the static mux2, and for any sizing sweep.

## Bench

`benches/energy.sp`, written by `benches/energy.py`, drives axrail_sdmlp_1, axrail_sdmlps_1 and axrail_mux2_1 through every input case of five Table I configurations (22 cases), one 4 ns cycle each, after one cycle that repeats the last case so that every measured cycle follows another. signoff runs it as the bench `energy` on the netlists that it extracts, at tt and ss. Each output carries 5 fF, Out and Outbar alike. The two SDMLp cells take the same waveforms from sources of their own, so the charge into each cell's pins is counted for that cell alone.

| configuration | SDMLp inputs (S's variable, Ip1, Ip2) | mux2 inputs (S, A1, A0) |
|---|---|---|
| AND, a·b | b, a', b' | b, a, 0 |
| OR, a + b | b, b', a' | b, 1, a |
| XOR, a ⊕ b | b, a, a' | b, a', a |
| MUX, c ? a : b | c, a', b' | c, a, b |
| buffer, a | a, a', a' | a, 1, 0 |

The SDMLp cell's Out is the complement of its selected input, so each data input takes the complement of the wanted literal. The AND row is the reference's own (Ip1 = A', Ip2 = B', S = B); the other rows follow from the cell's equation in the same way. SN takes the complement rail of S's variable, and Ip1N and Ip2N the complements of Ip1 and Ip2. In the SDMLp cycle the data rails rise at 0.1 ns, the select at 0.8 ns, and both fall at 3.0 ns and 3.3 ns. The mux2's inputs change at 0.1 ns. The bench also checks every output against its function near the end of evaluation and prints the count of wrong outputs, which the row `energy_outputs_right` of our configuration holds at zero. For each SDMLp cell it also prints the mean cycle of the cases whose select is S less that of the cases whose select is SN (`sdmlp_s_less_sn_fj`, `sdmlps_s_less_sn_fj`).

## Results

Made by `signoff run signoff/axrail.toml --only spec` on commit f0bed20 (its bench `energy`), with axrail_sdmlp_1 8.16 um wide with its select stub, axrail_sdmlps_1 12.00 um and axrail_mux2_1 4.32 um. The cases were read from the run's logs.

| figure | SDMLp tt | SDMLp ss | SDMLp symmetric tt | SDMLp symmetric ss | static mux2 tt | static mux2 ss |
|---|---|---|---|---|---|---|
| mean energy per cycle (fJ) | 34.23 | 27.85 | 35.48 | 28.90 | 16.83 | 13.53 |
| spread, largest less smallest over the mean (%) | 4.00 | 4.58 | 0.41 | 0.44 | 118.37 | 119.44 |
| standard deviation over the mean (%) | 1.47 | 1.73 | 0.21 | 0.23 | 36.39 | 36.62 |
| S cases less SN cases (fJ) | 0.82 | 0.83 | -0.15 | -0.13 | | |

Beside them, from the Liberty of commit d213e27 and the LEF (`doc/select_symmetry.md`):

| figure | axrail_sdmlp_1 | axrail_sdmlps_1 | axrail_mux2_1 |
|---|---|---|---|
| area (um²) | 30.85 | 45.36 | 16.33 |
| select rise to output rise at ss, at the tiler's point (ps) | 569.3 | 584.2 | |
| pre-discharge at ss, at the tiler's point (ps) | 692.2 | 686.5 | |
| S and SN pin capacitance at tt (fF) | 5.47 and 5.84 | 6.51 and 6.46 | |

Our target for the better cell's spread is 1 % (the stretch row `energy_sdmlps_spread`), and axrail_sdmlps_1 meets it at 0.41 % at tt and 0.44 % at ss. It costs 3.7 % more a cycle than axrail_sdmlp_1 at tt and 47 % more area.

In the AND configuration (S = b, Ip1 = a', Ip2 = b') at tt, axrail_sdmlp_1 costs 33.52 fJ for a = 0 and b = 0, 34.89 for a = 0 and b = 1, 34.07 for a = 1 and b = 0, and 34.34 for a = 1 and b = 1. The cycle in which S evaluates costs 1.37 fJ more with a = 0 and 0.26 fJ more with a = 1. axrail_sdmlps_1 costs 35.56, 35.41, 35.56 and 35.41 fJ in the same cases: the cycle in which S evaluates costs 0.15 fJ less whatever the data. That residue is 0.4 % of a cycle. It is not the select wiring, which is within 0.53 % and heavier on S, and this bench does not split it further.

Before the select stub, axrail_sdmlp_1's S carried 0.27 fF less wire than SN, which partly offset its stack, and its spread was 2.16 % at tt. Balancing the wire uncovered the stack's share, and the spread rose to 4.00 %. The select of a tiled cell carries data, so this spread is a leak. It stands in `signoff/pending` for axrail_sdmlp_1, and axrail_sdmlps_1 is the cell to tile where the leak matters.

The stack's part is in the circuit rather than the layout. In `benches/review/select_cycle.sp` (`make review`, schematic, mos_tt, both data inputs 0, 5 fF loads) a cycle in which S evaluates costs 25.95 fJ and one in which SN does 24.14 fJ, 1.8 fJ apart with no wiring at all. One more run of the same deck, with the gates of m9 and m10 exchanged so that the complement half's stack is in the other order (a change not kept), gave 25.90 fJ and 24.22 fJ: the half that discharges still sees the asymmetry. `benches/review/select_symmetry.sp` runs both cells alike, and there the S and SN evaluations of axrail_sdmlps_1 cost the same within 0.1 aJ against 1.0 fJ apart for axrail_sdmlp_1.

## Tiled block with each cell

The tiler takes the dual-rail cell by name (`--cell`), and `make tiler` writes the proof block's bench with each: `benches/tiler_proof.sp` and `benches/tiler_proof_sdmlps.sp`, run by signoff as `tiler_proof` and `tiler_proof_sdmlps`. From the `signoff run` in the 2-core `.ci/run` of commit d213e27:

| figure | axrail_sdmlp_1 tt | axrail_sdmlps_1 tt | axrail_sdmlp_1 ss | axrail_sdmlps_1 ss |
|---|---|---|---|---|
| outputs that miss the truth table, pairs that did not rise once, pairs whose rails both rose | 0, 0, 0 | 0, 0, 0 | 0, 0, 0 | 0, 0, 0 |
| mean energy per cycle (fJ) | 451.48 | 459.67 | 361.96 | 368.84 |
| spread over the inputs (%) | 2.98 | 3.00 | 2.86 | 2.94 |
| standard deviation over the mean (%) | 0.96 | 1.00 | 0.92 | 0.98 |

The block's spread does not follow the cell's. Between 1 and 4 of its input rails rise at the start of a cycle, and the level clocks and select buffers switch in every cycle, so the four cells are a small part of the block's energy and the inputs' own variation sets the spread (`doc/block.md`).

## Least energy

`make least-energy` runs `python -m axrail.studies.sweep --count 54` over a fixed grid of 27 candidates for each SDMLp cell: the pass devices at 0.30, 0.40 and 0.50 um, every pre-discharge device at the same three widths, and the output inverter at 0.50/0.30, 0.67/0.40 and 0.84/0.50 um (P/N). 0.30 um is the narrowest finger that holds a contact. Each candidate's SPICE is written from the cell's, drawn by the synthesiser with its select stubs, extracted by `signoff extract` against its own CDL, and run in a folder of its own under `build/sweep`:

- the energy bench's half for the SDMLp cell at tt, every Table I case into 5 fF, with the energy counted as above;
- at ss into the same 5 fF, the delay from a select's rise to Out's rise and from its fall to Out's fall (the pre-discharge), the slower of S and SN, at the kit grid's fourth input transition;
- at ss, the hold bench of `axrail.models.dynamic`, which watches Out while x holds the precharge alone for 1 ms.

A candidate is admitted only if each of the three is no worse than the present sizes give, so the sweep trades no speed for energy (design review R14). A candidate whose run fails fails the sweep. `doc/least_energy.md` is the sweep's report, and the figures below are from its run by `make least-energy JOBS=4` on commit a9be457 (54 candidates, 4 workers, 16 minutes). That run gave the same report, figure for figure, as the sweep's first run on commit 4343fbc, which took 6.5 minutes with 8 workers.

For both cells the present sizes are the least-energy admitted point of the grid, and they stay in `cells/`. The sweep's energy at the present sizes equals the energy bench's mean in the signoff run of commit f0bed20 above to the last digit (34.23 and 35.48 fJ), since both run the same cases on the same extraction.

| cell | candidate | energy tt (fJ) | rise ss (ps) | pre-discharge ss (ps) | spread tt (%) |
|---|---|---|---|---|---|
| axrail_sdmlp_1 | present, 0.50 / 0.50 / 0.84-0.50 | 34.23 | 225.6 | 340.7 | 4.00 |
| axrail_sdmlp_1 | least energy, 0.30 / 0.30 / 0.50-0.30 | 29.25 | 272.3 | 418.1 | 3.72 |
| axrail_sdmlp_1 | fastest rise, 0.50 / 0.30 / 0.84-0.50 | 33.18 | 219.3 | 431.6 | 3.12 |
| axrail_sdmlps_1 | present, 0.50 / 0.30 / 0.84-0.50 | 35.48 | 239.3 | 335.6 | 0.41 |
| axrail_sdmlps_1 | least energy, 0.30 / 0.30 / 0.50-0.30 | 31.48 | 298.8 | 336.0 | 0.53 |
| axrail_sdmlps_1 | fastest pre-discharge, 0.30 / 0.50 / 0.84-0.50 | 35.25 | 294.9 | 265.3 | 0.44 |

Every narrower pass device or inverter slows the rise, and a narrower stack in axrail_sdmlp_1 slows the pre-discharge, so no cheaper candidate is admitted. In axrail_sdmlps_1 a wider stack speeds the pre-discharge but slows the rise, because it loads x. Near the chosen point, 0.1 um less pass width saves 1.15 fJ in axrail_sdmlp_1 and 1.21 fJ in axrail_sdmlps_1, 0.1 um less inverter NMOS (with its PMOS) saves 0.83 and 0.79 fJ, and 0.1 um less stack saves 0.51 fJ in axrail_sdmlp_1, while 0.1 um more stack costs 1.10 fJ in axrail_sdmlps_1. The admission holds the cells at the corner of the grid, so a cheaper cell needs a looser delay bound, which the requirements do not give.

## Hand estimate

One axrail_sdmlp_1 cycle at tt charges one rail of each data pair, one select, one of x and xbar, and one output. From the tt Liberty (Ip1 0.70 fF, Ip2 1.11 fF, S 5.47 fF), from `make balance` (x 1.53 fF of wiring, Out 0.62 fF), with the inverter's gates on x taken as 2.4 fF (1.34 um of gate width at 0.13 um, about 14 fF/um²), the 5 fF load and about 0.6 fF of drain junction on Out, the charged capacitance is about 17.4 fF, or 25.1 fJ at 1.2 V. The bench's 34.2 fJ is 1.36 times that. The rest is crowbar current through the output inverter and the pre-discharge stack, and junctions the estimate leaves out. A factor of 2 in the bench's integration would show as 2.7 or 0.68. axrail_sdmlps_1 at its chosen sizes charges Ip1 0.58 fF, Ip2 0.51 fF and S 6.51 fF (tt Liberty), x's 1.72 fF and Out's 0.76 fF of wiring (`make balance`), the same inverter gates, load and junction, about 18.1 fF or 26.0 fJ, and the sweep's 35.48 fJ is 1.36 times that, the same factor.
