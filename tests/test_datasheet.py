import sys
from pathlib import Path
from types import SimpleNamespace

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "doc"))

import datasheet as sheet
from datasheet import DatasheetError, Item, Run

CASES = ROOT / "tests" / "cases" / "datasheet"
CORNERS = ["tt", "slow", "fast"]
DELAY = Item("trimmed_part", "tpd_rise_ns", "Propagation delay, rising", "IN 50 % to OUT 50 %", "ns")
ROWS = [
    {"name": "tpd_rise", "figure": "trimmed_part.tpd_rise_ns", "max": 60, "unit": "ns", "at": {"vpp": 9}},
    {"name": "tpd_rise_10v", "figure": "trimmed_part.tpd_rise_ns", "max": 60, "stretch": True, "corners": ["slow"], "at": {"vpp": 10}},
    {"name": "drop", "figure": "trimmed_part.drop_mv", "max": 250, "at": {"vpp": [6, 9]}},
    {"name": "drop_mismatch", "figure": "trimmed_part.drop_mv", "max": 240, "samples": 10, "at": {"vpp": [6, 9]}},
]


def run(corner, vpp, sample=0, **figures):
    return Run(corner, vpp, sample, {name: [value] for name, value in figures.items()}, Path(f"trimmed_part/{corner}_vpp_{vpp:g}"))


def configuration(runs, missing=None):
    return SimpleNamespace(name="weylift", rows=ROWS, runs=lambda bench: runs, netlist=lambda bench: "extracted", missing=missing)


# run logs


def test_figures_from_echo_and_meas_lines():
    figures = sheet.read_figures(CASES / "run.log")
    assert figures["ivpp_low_na"] == [55.1468]
    assert figures["m6_leakage_na"] == [54.3892]
    assert figures["low"] == [55.14673, 55.14679]
    assert "pulse_high_full_ns" not in figures and "order" not in figures


def test_a_figure_printed_twice_cannot_be_taken():
    found = Run("tt", 9.0, 0, sheet.read_figures(CASES / "run.log"), CASES)
    assert sheet.figure_of(found, "ivpp_low_na") == 55.1468
    with pytest.raises(DatasheetError):
        sheet.figure_of(found, "low")


@pytest.mark.parametrize("name", ["not_finite.log", "absent.log"])
def test_a_garbled_or_missing_log_fails(name):
    with pytest.raises(DatasheetError):
        sheet.read_figures(CASES / name)


def test_run_names_with_crossings_and_samples():
    corners = ["slow", "slow_cold_high", "fs"]
    assert sheet.parse_run_name("slow_cold_high_vpp_9", corners) == ("slow_cold_high", 9.0, 0)
    assert sheet.parse_run_name("slow_vpp_6_sample_10", corners) == ("slow", 6.0, 10)
    assert sheet.parse_run_name("fs_vpp_7.5", corners) == ("fs", 7.5, 0)


@pytest.mark.parametrize("name", ["tt_vpp_9", "slow_vdd_9", "slow_vpp_9_sample_x", "slow"])
def test_a_run_name_outside_the_configuration_fails(name):
    with pytest.raises(DatasheetError):
        sheet.parse_run_name(name, ["slow", "fast"])


# the characteristics


def delays(tt, slow, fast):
    return [run("tt", 9.0, tpd_rise_ns=tt), run("slow", 9.0, tpd_rise_ns=slow), run("fast", 9.0, tpd_rise_ns=fast)]


@pytest.mark.parametrize("values", [(22.5, 27.4, 20.5), (22.5, 20.5, 27.4)])
def test_min_typ_max_over_the_corners_in_either_order(values):
    lines = sheet.characteristics(configuration(delays(*values)), [DELAY], CORNERS)
    cells = [cell.strip() for cell in lines[2].strip("|").split("|")]
    low = "20.5 (slow)" if values[1] == 20.5 else "20.5 (fast)"
    high = "27.4 (slow)" if values[1] == 27.4 else "27.4 (fast)"
    assert cells == ["Propagation delay, rising", "IN 50 % to OUT 50 %, VPP 9 V", low, "22.5", high, "ns", "at most 60", "trimmed_part", "extracted"]


def test_crossings_have_no_typical_column():
    lines = sheet.characteristics(configuration(delays(22.5, 27.4, 20.5)), [DELAY], CORNERS, typical=None)
    assert lines[0] == "| Parameter | Conditions | Min | Max | Unit | Limit | Bench | Netlist |"
    assert "| 20.5 (fast) | 27.4 (slow) |" in lines[2]


def test_equal_values_name_no_corner():
    lines = sheet.characteristics(configuration(delays(4.0, 4.0, 4.0)), [DELAY], CORNERS)
    assert "| 4 | 4 | 4 |" in lines[2]


def test_a_missing_figure_fails_unless_allowed():
    runs = delays(22.5, 27.4, 20.5)
    runs[1] = run("slow", 9.0, drop_mv=150.0)
    with pytest.raises(DatasheetError):
        sheet.characteristics(configuration(runs), [DELAY], CORNERS)
    missing = set()
    lines = sheet.characteristics(configuration(runs, missing), [DELAY], CORNERS)
    assert "| not in run | not in run | not in run |" in lines[2]
    assert missing == {"trimmed_part.tpd_rise_ns"}


def test_only_the_vpp_points_of_every_corner_are_shown():
    runs = delays(22.5, 27.4, 20.5) + [run("slow", 10.0, tpd_rise_ns=25.0)]
    lines = sheet.characteristics(configuration(runs), [DELAY], CORNERS)
    assert len(lines) == 3


def test_the_limit_comes_from_the_row_that_covers_the_point():
    assert sheet.covering_row(ROWS, "trimmed_part", "tpd_rise_ns", 9.0, CORNERS)["name"] == "tpd_rise"
    assert sheet.covering_row(ROWS, "trimmed_part", "tpd_rise_ns", 6.0, CORNERS) is None
    assert sheet.covering_row(ROWS, "trimmed_part", "tpd_rise_ns", 10.0, ["slow"], stretch=True)["name"] == "tpd_rise_10v"
    assert sheet.covering_row(ROWS, "trimmed_part", "drop_mv", 6.0, CORNERS, samples=True)["max"] == 240


def test_mismatch_spread_in_either_order():
    item = Item("trimmed_part", "drop_mv", "VPP-to-OUT drop", "1 mA", "mV")
    runs = []
    for corner, values in zip(CORNERS, ([150.0, 140.0, 145.0], [160.0, 170.0, 165.0], [130.0, 135.0, 125.0])):
        runs += [run(corner, 9.0, sample=k + 1, drop_mv=value) for k, value in enumerate(values)]
    lines = sheet.mismatch(configuration(runs), [item], CORNERS)
    assert lines[2] == "| VPP-to-OUT drop | 1 mA, VPP 9 V | 140 to 150 | 160 to 170 | 125 to 135 | mV | at most 240 |"


def test_worst_over_the_corners_keeps_its_corner():
    row = {"name": "drop", "max": 250}
    for values in ({("drop", "tt"): [150.0], ("drop", "slow"): [170.0, 160.0]}, {("drop", "tt"): [170.0], ("drop", "slow"): [150.0]}):
        found = sheet.worst_where(SimpleNamespace(corners={"tt": {}, "slow": {}}, values=values), row)
        assert found == (170.0, "slow" if values[("drop", "slow")][0] == 170.0 else "tt")


# records


def test_safe_region_known_answer():
    command, lines = sheet.safe_region(CASES)
    assert command == "signoff sim benches/safe_region.toml safe_region --corner tt,slow,fast"
    assert lines[3] == "| slow | 3.37 | -2.12 to 10.5 | 4.968 | 3.648 | not safe |"


def test_long_holds_and_gp6_movement_known_answer():
    assert sheet.long_holds(CASES)[3] == "| slow | 9 | 3 | 6.5 s | stress |"
    assert sheet.gp6_movement(CASES) == ("0.775", "ff", "0.598", "ss")


def test_crossing_figure_picks_the_worst_crossing():
    assert sheet.crossing_worst(CASES, "tb_deadtime", "ivddl_low_na") == ("838.2", "fs")
    assert sheet.crossing_worst(CASES, "tb_translator", "trim_settle_ns") == ("9.819", "slow_hot")
    with pytest.raises(DatasheetError):
        sheet.crossing_worst(CASES, "tb_oneshot", "gap_ns")


def test_a_missing_record_fails(tmp_path):
    with pytest.raises(DatasheetError):
        sheet.safe_region(tmp_path)


def test_a_record_without_its_sentence_fails(tmp_path):
    (tmp_path / "doc").mkdir()
    text = (CASES / "doc" / "safe_region.md").read_text().replace("At fast, every point", "At fast, most points")
    (tmp_path / "doc" / "safe_region.md").write_text(text)
    with pytest.raises(DatasheetError):
        sheet.safe_region(tmp_path)


def test_a_table_row_with_missing_cells_fails():
    with pytest.raises(DatasheetError):
        sheet.markdown_tables("## A\n\n| a | b |\n|---|---|\n| 1 |\n")


def test_energy_not_built_is_said_and_a_garbled_record_fails():
    assert sheet.energy_section(CASES) == ["The energy record over a long random toggle is not built yet."]
    section = sheet.energy_section(CASES / "energy_table")
    assert "| 1 Hz | 2 nW |" in section and "| tt | 198 pC |" in section and "| tt | 1.3 s |" in section
    with pytest.raises(DatasheetError):
        sheet.energy_section(CASES / "energy_garbled")
    with pytest.raises(DatasheetError):
        sheet.energy_section(CASES / "energy_partial")


def test_model_rows_not_built_unless_their_runs_exist():
    rows = [{"name": "model_delay", "figure": "model_check.delay_error_pct", "max": 15}]
    absent = SimpleNamespace(name="weylift", rows=rows, corners={"tt": {}}, values={}, has_runs=lambda bench: False)
    assert sheet.row_section(absent, {"model_check"}, "real-number model") == ["The real-number model is not built yet, so its rows have no figure."]
    broken = SimpleNamespace(name="weylift", rows=rows, corners={"tt": {}}, values={}, has_runs=lambda bench: True)
    with pytest.raises(DatasheetError):
        sheet.row_section(broken, {"model_check"}, "real-number model")
