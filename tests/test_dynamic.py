import json
import re

import pytest

from axrail.models import characterise, dynamic

STEP = 0.01     # ns either side of the setup that the search found


@pytest.fixture(scope="module")
def tt(built):
    found = json.loads(built.path("char/tt/axrail_sdmlp_1.dynamic.json").read_text())
    corner = next(corner for corner in characterise.corners() if corner.name == "tt")
    slews, loads = characterise.kit_grid()
    return corner, slews[3], loads[3], found, built.extracted("axrail_sdmlp_1")


def test_setup_just_inside_and_just_past_the_limit(tt, tmp_path):
    corner, slew, load, found, extracted = tt
    setup = found["setup_ns"]
    inside = [dynamic.setup_works(corner, extracted, setup + STEP, late, slew, load, tmp_path) for late in (True, False)]
    past = [dynamic.setup_works(corner, extracted, setup - STEP, late, slew, load, tmp_path) for late in (True, False)]
    assert all(inside)
    assert not all(past)


def test_setup_against_an_input_that_never_arrives(tt, tmp_path):
    # Second simulation: with the data rail held low, the wrong output crosses 10 % some time after
    # the select; a data edge that works must begin before that, so its midpoint is at most half a
    # ramp later, and a setup past that bound (or of the other sign) is caught
    corner, slew, load, found, extracted = tt
    deck = dynamic.setup_deck(corner, extracted, -50.0, True, slew, load)
    deck = deck.replace("meas tran wrong max", f"meas tran crossing when v(out)={dynamic.WRONG * corner.vdd} rise=1\n"
                                               "meas tran wrong max")
    deck = deck.replace('echo "setup', 'echo "crossing $&crossing"\necho "setup')
    output = characterise.run_deck(tmp_path / "never", deck)
    crossing = float(re.search(r"^crossing (\S+)$", output, re.M).group(1)) * 1e9 - dynamic.SELECT_AT
    half_ramp = slew / (characterise.SLEW_HIGH - characterise.SLEW_LOW) / 2
    assert 0 < -found["setup_ns"] < crossing + half_ramp


def test_hold_bench_sees_a_loss(tt, tmp_path):
    corner, slew, load, _, extracted = tt
    lost, highest, _ = dynamic.hold_time(corner, extracted, load, tmp_path, selected=0)
    assert lost is not None and 0 < lost < 5
    assert highest > 0.9 * corner.vdd


def test_hold_agrees_with_the_operating_point(tt, tmp_path):
    # Second simulation: x's level after the hold span is the DC operating point with the select high
    corner, slew, load, _, extracted = tt
    lost, highest, x_end = dynamic.hold_time(corner, extracted, load, tmp_path)
    deck = dynamic.hold_deck(corner, extracted, load)
    deck = re.sub(r"tran .*\n(meas .*\n)*echo .*\n", 'op\necho "x $&v(xdut.x)"\n', deck)
    deck = re.sub(r"PWL\(0 0 \S+ 0 \S+ (\S+)\)", r"\1", deck)
    output = characterise.run_deck(tmp_path / "op", deck)
    x_dc = float(re.search(r"^x (\S+)$", output, re.M).group(1))
    assert lost is None
    assert abs(x_end - x_dc) < 0.05


def test_missing_measurement_fails(tmp_path):
    with pytest.raises(characterise.CharacteriseError, match="no setup measurement"):
        dynamic.works("nothing here", 1.2, tmp_path)


@pytest.mark.parametrize("late_true, late_complement", [(0.3, 0.5), (0.5, 0.3)])
def test_setup_is_the_later_of_the_two_rails(monkeypatch, tmp_path, late_true, late_complement):
    # Each rail works from its own setup on; the cell needs the larger of the two
    least = {True: late_true, False: late_complement}
    monkeypatch.setattr(dynamic, "setup_works",
                        lambda corner, extracted, setup, late, slew, load, folder, cell: setup >= least[late])
    found = dynamic.setup_time(None, None, 0.3, 0.05, tmp_path)
    assert 0.5 <= found <= 0.5 + dynamic.RESOLUTION
