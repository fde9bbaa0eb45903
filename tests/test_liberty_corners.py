import shutil

from axrail.models import characterise, liberty

CELL = "axrail_inv_1"


def test_every_corner_gives_a_file_and_the_library(tmp_path, built):
    for corner in characterise.corners():
        (tmp_path / "char" / corner.name).mkdir(parents=True)
        shutil.copy(built.path(f"char/{corner.name}/{CELL}.json"), tmp_path / "char" / corner.name)
    assert liberty.main([str(tmp_path / "out"), CELL, "--char", str(tmp_path / "char")]) == 0
    for corner in characterise.corners():
        assert (tmp_path / "out" / corner.name / f"{CELL}.lib").is_file()
        assert (tmp_path / "out" / f"axrail_{corner.name}.lib").is_file()


def test_a_corner_missing_fails_and_writes_no_library(tmp_path, built, capsys):
    # Only the first corner characterised: the second must not pass unseen
    first, second = characterise.corners()[:2]
    (tmp_path / "char" / first.name).mkdir(parents=True)
    shutil.copy(built.path(f"char/{first.name}/{CELL}.json"), tmp_path / "char" / first.name)
    assert liberty.main([str(tmp_path / "out"), CELL, "--char", str(tmp_path / "char")]) == 1
    assert f"no characterisation at {second.name}" in capsys.readouterr().err
    assert not list((tmp_path / "out").glob("axrail_*.lib"))
