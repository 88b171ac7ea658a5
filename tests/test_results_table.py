import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "doc"))

import results_table as table


@pytest.mark.parametrize("values", [[150.0, 240.0, 90.0], [90.0, 240.0, 150.0]])
def test_worst_of_a_max_row_in_either_order(values):
    row = {"max": 250}
    assert table.worst(values, row) == 240.0
    assert table.status(values, row) == "met"


@pytest.mark.parametrize("values", [[4.0, 3.0, 4.0], [4.0, 4.0, 3.0]])
def test_worst_of_a_min_row_in_either_order(values):
    row = {"min": 4}
    assert table.worst(values, row) == 3.0
    assert table.status(values, row) == "missed"


@pytest.mark.parametrize("values, outside", [([1.0, 46.0, 1.0], 46.0), ([46.0, 1.0, 1.0], 46.0), ([0.0, 1.0], 0.0), ([1.0, 0.0], 0.0)])
def test_worst_of_a_two_sided_row_outside_it_in_either_order(values, outside):
    row = {"min": 1, "max": 1}
    assert table.worst(values, row) == outside
    assert table.status(values, row) == "missed"


@pytest.mark.parametrize("values", [[3.0, 9.5, 6.0], [9.5, 6.0, 3.0]])
def test_worst_of_a_two_sided_row_inside_it_is_nearest_a_bound(values):
    row = {"min": 2, "max": 10}
    assert table.worst(values, row) == 9.5
    assert table.status(values, row) == "met"
    assert table.limit({**row, "unit": "V"}) == "2 to 10 V"


def test_a_value_at_the_limit_is_met():
    assert table.status([250.0], {"max": 250}) == "met"
    assert table.status([250.1], {"max": 250}) == "missed"


def test_corner_outside_the_row_and_missing_values():
    row = {"max": 60, "corners": ["slow"]}
    assert table.cell([], row, "tt") == "not in row"
    assert table.cell([], row, "slow") == "not run"
    assert table.status([], row) == "not measured"


def test_printed_row_shows_its_spread():
    assert table.cell([3.0, 1.0, 2.0], {}, "tt") == "1 to 3"


CASES = ROOT / "tests" / "cases" / "results"


def test_values_and_netlists_known_answer():
    values, kinds = table.read_values(CASES / "values.csv")
    assert values[("drop_trimmed", "tt")] == [152.4, 139.7]
    assert values[("drop_trimmed", "fast")] == [165.5]
    assert table.netlist(kinds["drop_trimmed"]) == "extracted"
    assert table.netlist(kinds["tb_only"]) == "extracted and schematic"


def test_table_line_known_answer():
    values, kinds = table.read_values(CASES / "values.csv")
    row = {"name": "drop_trimmed", "max": 250, "unit": "mV"}
    lines = table.table([row], values, kinds, ["tt", "slow", "fast"])
    assert lines[2] == "| drop_trimmed | at most 250 mV | 152.4 | not run | 165.5 | met | extracted |"


def test_a_note_follows_only_the_table_that_holds_its_row():
    assert table.notes([{"name": "drop_trimmed"}, {"name": "mim_voltage"}]) == [table.NOTES["mim_voltage"]]
    assert table.notes([{"name": "mim_voltage4"}]) == [table.NOTES["mim_voltage4"]]
    assert table.notes([{"name": "drop_trimmed"}]) == []


@pytest.mark.parametrize("name", ["garbled.csv", "no_netlist.csv", "absent.csv"])
def test_a_garbled_or_missing_file_fails(name):
    with pytest.raises(table.TableError):
        table.read_values(CASES / name)


def test_extracted_cells_are_read_from_the_run_netlists():
    assert table.extracted_cells(CASES / "spec" / "trimmed_part") == {"weylift_levelup", "weylift_outpair"}


def test_a_comment_inside_a_subcircuit_is_not_read():
    assert table.extracted_cells(CASES / "spec" / "tb_static") == set()


def test_the_header_of_each_cell_is_read_after_the_cell_before_it():
    assert table.extracted_cells(CASES / "spec" / "tb_glitch") == {"weylift_levelup", "weylift_outpair"}


def test_a_row_on_extracted_runs_is_labelled_extracted():
    rows = [
        {"name": "drop", "figure": "trimmed_part.drop_mv"},
        {"name": "static", "figure": "tb_static.ivpp_low_na"},
        {"name": "core", "figure": "tb_levelup.edges_ok"},
        {"name": "absent", "figure": "tb_none.x"},
        {"name": "narrowed", "figure": "trimmed_part.leak_na"},
        {"name": "unmeasured", "figure": "trimmed_part.delay_error_pct"},
    ]
    kinds = {"drop": {"schematic"}, "static": {"schematic"}, "core": {"layout"}, "absent": {"schematic"}, "narrowed": {"configured"}}
    found = table.run_kinds(CASES / "spec", rows, kinds)
    assert found == {
        "drop": {"extracted"},
        "static": {"schematic"},
        "core": {"extracted"},
        "absent": {"schematic"},
        "narrowed": {"extracted"},
        "unmeasured": set(),
    }


CONFIGURATION = {
    "cell": [{"name": "weylift_levelup", "layout": "build/layout/weylift_levelup.gds"}],
    "bench": [
        {"name": "trim_logic", "command": "python3 benches/trim_logic.py", "no_corners": "a logic bench"},
        {"name": "model_check", "command": "python3 benches/model_check.py", "cell": ["weylift_channel", "weylift_levelup"]},
        {"name": "model_blocks", "command": "python3 benches/model_blocks.py", "cell": "weylift_channel"},
        {"name": "tb_static", "deck": "benches/tb_static.sp"},
    ],
}


def test_logic_and_model_rows_are_labelled_from_the_configuration():
    rows = [
        {"name": "logic", "figure": "trim_logic.failures"},
        {"name": "model", "figure": "model_check.delay_error_pct"},
        {"name": "model_alone", "figure": "model_blocks.delay_error_pct"},
        {"name": "static", "figure": "tb_static.ivpp_low_na"},
        {"name": "absent", "figure": "tb_none.x"},
    ]
    kinds = {"logic": {"schematic"}, "static": {"schematic"}, "model_alone": {"schematic"}}
    found = table.run_kinds(CASES / "spec", rows, kinds, CONFIGURATION)
    assert found == {
        "logic": {"logic"},
        "model": {"model against extracted core"},
        "model_alone": {"model against schematic"},
        "static": {"schematic"},
        "absent": set(),
    }


def test_a_model_bench_whose_runs_were_extracted_is_labelled_so():
    assert table.configured_label("model_blocks", CONFIGURATION, {"weylift_levelup"}) == "model against extracted core"
    assert table.configured_label("tb_static", CONFIGURATION, set()) is None
    assert table.configured_label("tb_none", CONFIGURATION, set()) is None


def test_a_model_bench_figure_of_the_part_alone_keeps_its_netlist_label():
    assert table.configured_label("model_blocks", CONFIGURATION, {"weylift_levelup"}, "part_drop_mv") is None
    assert table.configured_label("model_blocks", CONFIGURATION, {"weylift_levelup"}, "drop_error_mv") == "model against extracted core"


def test_runs_with_schematic_blocks_beside_the_drawn_core_are_core_extracted():
    rows = [{"name": "drop", "figure": "trimmed_part.drop_mv"}, {"name": "static", "figure": "tb_static.ivpp_low_na"}]
    kinds = {"drop": {"schematic"}, "static": {"schematic"}}
    configuration = dict(CONFIGURATION, library={"cells": ["weylift_channel", "weylift_levelup"], "schematic": "cells/{cell}.spice"})
    assert table.run_kinds(CASES / "spec", rows, kinds, configuration) == {"drop": {"core extracted"}, "static": {"schematic"}}
    every = {"cells": ["weylift_levelup"], "schematic": "cells/{cell}.spice", "layout": "build/layout/{cell}.gds"}
    assert table.run_kinds(CASES / "spec", rows, kinds, {"library": every}) == {"drop": {"extracted"}, "static": {"schematic"}}
