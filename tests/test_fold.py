import pytest

from axrail.layout import fold, netlist, slice as slice_template


@pytest.fixture(scope="module")
def slice_():
    return slice_template.build()


def device(kind, width, length=0.13, fingers=1):
    model = "sg13_lv_nmos" if kind == "nmos" else "sg13_lv_pmos"
    return netlist.Device("Xm1", kind, model, "D", "G", "S", "B", width, length, fingers)


@pytest.mark.parametrize("kind, largest", [("nmos", 1.00), ("pmos", 1.20)])
def test_largest_finger_is_one_finger(slice_, kind, largest):
    fingers = fold.fold(device(kind, largest), slice_)
    assert [finger.width for finger in fingers] == [largest]


@pytest.mark.parametrize("kind, past, each", [("nmos", 1.005, 0.505), ("pmos", 1.205, 0.605)])
def test_just_past_the_largest_finger_folds_in_two(slice_, kind, past, each):
    fingers = fold.fold(device(kind, past), slice_)
    assert [finger.width for finger in fingers] == [each, each]
    assert {finger.gate for finger in fingers} == {"G"}


def test_three_fingers(slice_):
    assert [finger.width for finger in fold.fold(device("nmos", 2.4), slice_)] == [0.8, 0.8, 0.8]


def test_preset_fingers_are_kept(slice_):
    assert len(fold.fold(device("pmos", 0.8, fingers=2), slice_)) == 2


def test_gate_too_long_for_the_pitch_stops_with_the_device(slice_):
    assert slice_.longest_gate == 0.58        # 2 x (0.48 - Cnt.f 0.11 - Cnt.a / 2)
    fold.fold(device("nmos", 0.5, length=0.58), slice_)
    with pytest.raises(fold.FoldError, match="Xm1"):
        fold.fold(device("nmos", 0.5, length=0.585), slice_)


def test_gate_under_the_least_length_stops(slice_):
    with pytest.raises(fold.FoldError, match=r"Xm1.*Gat\.a"):
        fold.fold(device("nmos", 0.5, length=0.125), slice_)


def test_finger_too_narrow_for_a_contact_stops(slice_):
    fold.fold(device("nmos", 0.30), slice_)
    with pytest.raises(fold.FoldError, match="Xm1"):
        fold.fold(device("nmos", 0.295), slice_)
