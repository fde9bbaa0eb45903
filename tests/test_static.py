from pathlib import Path

import pytest

from axrail.layout import devices, netlist, planning, route, slice as slice_template, static, views, wiring, writers
from axrail.layout.geometry import Box, um

# Small subcircuits for the search tests
SYNTHETIC = Path(__file__).resolve().parent / "cases" / "synthetic"


@pytest.fixture(scope="module")
def slice_():
    return slice_template.build()


@pytest.mark.parametrize("name", [
    "axrail_mux2_1", "axrail_einvn_2", "axrail_nand2_1",
])
def test_pins_cover_pin_columns_on_pin_tracks(slice_, built, name):
    cell = built.cell(name)
    sites = round(cell.width / slice_.site_width)
    assert abs(cell.width - sites * slice_.site_width) < 1e-6
    columns = [slice_.column_x(k) for k in range(sites)]
    low, high = slice_.track_y(slice_.pin_tracks[0]), slice_.track_y(slice_.pin_tracks[-1])
    half_cut = slice_.rules["V1.a"] / 2
    for pin in cell.pins:
        if pin.use != "SIGNAL":
            continue
        assert any(box.x0 <= x - half_cut and x + half_cut <= box.x1 and box.y0 <= high and box.y1 >= low
                   for box in pin.boxes for x in columns), pin.name
    assert [pin.name for pin in cell.pins] == netlist.read_cell(views.ROOT / "cells", name).ports


def test_same_inputs_give_equal_layout_sources(slice_):
    circuit = netlist.read_cell(views.ROOT / "cells", "axrail_nand2_1")
    first = writers.layout_source(static.synthesise(circuit, slice_), "header")
    assert writers.layout_source(static.synthesise(circuit, slice_), "header") == first


def test_dense_cells_keep_the_kit_width(built):
    # Two gates 0.51 um apart and 0.51 um at each end make 1.53 um, four sites, as wide as the kit's cells
    for name in ("axrail_nand2_1", "axrail_nor2_1", "axrail_buf_1"):
        assert round(built.cell(name).width, 4) == 1.92, name


# A synthetic NAND3 in place of axrail_einvn_2, whose exact order search took a minute a run. Its three
# gates in series on the n side make each floor give a wider cell
@pytest.mark.parametrize("floors", [(0.0, 0.72, 0.96), (0.96, 0.72, 0.0)])
def test_placements_are_tried_narrowest_first(slice_, monkeypatch, floors):
    circuit = netlist.read_cell(SYNTHETIC, "nand3")
    least = {floor: planning.plan(circuit.devices, slice_, circuit.ports, floor).width for floor in floors}
    assert least == {0.0: 2.4, 0.72: 2.88, 0.96: 3.36}
    tried = []

    def refuse(circuit, slice_, placement):
        tried.append(placement.width)
        raise devices.SynthesisError(f"refused at {placement.width}")

    monkeypatch.setattr(planning, "FLOORS", floors)
    monkeypatch.setattr(static, "draw_cell", refuse)
    with pytest.raises(devices.SynthesisError, match="refused at 2.4$"):
        static.synthesise(circuit, slice_)
    assert len(tried) == 18 and tried == sorted(tried) and tried[0] == 2.4


def test_spacing_check_just_past_the_limit():
    grid = route.Grid(columns=2, tracks=2, x=[0.24, 0.72], y=[0, 0.42], wire={0: 0.21, 1: 0.20},
                      via_end={0: 0.145, 1: 0.155}, space={0: 0.18, 1: 0.21}, via=0.19, via_space=0.22,
                      m1_tracks={0, 1}, m2_tracks={0, 1},
                      fixed=[(route.M1, "A", route.Box(0, 0, 0.1, 0.1))])
    router = route.Router(grid)
    assert router.clear(route.M1, route.Box(0.28, 0, 0.4, 0.1), "B")
    assert not router.clear(route.M1, route.Box(0.275, 0, 0.4, 0.1), "B")
    assert router.clear(route.M1, route.Box(0.1, 0, 0.2, 0.1), "A")


def test_blocked_terminal_stops_routing():
    grid = route.Grid(columns=3, tracks=1, x=[0.24, 0.72, 1.2], y=[0.84], wire={0: 0.21, 1: 0.20},
                      via_end={0: 0.145, 1: 0.155}, space={0: 0.18, 1: 0.21}, via=0.19, via_space=0.22,
                      m1_tracks={0}, m2_tracks=set(),
                      fixed=[(route.M1, "B", route.Box(0.62, 0.7, 0.82, 1.0))])
    with pytest.raises(route.RouteError, match="A"):
        route.Router(grid).route("A", [{(0, 0, route.M1)}, {(2, 0, route.M1)}])


def test_device_that_cannot_fold_leaves_no_view(tmp_path, capsys):
    netlists = tmp_path / "cells"
    netlists.mkdir()
    text = (views.ROOT / "cells" / "axrail_mux2_1.sp").read_text()
    (netlists / "axrail_mux2_1.sp").write_text(text.replace("Xn0 SN S VSS VSS sg13_lv_nmos w=0.42u l=0.13u",
                                                            "Xn0 SN S VSS VSS sg13_lv_nmos w=0.42u l=0.60u"))
    stale = tmp_path / "views" / "lef" / "axrail_mux2_1.lef"
    stale.parent.mkdir(parents=True)
    stale.write_text("stale\n")
    assert views.main([str(tmp_path), "axrail_mux2_1", "--netlists", str(netlists)]) == 1
    assert "Xn0" in capsys.readouterr().err
    assert not list((tmp_path / "views").rglob("axrail_mux2_1.*"))


def exits():
    """A and B each leave their left terminal one way only. A's shortest path to (2, 1) turns up through
    (1, 1), B's only way out, and B's shortest path to (3, 0) runs through (1, 0), A's only way out:

        track 2   F  .  .  .
        track 1   B  .  A  .
        track 0   A  .  .  B
    """
    half = devices.WIRE[route.M1] / 2
    x, y = [0.24, 0.72, 1.2, 1.68], [0.0, 0.42, 0.84]
    places = {"A": [(0, 0), (2, 1)], "B": [(0, 1), (3, 0)], "F": [(0, 2)]}
    fixed = [(route.M1, net, Box(um(x[column] - half), um(y[track] - half), um(x[column] + half),
                                 um(y[track] + half)))
             for net, found in places.items() for column, track in found]
    grid = route.Grid(columns=4, tracks=3, x=x, y=y, wire=devices.WIRE, via_end=devices.VIA_END,
                      space={route.M1: 0.18, route.M2: 0.21}, via=0.19, via_space=0.22, m1_tracks={0, 1, 2},
                      m2_tracks=set(), fixed=fixed)
    terminals = {net: [{(column, track, route.M1)} for column, track in places[net]] for net in ("A", "B")}
    return grid, sorted(terminals, key=lambda net: (-len(terminals[net]), net)), terminals


# A synthetic grid in place of axrail_mux4_1's, whose first order blocked S0m
def test_first_order_is_freed_by_negotiation():
    grid, nets, terminals = exits()
    router = route.Router(grid)
    with pytest.raises(route.RouteError, match="^B: no path"):
        for net in nets:
            router.route(net, terminals[net])

    negotiated = route.negotiate(grid, nets, terminals)
    assert negotiated.clashes() == []
    assert sorted(negotiated.edges) == sorted(nets)


def test_every_order_blocked_hands_over_to_negotiation(slice_):
    grid, nets, terminals = exits()
    router = route.Router(grid)
    with pytest.raises(route.RouteError, match="^A: no path"):
        for net in reversed(nets):
            router.route(net, terminals[net])

    router, failure = wiring.route_all(grid, nets, terminals, slice_.rules)
    assert failure is None and router.clashes() == []
    assert {track for start, end in router.edges["B"] for _, track, _ in (start, end)} == {0, 1, 2}


def test_mux4_routes(built):
    circuit = netlist.read_cell(views.ROOT / "cells", "axrail_mux4_1")
    cell = built.cell("axrail_mux4_1")
    # The kit's sg13g2_mux4_1 is 10.08 um wide; ours holds two more transistors
    assert cell.width == 11.04
    assert sorted(pin.name for pin in cell.pins) == sorted(circuit.ports)
