import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "lib"))

from flow_reports import ReportError, antenna_violations, drc_violations, router_violations, timing

CASES = ROOT / "tests" / "cases" / "flow"


def test_drc_report_counts_each_marker():
    assert drc_violations(CASES / "drc_clean.rpt") == 0
    assert drc_violations(CASES / "drc_three.rpt") == 3


@pytest.mark.parametrize("name", ["drc_garbled.rpt", "drc_headless.rpt", "drc_missing.rpt"])
def test_drc_report_that_cannot_be_read_fails(name):
    with pytest.raises(ReportError):
        drc_violations(CASES / name)


def test_router_count_is_the_last_one():
    assert router_violations(CASES / "route_cleared.log") == 0
    assert router_violations(CASES / "route_left.log") == 2


@pytest.mark.parametrize("name", ["route_no_count.log", "route_missing.log"])
def test_router_log_without_count_fails(name):
    with pytest.raises(ReportError):
        router_violations(CASES / name)


@pytest.mark.parametrize("name", ["antenna_first.log", "antenna_last.log"])
def test_antenna_report_counts_marked_nets_only(name):
    assert antenna_violations(CASES / name) == 1


def test_clean_antenna_report():
    assert antenna_violations(CASES / "antenna_clean.log") == 0


@pytest.mark.parametrize("name", ["antenna_garbled.log", "antenna_stated_wrong.log", "antenna_missing.log"])
def test_antenna_report_that_cannot_be_read_fails(name):
    with pytest.raises(ReportError):
        antenna_violations(CASES / name)


@pytest.mark.parametrize(
    "name, slack",
    [
        ("sta_slow.log", 2.4474),
        ("sta_setup_worse.log", -0.3170),
        ("sta_hold_negative.log", -0.0412),
    ],
)
def test_worst_of_setup_and_hold(name, slack):
    assert timing((CASES / name).read_text(), name) == pytest.approx(slack, abs=1e-6)


@pytest.mark.parametrize(
    "name",
    ["sta_no_hold.log", "sta_twice.log", "sta_nan.log", "sta_unconstrained.log", "sta_no_registers.log", "sta_unannotated.log"],
)
def test_timing_report_that_cannot_be_trusted_fails(name):
    with pytest.raises(ReportError):
        timing((CASES / name).read_text(), name)


def test_empty_timing_report_fails():
    with pytest.raises(ReportError):
        timing("", "empty")


@pytest.mark.parametrize("flow_home", [None, "/nonexistent/flow"])
def test_flow_bench_without_flow_prints_no_figure(tmp_path, flow_home):
    environment = {key: value for key, value in os.environ.items() if key != "FLOW_HOME"}
    if flow_home:
        environment["FLOW_HOME"] = flow_home
    environment["SIGNOFF_DIR"] = str(tmp_path)
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "trim_flow.py")], capture_output=True, text=True, env=environment, cwd=ROOT, timeout=120)
    assert result.returncode != 0
    assert " = " not in result.stdout
