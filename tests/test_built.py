import json
from pathlib import Path

import pytest

from axrail.layout import geometry

ROOT = Path(__file__).resolve().parent.parent


def outcome(call):
    """The exception a call ends in, whatever its kind; a skip is caught too, so it cannot pass for a failure."""
    with pytest.raises(BaseException) as caught:
        call()
    return caught.value


def test_reads_the_build_folder(built):
    assert built.root == ROOT / "build"


@pytest.mark.parametrize("ask, relative", [
    pytest.param(lambda built: built.view("layout", "axrail_inv_1"), "generated/views/layout/axrail_inv_1.py",
                 id="layout"),
    pytest.param(lambda built: built.view("cdl", "axrail_inv_1"), "generated/views/cdl/axrail_inv_1.cdl", id="cdl"),
    pytest.param(lambda built: built.view("lef", "axrail_inv_1"), "generated/views/lef/axrail_inv_1.lef", id="lef"),
    pytest.param(lambda built: built.gds("axrail_inv_1"), "gds/axrail_inv_1.gds", id="gds"),
    pytest.param(lambda built: built.extracted("axrail_inv_1"), "extracted/axrail_inv_1.spice", id="extracted"),
    pytest.param(lambda built: built.cell("axrail_inv_1"), "generated/drawn/axrail_inv_1.json", id="drawn"),
    pytest.param(lambda built: built.path("disable_arcs/results.json"), "disable_arcs/results.json", id="other"),
])
def test_missing_built_view_fails_with_its_path(built, tmp_path, ask, relative):
    empty = type(built)(tmp_path / "build")
    error = outcome(lambda: ask(empty))
    assert type(error) is pytest.fail.Exception
    assert str(tmp_path / "build" / relative) in str(error)


def test_a_view_beside_the_missing_one_is_found(built, tmp_path):
    view = tmp_path / "build" / "generated" / "views" / "lef" / "axrail_inv_1.lef"
    view.parent.mkdir(parents=True)
    view.write_text("MACRO axrail_inv_1\n")
    partial = type(built)(tmp_path / "build")
    assert partial.view("lef", "axrail_inv_1") == view
    assert type(outcome(lambda: partial.view("lef", "axrail_buf_1"))) is pytest.fail.Exception


@pytest.mark.parametrize("text", [
    pytest.param("", id="empty"),
    pytest.param("{\"name\": \"axrail_inv_1\"", id="cut short"),
    pytest.param("{}", id="no fields"),
    pytest.param(json.dumps({"name": "x", "width": 1, "height": 1, "lef_class": "CORE",
                             "shapes": {"Metal1drawing": [[0, 0, 1]]}, "pins": [], "nets": []}), id="three corners"),
    pytest.param(json.dumps({"name": "x", "width": 1, "height": 1, "lef_class": "CORE",
                             "shapes": {"Metal1drawing": [[1, 0, 0, 1]]}, "pins": [], "nets": []}), id="inside out"),
])
def test_garbled_drawn_cell_fails_with_its_path(built, tmp_path, text):
    path = tmp_path / "build" / "generated" / "drawn" / "axrail_inv_1.json"
    path.parent.mkdir(parents=True)
    path.write_text(text)
    error = outcome(lambda: type(built)(tmp_path / "build").cell("axrail_inv_1"))
    assert type(error) is pytest.fail.Exception
    assert str(path) in str(error) and "not a drawn cell" in str(error)


def test_drawn_cell_comes_back_whole(built):
    cell = built.cell("axrail_inv_1")
    again = geometry.load(geometry.dump(cell))
    assert again == cell and again is not cell
    assert built.cell("axrail_inv_1").shapes is not cell.shapes
