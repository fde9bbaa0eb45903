# Energy per cycle

The energy of one cycle is the energy drawn from the cell's VDD plus the energy that ideal drivers deliver into every input and select pin, over a whole cycle. A driver's energy is the supply voltage times the charge it sends into its pin, counted only while the charge flows in, so charging a pin capacitance C costs C·V², as it would from a real driver's supply. The drivers' own internal energy is not counted. The same definition holds for the SDMLp cell and for the static mux2, and for any sizing sweep.

## Bench

`benches/energy.sp`, written by `benches/energy.py`, drives axrail_sdmlp_1 and axrail_mux2_1 through every input case of five Table I configurations (22 cases), one 4 ns cycle each, after one cycle that repeats the last case so that every measured cycle follows another. signoff runs it as the bench `energy` on the netlists that it extracts, at tt and ss. Each output carries 5 fF, Out and Outbar alike.

| configuration | SDMLp inputs (S's variable, Ip1, Ip2) | mux2 inputs (S, A1, A0) |
|---|---|---|
| AND, a·b | b, a', b' | b, a, 0 |
| OR, a + b | b, b', a' | b, 1, a |
| XOR, a ⊕ b | b, a, a' | b, a', a |
| MUX, c ? a : b | c, a', b' | c, a, b |
| buffer, a | a, a', a' | a, 1, 0 |

The SDMLp cell's Out is the complement of its selected input, so each data input takes the complement of the wanted literal. The AND row is the reference's own (Ip1 = A', Ip2 = B', S = B); the other rows follow from the cell's equation in the same way. SN takes the complement rail of S's variable, and Ip1N and Ip2N the complements of Ip1 and Ip2. In the SDMLp cycle the data rails rise at 0.1 ns, the select at 0.8 ns, and both fall at 3.0 ns and 3.3 ns. The mux2's inputs change at 0.1 ns. The bench also checks every output against its function near the end of evaluation and prints the count of wrong outputs, which the row `energy_outputs_right` of our configuration holds at zero.

## Results

Made by `signoff run signoff/axrail.toml` (its bench `energy`) on the cells as now drawn, axrail_sdmlp_1 8.16 um and axrail_mux2_1 4.32 um wide. The SDMLp figures equal those of the run before axrail_mux2_1 shrank from 5.28 um, since the router changes left axrail_sdmlp_1 as it was drawn. The cases at tt were read from the run log of `signoff sim signoff/axrail.toml energy --corner tt`.

| figure | SDMLp tt | SDMLp ss | static mux2 tt | static mux2 ss |
|---|---|---|---|---|
| mean energy per cycle (fJ) | 33.66 | 27.38 | 16.83 | 13.53 |
| spread, largest less smallest over the mean (%) | 2.16 | 2.69 | 118.37 | 119.44 |
| standard deviation over the mean (%) | 0.88 | 0.99 | 36.39 | 36.62 |

At tt every SDMLp cycle costs one of four figures, 33.27, 33.44, 33.83 or 34.00 fJ. The AND configuration (S = b, Ip1 = a', Ip2 = b') takes all four: 33.27 fJ for a = 0 and b = 0, 34.00 for a = 0 and b = 1, 33.83 for a = 1 and b = 0, and 33.44 for a = 1 and b = 1. With a = 0 the cycle in which S evaluates (b = 1) costs 0.73 fJ more than the one in which SN does, and with a = 1 it costs 0.39 fJ less, so the cost depends on the select and the data together. On the 9.12 um layout drawn before the placement at the rule pitches the cost depended on the select alone (32.01 or 33.51 fJ, a spread of 4.57 % at tt).

Two causes of the select dependence are known:

- S and SN differ by 9.0 % in wiring capacitance (`doc/balance.md`).
- The series pre-discharge stack is not symmetric in S and SN. While S evaluates, SN keeps m4 (and m10) on, so node p or pbar discharges with x or xbar and is recharged in the next pre-discharge. While SN evaluates, m3 is off and p stays at VDD.

The select of a tiled cell carries data, so this spread is a leak. It stands in `signoff/pending` with the select balance.

The stack's part is in the circuit rather than the layout. In `benches/review/select_cycle.sp` (`make review`, schematic, mos_tt, both data inputs 0, 5 fF loads) a cycle in which S evaluates costs 25.95 fJ and one in which SN does 24.14 fJ, 1.8 fJ apart with no wiring at all. One more run of the same deck, with the gates of m9 and m10 exchanged so that the complement half's stack is in the other order (a change not kept), gave 25.90 fJ and 24.22 fJ: the half that discharges still sees the asymmetry, so that order only moves the leak to the select's exclusive OR with the data. A pre-discharge network that is symmetric in S and SN would be needed, which the plan's cell does not have.

## Hand estimate

One SDMLp cycle at tt charges one rail of each data pair, one select, one of x and xbar, and one output. From the tt Liberty (Ip1 0.69 fF, Ip2 1.05 fF, S 5.18 fF), from `make balance` (x 1.53 fF of wiring, Out 0.62 fF), with the inverter's gates on x taken as 2.4 fF (1.34 um of gate width at 0.13 um, about 14 fF/um²), the 5 fF load and about 0.6 fF of drain junction on Out, the charged capacitance is about 17.1 fF, or 24.6 fJ at 1.2 V. The bench's 33.7 fJ is 1.37 times that. The rest is crowbar current through the output inverter and the pre-discharge stack, and junctions the estimate leaves out. A factor of 2 in the bench's integration would show as 2.7 or 0.68.
