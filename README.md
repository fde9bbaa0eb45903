# Axrail

Axrail draws standard cells for IHP SG13G2 in Python. Each cell starts from a hand-written SPICE subcircuit in `cells/`, the rule values of the kit's own DRC deck and one fixed slice template (`axrail/slice.toml`). Its first constraint is the rail pair: in a dual-rail cell such as the SDMLp precharged mux, Out and Outbar are mirror images with extracted loads within 2 %, so the energy per cycle does not depend on the data. Static cells go through the same flow without the mirror.

Every cell sits on the site `axrail_slice` (0.48 x 3.78 um, nine Metal2 tracks). Logic cells are tapless, and `axrail_tap` ties the NWell and the substrate at least every 36 um and at each row end. The slice's edges, finger widths and gate pitches are derived from the kit's rules in [doc/slice.md](doc/slice.md).

## Views

| view | path | made by |
|---|---|---|
| SPICE, written by hand | `cells/NAME.sp` | |
| gdsfactory layout source | `views/layout/NAME.py` | `axrail.views` |
| CDL | `views/cdl/NAME.cdl` | `axrail.views` |
| LEF abstract, and the site | `views/lef/NAME.lef`, `views/lef/axrail_slice.lef` | `axrail.views` |
| GDS (never committed) | `build/gds/NAME.gds` | `axrail.gds`, one process for every cell |

Views are generated into `build/generated/` and copied into the tree by `make`. Verilog, Liberty and datasheets come with the characteriser.

## Cells

| cell | function | state |
|---|---|---|
| axrail_tap | NWell and substrate ties, 0.96 um wide | drawn, clean in signoff's drc, abutment, lvs, pex and lef |

Every other cell of the first release is listed in `signoff/pending` until it is drawn.

## Setup

The tools are those of the machine: the IHP SG13G2 kit under `$PDK_ROOT`, KLayout, Magic, Netgen, ngspice and `uv`. The flow makes its own Python 3.12 environment under `build/venv` with gdsfactory 9.51.0 and ihp-gdsfactory 2.0.1 (installed with `--no-deps`, beside the packages it needs to import).

    make          # builds every cell and view that exists
    make test     # runs the tests and signoff run signoff/axrail.toml

## Sign-off

The project needs the command `signoff`, which judges the library: the kit's DRC, LVS, extraction, LEF, abutment and originality for each drawn cell, the models against ngspice, the routed block and the specification's rows. It is configured in `signoff/axrail.toml`, which includes the locked limits in `signoff/axrail.limits.toml`. Only a last line of `SIGNOFF PASS` is signed off. While items are open the last line reads `SIGNOFF OPEN`, and every open item stands in `signoff/pending` with its reason.
