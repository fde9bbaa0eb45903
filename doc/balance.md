# Rail balance

A dual-rail cell is drawn as one half and its reflection about the middle pin column, so every pair that the SPICE names with `* pair` (Ip1 and Ip1N, Ip2 and Ip2N, x and xbar, p and pbar, Out and Outbar) is drawn as mirror images. The select nets S and SN reach gates in both halves, so each runs on a trunk that is its own reflection, and their pins sit on the two columns beside the axis.

The balance bench (`balance_sdmlp` in `signoff/axrail.toml`, run by `signoff run`) reads the netlist that signoff extracts from the cell as drawn, has signoff extract the cell once more reflected (`build/gds/mirrored`), and reports for each pair the total capacitance of each net, to ground and coupled, and their difference as a share of their mean. The worse orientation counts. The specification bounds Out against Outbar at 2 %, and our own configuration holds S against SN to the same bound.

## Results

Made by `make balance` (Magic through `signoff extract`, both orientations).

| pair | first (fF) | second (fF) | difference (%) |
|---|---|---|---|
| Ip1 / Ip1N | 0.0869 | 0.0869 | 0.000 |
| Ip2 / Ip2N | 0.1271 | 0.1271 | 0.000 |
| x / xbar | 1.8459 | 1.8459 | 0.000 |
| p / pbar | 0.0317 | 0.0317 | 0.000 |
| Out / Outbar | 0.8664 | 0.8664 | 0.000 |
| S / SN | 2.4453 | 2.1967 | 10.712 |

The mirrored extraction gave the same figures as the drawn one, so no orientation artefact showed in this cell.

S and SN miss the bound. Their trunks cross the cell on tracks 3 and 5, which lie at different distances from the NMOS and PMOS diffusion and cross different gate poly. In a tiled block the select is data, so this difference makes the energy of a cycle depend on the select's value. It stands in `signoff/pending` until the router balances the two trunks.

## Second extraction

`make pex-compare` extracts axrail_sdmlp_1 with klayout-pex 0.6.12 (2.5D engine, `--pdk ihp_sg13g2`) beside Magic's netlist from `signoff extract`.

| net | Magic (fF) | klayout-pex (fF) | ratio |
|---|---|---|---|
| Out | 0.8664 | 0.5515 | 0.637 |
| Outbar | 0.8664 | 0.5515 | 0.637 |

The two tools agree on the balance (both give Out and Outbar equal) and disagree on the total by a third, which we have not traced. `axrail.pex_compare` fails when either net's ratio leaves 0.55 to 1.25, which a factor of 2 in either tool does, or when the two nets' ratios differ by more than 5 %, which a swapped net does.
