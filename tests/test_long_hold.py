import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "doc"))

import long_hold

CASES = ROOT / "tests" / "cases" / "long_hold"


def test_figures_known_answer():
    figures = long_hold.read_figures(CASES / "command.log")
    assert figures["code"] == 2
    assert figures["hold_high_start_v"] == 3.5
    assert figures["hold_high_end_v"] == 3.4
    assert figures["hold_high_drop_start_mv"] == 150


def test_drop_limited_time_known_answer():
    # gate drive at 250 mV: 1 + (3.5 - 1) * 150 / 250 = 2.5 V, reached after 1 V of drift at 0.1 V in 50 ms
    milliseconds, limit = long_hold.longest_high_ms(3.5, 3.4, 150)
    assert milliseconds == pytest.approx(500)
    assert limit == "drop"


def test_stress_limited_time_known_answer():
    milliseconds, limit = long_hold.longest_high_ms(3.4, 3.5, 150)
    assert milliseconds == pytest.approx(1000)
    assert limit == "stress"


def test_no_drift_is_unbounded():
    assert long_hold.longest_high_ms(3.5, 3.5, 150) == (math.inf, "none")


@pytest.mark.parametrize("order", [0, 1])
def test_the_shortest_time_is_named_in_either_order(order):
    figures = long_hold.read_figures(CASES / "command.log")
    rows = [
        ("corner", "tt", 9.0, figures, (500.0, "drop")),
        ("corner", "fast", 9.0, figures, (120.0, "drop")),
    ]
    text = long_hold.record(rows if order == 0 else rows[::-1])
    assert "The longest OUT-high time is shortest at fast and VPP 9 V, at 120 ms." in text


@pytest.mark.parametrize("name", ["garbled.log", "short.log", "absent.log"])
def test_a_garbled_or_short_log_fails(name):
    with pytest.raises(long_hold.RecordError):
        long_hold.read_figures(CASES / name)


def test_a_corner_run_takes_its_vpp_from_its_name():
    assert long_hold.run_vpp("slow_vpp_10.0", {}) == ("slow", 10.0)


def test_a_crossing_run_takes_its_vpp_from_its_corner():
    vpps = long_hold.crossing_vpp()
    assert long_hold.run_vpp("fast_hot_low", vpps) == ("fast_hot_low", 9.0)


@pytest.mark.parametrize("name", ["nokit_corner", "tt_vpp_", "Fast-9"])
def test_an_unknown_run_name_fails(name):
    with pytest.raises(long_hold.RecordError):
        long_hold.run_vpp(name, {"fast_hot_low": 9.0})
