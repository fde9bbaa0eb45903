import subprocess
from pathlib import Path

import pytest

from axrail.block import block_counts

CASES = Path(__file__).parent / "cases" / "block"
NETLIST = CASES / "netlist.v"

# The hand-written DEF becomes a database through OpenROAD, as the flow's own would be
WRITER = """
import sys
import odb
db = odb.dbDatabase.create()
odb.read_lef(db, sys.argv[1])
odb.read_def(db.getTech(), sys.argv[2])
odb.write_db(db, sys.argv[3])
"""


def database(tmp_path, case):
    path = tmp_path / f"{case}.odb"
    subprocess.run(["openroad", "-no_splash", "-python", "-c", WRITER, str(CASES / "cells.lef"),
                    str(CASES / f"{case}.def.txt"), str(path)], check=True, capture_output=True)
    return path


def test_equal_counts_pass(tmp_path, capsys):
    assert block_counts.main([str(NETLIST), str(database(tmp_path, "equal"))]) == 0
    table = capsys.readouterr().out
    assert "axrail_einvn_2              3         3" in table
    assert "axrail_tap                  3" in table
    assert "axrail_tie                  1" in table


@pytest.mark.parametrize("case, message", [
    ("one_missing", "axrail_einvn_2: 3 in the netlist, 2 in the database"),
    ("one_extra", "axrail_mux2_1: 2 in the netlist, 3 in the database"),
    ("only_in_database", "axrail_buf_1: 1 in the database, none in the netlist"),
    ("only_in_netlist", "axrail_sdmlp_1: 1 in the netlist, none in the database"),
])
def test_count_differences_fail(tmp_path, capsys, case, message):
    assert block_counts.main([str(NETLIST), str(database(tmp_path, case))]) == 1
    assert message in capsys.readouterr().err


@pytest.mark.parametrize("netlist, db", [
    ("absent.v", None),
    ("netlist.v", "absent.odb"),
    ("garbled.v", None),
    ("netlist.v", "garbled_database"),
])
def test_missing_or_garbled_input_fails(tmp_path, capsys, netlist, db):
    db_path = CASES / db if db else database(tmp_path, "equal")
    assert block_counts.main([str(CASES / netlist), str(db_path)]) == 1
    assert str(CASES / (db or netlist)) in capsys.readouterr().err


def test_missing_openroad_fails(tmp_path, capsys):
    db = database(tmp_path, "equal")
    assert block_counts.main([str(NETLIST), str(db), "--openroad", str(tmp_path / "openroad")]) == 1
    assert "not found" in capsys.readouterr().err


def test_block_netlist_reads():
    counts = block_counts.netlist_counts(Path(__file__).parents[1] / "block" / "axrail_block.v")
    assert counts == {"axrail_buf_1": 8, "axrail_ebufn_1": 1, "axrail_ebufn_2": 1, "axrail_einvn_2": 1,
                      "axrail_inv_1": 1, "axrail_mux2_1": 4, "axrail_mux2_2": 1, "axrail_mux4_1": 1, "axrail_nand2_1": 1,
                      "axrail_nor2_1": 1, "axrail_pdbuf_2": 4, "axrail_sdmlp_1": 4, "axrail_sdmlps_1": 1,
                      "axrail_tie": 1}
