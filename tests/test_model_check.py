import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "lib"))
sys.path.insert(0, str(ROOT / "benches"))

import model_check
from model_fit import FitError
from waveform import MeasureError

US = 1e-6
NS = 1e-9
PART = {"tpd_rise_ns": 20.0, "tpd_fall_ns": 10.0, "drive_v": 3.4, "overhead_pc": 20.0, "droop_mv_ms": 1.0, "drop_mv": 140.0}


def model(rise, fall, drive=3.39, overhead=21.0, droop=1.2):
    return {"model_tpd_rise_ns": rise, "model_tpd_fall_ns": fall, "model_drive_v": drive, "model_overhead_pc": overhead,
            "model_droop_mv_ms": droop, "model_drop_mv": 141.0}


@pytest.mark.parametrize("rise, fall, worse", [(22.0, 10.5, 10.0), (20.5, 11.5, 15.0)])
def test_delay_error_takes_the_worse_edge_in_either_order(rise, fall, worse):
    errors = model_check.comparison(model(rise, fall), PART)
    assert errors["delay_error_pct"] == pytest.approx(worse)


def test_other_errors_known_answer():
    errors = model_check.comparison(model(20.0, 10.0), PART)
    assert errors["delay_error_pct"] == pytest.approx(0.0)
    assert errors["drive_error_mv"] == pytest.approx(10.0)
    assert errors["charge_error_pct"] == pytest.approx(5.0)
    assert errors["droop_error_pct"] == pytest.approx(20.0)


def test_a_zero_transistor_figure_fails():
    with pytest.raises(FitError):
        model_check.comparison(model(20.0, 10.0), {**PART, "droop_mv_ms": 0.0})


def straight(time, points):
    # piecewise-straight signal through (time, value) points, flat outside them
    values = []
    for t in time:
        if t <= points[0][0]:
            values.append(points[0][1])
            continue
        for (t0, v0), (t1, v1) in zip(points, points[1:]):
            if t0 <= t <= t1:
                values.append(v0 + (v1 - v0) * (t - t0) / (t1 - t0))
                break
        else:
            values.append(points[-1][1])
    return values


def write_part(path, rise_delay=20 * NS, fall_delay=10 * NS, overhead=20e-12, droop=1e-3 / 1e-3, stop=10.07e-3):
    # IN edges of 1 ns, OUT edges of 2 ns that pass VPP/2 the given delays later, and a cycle's charge drawn at 60 us
    time = sorted(set([k * 1 * NS for k in range(0, 1)] + [39 * US + k * 0.25 * NS for k in range(4 * 32001)]
                      + [71 * US + k * 10 * US for k in range(1000)] + [stop]))
    vpp = 9.0
    in_points, out_points = [(0, 0.0)], [(0, 0.0)]
    for rise in (40 * US, 50 * US, 60 * US):
        fall = rise + 5 * US
        in_points += [(rise - 0.5 * NS, 0.0), (rise + 0.5 * NS, 1.8), (fall - 0.5 * NS, 1.8), (fall + 0.5 * NS, 0.0)]
        out_points += [(rise + rise_delay - NS, 0.0), (rise + rise_delay + NS, vpp), (fall + fall_delay - NS, vpp), (fall + fall_delay + NS, 0.0)]
    in_points += [(70 * US - 0.5 * NS, 0.0), (70 * US + 0.5 * NS, 1.8)]
    out_points += [(70 * US + rise_delay - NS, 0.0), (70 * US + rise_delay + NS, vpp - 0.14)]
    drive_points = [(0, 0.0), (60 * US, 0.0), (60 * US + 20 * NS, 3.4), (70.2e-6 + 0.2e-3, 3.4), (stop, 3.4 - droop * (stop - 70.2e-6 - 0.2e-3 + 0.2e-6))]
    charge = 20e-12 * vpp + overhead
    columns = {
        "v(in)": straight(time, in_points),
        "v(out)": straight(time, out_points),
        "v(vpp)": [vpp] * len(time),
        "v(xdut.gp6)": [vpp - d for d in straight(time, drive_points)],
        "i(vvpp)": [-charge / (100 * NS) if 60 * US <= t < 60 * US + 100 * NS else 0.0 for t in time],
    }
    with open(path, "w") as handle:
        handle.write("time " + " ".join(columns) + "\n")
        for k, t in enumerate(time):
            handle.write(f"{t:.12e} " + " ".join(f"{values[k]:.9e}" for values in columns.values()) + "\n")


@pytest.fixture(scope="module")
def part(tmp_path_factory):
    path = tmp_path_factory.mktemp("part") / "part_wave.txt"
    write_part(path)
    return model_check.part_figures(path, 1.8, 9.0)


def test_part_figures_known_answer(part):
    assert part["tpd_rise_ns"] == pytest.approx(20.0, abs=0.01)
    assert part["tpd_fall_ns"] == pytest.approx(10.0, abs=0.01)
    assert part["drive_v"] == pytest.approx(3.4)
    assert part["overhead_pc"] == pytest.approx(20.0, rel=1e-3)
    assert part["drop_mv"] == pytest.approx(140.0, abs=0.01)


def test_part_droop_known_answer(part):
    assert part["droop_mv_ms"] == pytest.approx(1.0, rel=0.01)


def test_a_part_without_its_edges_fails(tmp_path):
    path = tmp_path / "part_wave.txt"
    write_part(path, rise_delay=6 * US)
    with pytest.raises(MeasureError):
        model_check.part_figures(path, 1.8, 9.0)
