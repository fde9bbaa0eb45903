# Kit LVS reports

These are reports of our own runs of the kit's KLayout LVS through `python -m axrail.kit_lvs`, kept for the tests of its result reader. Each folder holds the two files the reader opens: the `.lvsdb` report as written, and the layout log cut to its first line and its comparison lines.

| folder | row | schematic of the middle cell | outcome |
|---|---|---|---|
| `match` | axrail_tap, sg13g2_inv_1, axrail_tap | the kit's `sg13g2_stdcell.cdl` | match |
| `mismatch` | as above | `sg13g2_inv_1_extra_device.cdl` | NoMatch |
| `port_mismatch` | as above | `sg13g2_inv_1_renamed_port.cdl` | port A against B |
| `empty_row` | axrail_tap three times | `views/cdl/axrail_tap.cdl` | nothing compared |

The kit's inverter stands in for a drawn logic cell, because a row of taps has no devices. Such a row extracts to an empty netlist, and the kit's strict port check then fails with nothing compared, so `empty_row` is a failure and never a match.

The cell folders were laid out by `lay_out_cells` in `tests/test_kit_lvs.py`, with each broken CDL in place of `sg13g2_inv_1.cdl`, and each was run as

    build/venv/bin/python -m axrail.kit_lvs --gds GDS --cdl CDL --out OUT sg13g2_inv_1 axrail_tap

The project ignores `*.log`, so the `.gitignore` here takes the logs back in.
