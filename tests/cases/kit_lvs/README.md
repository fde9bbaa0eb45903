# Kit LVS reports

These are reports of our own runs of the kit's KLayout LVS through `python -m axrail.studies.kit_lvs`, kept for the tests of its result reader. Each folder holds the two files the reader opens: the `.lvsdb` report as written, and the layout log cut to its first line and its comparison lines. Every row is built from our own cells, and no kit cell or netlist is stored here.

| folder | row | schematic of the middle cell | outcome |
|---|---|---|---|
| `match` | axrail_tap, axrail_einvn_2, axrail_tap | `views/cdl/axrail_einvn_2.cdl` | match |
| `mismatch` | as above | `axrail_einvn_2_extra_device.cdl` | NoMatch, enable NMOS twice as wide |
| `port_mismatch` | as above | `axrail_einvn_2_renamed_port.cdl` | port A against B |
| `empty_row` | axrail_tap three times | `views/cdl/axrail_tap.cdl` | nothing compared |

The two broken schematics are copies of `views/cdl/axrail_einvn_2.cdl`. In `axrail_einvn_2_extra_device.cdl` a transistor Mn3 is added in parallel with Mn0, and in `axrail_einvn_2_renamed_port.cdl` the port A is renamed B.

A logic cell is needed in the middle, because a row of taps has no devices. Such a row extracts to an empty netlist, and the kit's strict port check then fails with nothing compared, so `empty_row` is a failure and never a match.

## Regenerating

Each cell folder comes from one run with a GDS folder holding copies of `build/gds/axrail_tap.gds` and `build/gds/axrail_einvn_2.gds`, and a CDL folder holding `views/cdl/axrail_tap.cdl` and the middle cell's schematic under the name `axrail_einvn_2.cdl`:

    build/venv/bin/python -m axrail.studies.kit_lvs --gds GDS --cdl CDL --out OUT axrail_einvn_2 axrail_tap

The report is `OUT/axrail_einvn_2/axrail_einvn_2_row.lvsdb`, and the log was cut with

    sed -n '1p;/Starting SG13G2 LVS Alignment/,$p' OUT/axrail_einvn_2/axrail_einvn_2_row.log

`empty_row` holds the files of `OUT/axrail_tap/` from an earlier run of `axrail.studies.kit_lvs` on the same tap cell, cut the same way. The tap rows of the runs above give the same outcome.

The project ignores `*.log`, so the `.gitignore` here takes the logs back in.
