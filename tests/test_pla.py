from pathlib import Path

import pytest

from axrail.tiler import pla

CASES = Path(__file__).resolve().parent / "cases" / "tiler"
PROOF = (CASES / "proof.pla").read_text()


def write(tmp_path, text):
    path = tmp_path / "case.pla"
    path.write_text(text)
    return path


def test_reads_the_proof_case():
    function = pla.read(CASES / "proof.pla")
    assert function.inputs == ["a", "b", "c", "d"]
    assert function.outputs == ["f"]
    assert function.on["f"] == ["11--", "--10", "--01"]


def test_reads_type_fr_with_its_off_set():
    function = pla.read(CASES / "proof_fr.pla")
    assert function.kind == "fr"
    assert len(function.on["f"]) + len(function.off["f"]) == 16


def test_names_default_without_ilb_and_ob(tmp_path):
    text = PROOF.replace(".ilb a b c d\n", "").replace(".ob f\n", "")
    function = pla.read(write(tmp_path, text))
    assert function.inputs == ["x0", "x1", "x2", "x3"]
    assert function.outputs == ["f0"]


@pytest.mark.parametrize("old, new, message", [
    ("11-- 1", "11x- 1", r"case\.pla:9: '11x-' is not a cube of 4 inputs"),
    ("11-- 1", "11- 1", r"case\.pla:9: '11-' is not a cube of 4 inputs"),
    ("11-- 1", "11-- 10", r"case\.pla:9: '10' does not give 1 outputs"),
    ("11-- 1", "11-- -", r"case\.pla:9: output f is a don't-care, which type f does not allow"),
    ("11-- 1", "11-- 1 1", r"case\.pla:9: a row is an input cube and an output part"),
    (".ilb a b c d", ".ilb a b c", r"case\.pla:5: \.ilb names 3 where the header gives 4"),
    (".ob f", ".ob f g", r"case\.pla:6: \.ob names 2 where the header gives 1"),
    (".ilb a b c d", ".ilb a b c a", r"a name is given twice"),
    (".ilb a b c d", ".ilb a b c 4d", r"'4d' is not a name"),
    (".p 3", ".p 4", r"case\.pla:8: \.p 4 but 3 rows"),
    (".type f", ".type fd", r"case\.pla:7: type fd; f and fr are read"),
    (".i 4", ".i four", r"case\.pla:3: \.i takes a count"),
    (".i 4\n", "", r"no \.i"),
    (".e", ".e\n11-- 1", r"text after \.e"),
    (".type f", ".type f\n.kiss", r"unknown keyword \.kiss"),
])
def test_a_garbled_file_stops_with_its_line(tmp_path, old, new, message):
    with pytest.raises(pla.PlaError, match=message):
        pla.read(write(tmp_path, PROOF.replace(old, new, 1)))


def test_a_dont_care_in_type_fr_stops(tmp_path):
    text = (CASES / "proof_fr.pla").read_text().replace("0000 0", "0000 -")
    with pytest.raises(pla.PlaError, match="which type fr does not allow"):
        pla.read(write(tmp_path, text))


def test_a_missing_file_stops(tmp_path):
    with pytest.raises(pla.PlaError, match="missing"):
        pla.read(tmp_path / "none.pla")
