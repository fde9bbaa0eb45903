import copy

import pytest

from axrail.layout import slice as slice_template


@pytest.fixture(scope="module")
def slice_():
    return slice_template.build()


def template_with(section, key, value):
    template = copy.deepcopy(slice_template.read_template())
    template[section][key] = value
    return template


def test_edges_against_a_hand_calculation(slice_):
    # Hand values from the kit's rules: tie 0.30 um, pSD.c1 0.03, pSD.j 0.30, NW.d 0.31,
    # so NMOS diffusion starts at 0.15 + 0.03 + 0.30 = 0.48 um. The 3.78 um slice leaves
    # 3.78 - 2 x 0.48 - 0.31 - 0.31 = 2.20 um, split 1.00 NMOS to 1.20 PMOS.
    assert slice_.height == 3.78
    assert slice_.n_bound == 0.48
    assert slice_.p_bound == 0.48
    assert slice_.n_finger == 1.00
    assert slice_.p_finger == 1.20
    assert slice_.nwell_edge == 1.79        # 0.48 + 1.00 + 0.31
    assert slice_.p_bottom == 2.10          # 1.79 + 0.31
    assert slice_.nwell_top == 4.17         # 3.78 + 0.15 + NW.e 0.24
    assert slice_.psd_top == 3.60           # 3.78 - 0.15 - pSD.d1 0.03
    assert slice_.tap_psd == 0.18


def test_sides_are_not_swapped(slice_):
    assert slice_.n_top < slice_.nwell_edge < slice_.p_bottom
    assert slice_.nwell_edge - slice_.n_top == pytest.approx(0.31)
    assert slice_.p_bottom - slice_.nwell_edge == pytest.approx(0.31)


def test_gate_pitches(slice_):
    assert slice_.contacted_pitch(0.13) == 0.51     # 0.13 + 2 x 0.11 + 0.16
    assert slice_.uncontacted_pitch(0.13) == 0.31   # 0.13 + 0.18


def test_pin_grid(slice_):
    assert slice_.column_x(0) == 0.24
    assert slice_.column_x(3) == 1.68
    assert [slice_.track_y(track) for track in (slice_.pin_tracks[0], slice_.pin_tracks[-1])] == [0.84, 2.94]


def test_share_moves_the_nwell_edge():
    wider_n = slice_template.build(template=template_with("wells", "p_to_n", 1.0))
    assert wider_n.n_finger == 1.10 and wider_n.p_finger == 1.10
    assert wider_n.nwell_edge == 1.89


def test_tap_pitch_just_past_latchup_reach():
    # Reach is the half pitch and the row height: sqrt((p/2)^2 + 3.78^2) = 20 um at p = 39.28 um
    slice_template.build(template=template_with("taps", "pitch", 39.2))
    with pytest.raises(slice_template.SliceError, match="LU.a"):
        slice_template.build(template=template_with("taps", "pitch", 39.3))


def test_track_wire_just_under_metal2_width():
    with pytest.raises(slice_template.SliceError, match="M2.a"):
        slice_template.build(template=template_with("tracks", "wire", 0.195))


def test_track_space_just_under_metal2_space():
    with pytest.raises(slice_template.SliceError, match="M2.b"):
        slice_template.build(template=template_with("tracks", "pitch", 0.405))


def test_tie_just_too_low_for_a_contact():
    with pytest.raises(slice_template.SliceError, match="tie_height"):
        slice_template.build(template=template_with("wells", "tie_height", 0.295))


def test_missing_template_item_stops():
    template = copy.deepcopy(slice_template.read_template())
    del template["rails"]["width"]
    with pytest.raises(slice_template.SliceError, match="rails.width"):
        slice_template.build(template=template)


def test_garbled_template_stops(tmp_path):
    path = tmp_path / "slice.toml"
    path.write_text("[site\nname = ")
    with pytest.raises(slice_template.SliceError, match="garbled"):
        slice_template.read_template(path)
