import sys
from itertools import product
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "doc"))

import gp6_step as record

DECK = "* run at slow, 1.62 V, 0 C\n.option seed=1 reltol=1e-4\n.temp 70\n.param vdd=1.62\n.param vddl=5.5\n.param vpp=7.5\nvvpp vpp 0 {vpp}\n"


def test_conditions_are_read_from_the_deck(tmp_path):
    deck = tmp_path / "run.sp"
    deck.write_text(DECK)
    assert record.conditions(deck) == ("slow", 7.5, 5.5, 70.0)


@pytest.mark.parametrize(
    "text",
    [
        DECK.replace("* run at slow, 1.62 V, 0 C\n", ""),
        DECK.replace(".temp 70\n", ""),
        DECK.replace(".param vddl=5.5\n", ""),
        DECK.replace(".param vpp=7.5\n", ".param vpp=high\n"),
        DECK + ".param vpp=9\n",
        "",
    ],
)
def test_a_garbled_deck_fails(tmp_path, text):
    deck = tmp_path / "run.sp"
    deck.write_text(text)
    with pytest.raises(record.RecordError):
        record.conditions(deck)


def test_a_repeated_equal_setting_is_read(tmp_path):
    deck = tmp_path / "run.sp"
    deck.write_text(DECK + ".param vddl=5.5\n.param vpp=7.5\n")
    assert record.conditions(deck) == ("slow", 7.5, 5.5, 70.0)


def test_a_missing_deck_fails(tmp_path):
    with pytest.raises(record.RecordError):
        record.conditions(tmp_path / "run.sp")


def steps(vpp_slope, vddl_slope, temp_slope, corner="tt"):
    found = {}
    for vpp, vddl, temp in product(record.VPPS, record.VDDLS, record.TEMPS):
        found[(corner, vpp, vddl, temp)] = 4.0 + vpp_slope * (vpp - 6) + vddl_slope * (vddl - 4.5) + temp_slope * temp
    return found


def test_terms_known_answer():
    # 0.02 V a volt of VPP over 3 V, 0.2 V a volt of VDDL over 1 V, -1 mV a degree over 70 C
    found = record.terms(steps(0.02, 0.2, -0.001), "tt")
    assert found["VPP"] == pytest.approx(0.06)
    assert found["VDDL"] == pytest.approx(0.2)
    assert found["temperature"] == pytest.approx(0.07)


@pytest.mark.parametrize("order", [1, -1])
def test_a_term_takes_its_largest_spread_in_either_order(order):
    found = steps(0.0, 0.0, 0.0)
    # VDDL moves the step by 0.3 V only at VPP 9 V and 70 C, one way or the other
    for vddl, step in zip(record.VDDLS, [4.0, 4.0 + order * 0.15, 4.0 + order * 0.3]):
        found[("tt", 9.0, vddl, 70.0)] = step
    assert record.terms(found, "tt")["VDDL"] == pytest.approx(0.3)
    assert record.terms(found, "tt")["VPP"] == pytest.approx(0.3)


def test_a_missing_point_fails_the_terms():
    found = steps(0.02, 0.2, -0.001)
    del found[("tt", 7.5, 5.0, 27.0)]
    with pytest.raises(KeyError):
        record.terms(found, "tt")
