import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "doc"))

import crossings as record

LOG = """No. of Data Rows : 23150
pon_edge_rise       =  8.610591e-10 targ=  2.009472e-06 trig=  2.008611e-06
released            =  4.499561e+00
Error: &gn3_edge_ns: no such variable.
td_rise_ns = 8.49209
gn3_edge_ns = 
overlap_ok = 1
short_pulses_ok = 0
Note: Simulation executed from .control section
"""


def test_echoed_figures_are_read_and_a_missing_one_kept_as_none(tmp_path):
    log = tmp_path / "run.log"
    log.write_text(LOG)
    assert record.read_figures(log) == {"td_rise_ns": 8.49209, "gn3_edge_ns": None, "overlap_ok": 1.0, "short_pulses_ok": 0.0}


def test_a_garbled_figure_is_not_measured(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("td_rise_ns = nan\ntd_fall_ns = fast\n")
    assert record.read_figures(log) == {"td_rise_ns": None, "td_fall_ns": None}


def test_a_figure_printed_twice_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("td_rise_ns = 8.4\ntd_rise_ns = 8.5\n")
    with pytest.raises(record.RecordError):
        record.read_figures(log)


def test_a_missing_or_empty_log_fails(tmp_path):
    with pytest.raises(record.RecordError):
        record.read_figures(tmp_path / "run.log")
    (tmp_path / "run.log").write_text("Note: Simulation executed from .control section\n")
    with pytest.raises(record.RecordError):
        record.read_figures(tmp_path / "run.log")


DEADTIME = {"td_rise_ns": 8.5, "td_fall_ns": 13.9, "overlap_ok": 1.0, "pon_blocked_ok": 1.0, "pon_held_ok": 1.0, "short_pulses_ok": 1.0}


def test_a_working_block_passes_each_check():
    assert all(ok for _, ok in record.checks("tb_deadtime", DEADTIME, 4.5))


@pytest.mark.parametrize("name, value", [("short_pulses_ok", 0.0), ("overlap_ok", None), ("td_fall_ns", None)])
def test_a_failed_or_missing_figure_fails_its_check(name, value):
    figures = dict(DEADTIME, **{name: value})
    assert sum(not ok for _, ok in record.checks("tb_deadtime", figures, 4.5)) == 1


def test_the_translator_rests_low_against_the_crossing_vddl():
    figures = {"tpd_rise_ns": 0.6, "tpd_fall_ns": 1.7, "tpd_yb_rise_ns": 2.0, "tpd_yb_fall_ns": 0.9, "trim_settle_ns": 9.8}
    low = dict(figures, y_unpowered_v=0.4, yb_unpowered_v=5.0)
    assert all(ok for _, ok in record.checks("tb_translator", low, 5.5))
    assert not all(ok for _, ok in record.checks("tb_translator", low, 3.5))


@pytest.mark.parametrize("step, back, works", [(3.5, 0.0, True), (2.5, 0.4, True), (2.4, 0.0, False), (3.5, 0.41, False)])
def test_gp6_step_window(step, back, works):
    [(_, ok)] = record.checks("tb_gp6_step", {"gp6_step_v": step, "gp6_return_v": back}, 5.0)
    assert ok == works


def test_an_unknown_bench_fails():
    with pytest.raises(record.RecordError):
        record.checks("tb_levelup", {}, 5.0)


CHANNEL = {
    "tau1_rise_ns": 4.9,
    "tau1_fall_ns": 9.4,
    "tau2_ns": 12.3,
    "min_tau1_ns": 4.9,
    "overlap_ns": 0.0,
    "ready_gap_ns": 3.1,
    "ready_clear_ns": 0.63,
    "ready_served_v": 0.04,
    "line_cut_ok": 1.0,
    "vgn_again_v": 0.01,
}


def test_a_working_channel_passes_each_check():
    assert all(ok for _, ok in record.checks("tb_channel", CHANNEL, 4.5))


@pytest.mark.parametrize(
    "name, value",
    [("overlap_ns", 0.2), ("ready_gap_ns", -3.1), ("ready_served_v", 4.4), ("line_cut_ok", 0.0), ("vgn_again_v", 2.3), ("tau2_ns", None)],
)
def test_a_channel_fault_fails_its_check(name, value):
    figures = dict(CHANNEL, **{name: value})
    assert sum(not ok for _, ok in record.checks("tb_channel", figures, 4.5)) == 1


PULSE = {
    "vgn2_width_ns": 12.3,
    "meter_reset_ns": 1.06,
    "trip_to_lines_off_ns": 0.68,
    "grant_margin_ns": 0.27,
    "wait_served_ok": 1.0,
    "both_served_ok": 1.0,
    "cut_inside_ok": 1.0,
}


def test_a_working_pulse_generator_passes_each_check():
    assert all(ok for _, ok in record.checks("tb_pulse", PULSE, 4.5))


@pytest.mark.parametrize(
    "name, value",
    [("grant_margin_ns", -0.27), ("grant_margin_ns", None), ("wait_served_ok", 0.0), ("both_served_ok", 0.0), ("meter_reset_ns", None)],
)
def test_a_pulse_generator_fault_fails_its_check(name, value):
    figures = dict(PULSE, **{name: value})
    assert sum(not ok for _, ok in record.checks("tb_pulse", figures, 4.5)) == 1
