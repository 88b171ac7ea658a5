import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "doc"))

import safe_region_record as record

ROWS = record.criteria(ROOT / record.CONFIG)
GOOD = {
    "safe_bbm_fall": 4.8,
    "safe_bbm_rise": 17.7,
    "safe_gate_stress": 4.4,
    "safe_drop": 150.0,
    "safe_charge_overhead": 14.0,
    "safe_trim": 0.0,
    "safe_gap": 3.3,
    "safe_c1": 4.43,
    "safe_code": 3.0,
}


def point(**changes):
    at_six, at_nine = dict(GOOD), dict(GOOD)
    for name, (six, nine) in changes.items():
        at_six[name], at_nine[name] = six, nine
    return {6.0: at_six, 9.0: at_nine}


def test_criteria_are_the_configuration_rows():
    assert [(row["name"], row.get("min"), row.get("max")) for row in ROWS] == [
        ("safe_bbm_fall", 2, None),
        ("safe_bbm_rise", 2, None),
        ("safe_gate_stress", None, 5.4),
        ("safe_drop", None, 250),
        ("safe_charge_overhead", None, 25),
        ("safe_trim", None, 0),
    ]


def test_a_point_inside_every_limit_is_safe():
    safe, failed, worst = record.judge(point(), ROWS)
    assert (safe, failed) == (True, [])
    assert worst["safe_drop"] == 150.0


def test_values_at_the_limits_are_safe():
    safe, _, _ = record.judge(point(safe_bbm_fall=(2.0, 2.0), safe_gate_stress=(5.4, 5.4), safe_drop=(250.0, 250.0)), ROWS)
    assert safe


@pytest.mark.parametrize(
    "name, values, failure",
    [
        ("safe_bbm_fall", (1.9, 4.0), "safe_bbm_fall at 6 V"),
        ("safe_bbm_rise", (17.0, 1.5), "safe_bbm_rise at 9 V"),
        ("safe_gate_stress", (5.41, 4.0), "safe_gate_stress at 6 V"),
        ("safe_drop", (150.0, 251.0), "safe_drop at 9 V"),
        ("safe_charge_overhead", (25.5, 12.0), "safe_charge_overhead at 6 V"),
        ("safe_trim", (1.0, 1.0), "safe_trim at 6 V"),
    ],
)
def test_each_criterion_fails_the_point_at_its_vpp(name, values, failure):
    safe, failed, _ = record.judge(point(**{name: values}), ROWS)
    assert not safe
    assert failure in failed


@pytest.mark.parametrize("values", [(1.5, 3.0), (3.0, 1.5)])
def test_worst_of_a_min_criterion_in_either_order(values):
    _, _, worst = record.judge(point(safe_bbm_rise=values), ROWS)
    assert worst["safe_bbm_rise"] == 1.5


@pytest.mark.parametrize("values", [(5.5, 4.0), (4.0, 5.5)])
def test_worst_of_a_max_criterion_in_either_order(values):
    _, _, worst = record.judge(point(safe_gate_stress=values), ROWS)
    assert worst["safe_gate_stress"] == 5.5


def test_a_missing_vpp_fails_the_point():
    by_vpp = point()
    del by_vpp[9.0]
    safe, failed, _ = record.judge(by_vpp, ROWS)
    assert not safe
    assert failed == ["no run at 9 V"]


def test_a_missing_figure_fails_the_point():
    by_vpp = point()
    del by_vpp[6.0]["safe_drop"]
    safe, failed, worst = record.judge(by_vpp, ROWS)
    assert (safe, failed, worst["safe_drop"]) == (False, ["safe_drop not measured at 6 V"], 150.0)


def write(path, lines):
    path.write_text("row,where,value,unit,netlist\n" + "".join(line + "\n" for line in lines))
    return path


def test_values_are_read_by_place(tmp_path):
    path = write(tmp_path / "values.csv", ["safe_drop,tt c1_side=27.0 start_length=7.0 vpp=6.0,150.2,mV,schematic"])
    assert record.read_values(path) == {("tt", 27.0, 7.0, 6.0): {"safe_drop": 150.2}}


@pytest.mark.parametrize(
    "line",
    [
        "safe_drop,tt c1_side=27.0 vpp=6.0,150.2,mV,schematic",
        "safe_drop,tt c1_side=27.0 start_length=7.0 vpp=6.0,x,mV,schematic",
        "safe_drop,tt c1_side=27.0 start_length=7.0 vpp=6.0,nan,mV,schematic",
        "safe_drop,tt c1_side=27.0 start_length=7.0 vpp=6.0,150.2,mV,extracted",
        "safe_drop,,150.2,mV,schematic",
        "safe_drop,tt c1_side=27.0 start_length=7.0 vpp=6.0",
    ],
)
def test_a_garbled_value_fails(tmp_path, line):
    with pytest.raises(record.RecordError):
        record.read_values(write(tmp_path / "values.csv", [line]))


def test_a_value_given_twice_fails(tmp_path):
    line = "safe_drop,tt c1_side=27.0 start_length=7.0 vpp=6.0,150.2,mV,schematic"
    with pytest.raises(record.RecordError):
        record.read_values(write(tmp_path / "values.csv", [line, line]))


def test_missing_or_empty_values_fail(tmp_path):
    with pytest.raises(record.RecordError):
        record.read_values(tmp_path / "values.csv")
    with pytest.raises(record.RecordError):
        record.read_values(write(tmp_path / "values.csv", []))


def test_points_cover_the_whole_grid_and_keep_the_shortest_gap():
    values = {("tt", 27.0, 7.0, vpp): dict(GOOD, safe_gap=gap) for vpp, gap in ((6.0, 3.4), (9.0, 3.2))}
    found = record.points(values, ROWS, [27.0, 12.75], [7.0])
    assert len(found) == 2 * len(record.CORNERS)
    design = next(p for p in found if (p["corner"], p["c1_side"]) == ("tt", 27.0))
    assert (design["safe"], design["gap_ns"], design["c1_pf"]) == (True, 3.2, 4.43)
    assert not next(p for p in found if (p["corner"], p["c1_side"]) == ("slow", 27.0))["safe"]


def grid_point(side, length, safe, c1=None, gap=None):
    return {"corner": "tt", "c1_side": side, "start_length": length, "safe": safe, "c1_pf": c1 or side / 6, "gap_ns": gap if gap is not None else length - 4}


def test_bound_is_the_smallest_side_safe_above_at_every_gap():
    found = [grid_point(side, length, side >= 22.2) for side in (12.75, 22.2, 27.0) for length in (2.0, 13.0)]
    # a safe point below the bound does not move it
    found[0]["safe"] = True
    assert record.bound(found, "tt") == (pytest.approx(22.2 / 6), -2.0, 9.0)


def test_no_bound_where_the_largest_side_fails():
    found = [grid_point(side, 7.0, side < 27.0) for side in (12.75, 27.0)]
    assert record.bound(found, "tt") is None


def test_criterion_of_a_failure():
    assert record.criterion("safe_gate_stress at 9 V") == "safe_gate_stress"
    assert record.criterion("safe_drop not measured at 6 V") == "safe_drop"
