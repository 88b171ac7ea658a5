import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "lib"))

import waveform as wf

CASES = ROOT / "tests" / "cases" / "waveform"


def ramps():
    return wf.read_wrdata(CASES / "ramps.txt")


def test_reads_named_columns():
    data = ramps()
    assert data.names == ["time", "v(in)", "v(out)"]
    assert data["v(out)"][3] == 9.0


def test_rising_delay_known_answer():
    data = ramps()
    # in crosses 0.9 V at 0.5 ns, out crosses 4.5 V at 3 ns
    delay = wf.delay(data.time, data["v(in)"], data["v(out)"], 0.9, 4.5, "rise", 0, 10e-9)
    assert delay == pytest.approx(2.5e-9, rel=1e-9)


def test_falling_delay_known_answer():
    data = ramps()
    # in crosses 0.9 V at 10.5 ns, out crosses 4.5 V at 13.5 ns
    delay = wf.delay(data.time, data["v(in)"], data["v(out)"], 0.9, 4.5, "fall", 5e-9, 14e-9)
    assert delay == pytest.approx(3e-9, rel=1e-9)


def test_edge_direction_is_kept():
    data = ramps()
    with pytest.raises(wf.MeasureError):
        wf.crossing(data.time, data["v(out)"], 4.5, "fall", 0, 10e-9)


def test_integral_of_a_trapezoid():
    data = ramps()
    # out: ramp 2 to 4 ns (9 nV s), flat 4 to 13 ns (81 nV s), ramp down 13 to 14 ns (4.5 nV s)
    assert wf.integral(data.time, data["v(out)"], 0, 14e-9) == pytest.approx(94.5e-9, rel=1e-9)


def test_integral_over_part_of_a_segment():
    data = ramps()
    assert wf.integral(data.time, data["v(out)"], 3e-9, 4e-9) == pytest.approx(6.75e-9, rel=1e-9)


def test_value_between_samples():
    data = ramps()
    assert wf.value_at(data.time, data["v(out)"], 3.5e-9) == pytest.approx(6.75)


@pytest.mark.parametrize("values", [[1.0, 3.0, 2.0], [2.0, 3.0, 1.0], [3.0, 1.0, 2.0]])
def test_maximum_in_any_order(values):
    time = [0.0, 1.0, 2.0]
    assert wf.maximum(time, values, 0, 2) == 3.0


def test_window_outside_the_run_fails():
    data = ramps()
    with pytest.raises(wf.MeasureError):
        wf.maximum(data.time, data["v(out)"], 0, 20e-9)


@pytest.mark.parametrize("name", ["garbled.txt", "short_row.txt", "missing.txt"])
def test_bad_files_fail(name):
    with pytest.raises(wf.MeasureError):
        wf.read_wrdata(CASES / name)


def test_missing_vector_fails():
    with pytest.raises(wf.MeasureError):
        ramps()["v(gp6)"]


# whole-step integral


def ringing():
    # a current of 1 that rings by 5 from point to point, as ngspice's trapezoidal rule leaves it
    time = [k * 1.0 for k in range(11)]
    return time, [1.0 + 5.0 * (-1) ** k for k in range(11)]


def test_step_integral_cancels_the_ringing():
    time, values = ringing()
    assert wf.step_integral(time, values, 0.4, 9.6) == pytest.approx(10.0, rel=1e-12)
    assert wf.step_integral(time, values, 2.6, 5.4) == pytest.approx(2.0, rel=1e-12)


def test_a_cut_step_would_keep_the_ringing():
    time, values = ringing()
    assert abs(wf.integral(time, values, 0.4, 9.6) - 10.0) > 1.0


def test_step_integral_keeps_its_sign():
    time, values = ringing()
    assert wf.step_integral(time, [-v for v in values], 0.0, 4.0) == pytest.approx(-4.0, rel=1e-12)


def test_nearest_point_in_either_direction():
    time = [0.0, 1.0, 3.0, 4.0]
    assert [wf.nearest_point(time, moment) for moment in (0.0, 0.4, 1.9, 2.1, 4.0)] == [0, 0, 1, 2, 3]


@pytest.mark.parametrize("start, stop", [(-1.0, 5.0), (2.0, 11.0), (3.2, 3.4)])
def test_a_window_outside_the_run_or_within_one_step_fails(start, stop):
    time, values = ringing()
    with pytest.raises(wf.MeasureError):
        wf.step_integral(time, values, start, stop)


def test_difference_is_taken_point_by_point_in_order():
    assert wf.difference([9.0, 8.5, 7.0], [5.5, 6.0, 7.5]) == [3.5, 2.5, -0.5]
