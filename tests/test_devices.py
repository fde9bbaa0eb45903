import dataclasses
from types import SimpleNamespace

import pytest

from axrail.layout import devices, slice as slice_template
from axrail.layout.geometry import Box


@pytest.fixture(scope="module")
def slice_():
    return slice_template.build()


def placement(n_top, p_bottom):
    return SimpleNamespace(activ=[("n", Box(0, 0.48, 1.0, n_top)), ("p", Box(0, p_bottom, 1.0, 3.3))])


# GATE TRACK
# Tracks lie 0.42 um apart and a gate contact needs 0.22 um to each diffusion, so the diffusion edges
# below leave tracks 2 to 7, 5 to 7 or 2 and 3 free
@pytest.mark.parametrize("n_top, p_bottom, nwell_edge, track", [
    (0.6, 3.2, 1.79, 4),
    (1.7, 3.2, 1.79, 5),
    (0.6, 1.5, 1.79, 3),
    (0.6, 3.2, 2.95, 7),
])
def test_the_fitting_track_nearest_the_nwell_edge(slice_, n_top, p_bottom, nwell_edge, track):
    here = dataclasses.replace(slice_, nwell_edge=nwell_edge)
    assert devices.gate_track(here, placement(n_top, p_bottom)) == track


@pytest.mark.parametrize("nwell_edge, track", [(1.05, 2), (1.47, 3), (1.89, 4)])
def test_a_track_either_side_of_the_nwell_edge_goes_to_the_lower(slice_, nwell_edge, track):
    here = dataclasses.replace(slice_, nwell_edge=nwell_edge)
    assert devices.gate_track(here, placement(0.6, 3.2)) == track


def test_no_fitting_track_fails(slice_):
    with pytest.raises(devices.SynthesisError, match="Cnt.e"):
        devices.gate_track(slice_, placement(1.7, 2.1))
