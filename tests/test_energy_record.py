import argparse
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "doc"))

import energy

CASES = ROOT / "tests" / "cases" / "energy"


def test_record_known_answer():
    summary = energy.record_summary(CASES / "record.txt", vpp=9.0)
    assert summary["edges"] == 4
    assert summary["rise_pc"] == pytest.approx(201)
    assert summary["fall_pc"] == pytest.approx(3)
    assert summary["rise_nj"] == pytest.approx(1.809)
    assert summary["overhead_pc"] == pytest.approx(24)
    # from 20 us to 3.50102 s + 0.5 s, 419 pC at 9 V
    assert summary["seconds"] == pytest.approx(4.00100)
    assert summary["power_nw"] == pytest.approx(4.19e-10 * 9 / 4.001 * 1e9)


def test_record_droop_takes_the_largest_hold():
    # the 1.5 s hold lost 150 mV, the 1 ms one is not a hold
    summary = energy.record_summary(CASES / "record.txt")
    assert summary["holds"] == 1
    assert summary["droop_mv"] == pytest.approx(150)
    assert summary["droop_rate_mv_ms"] == pytest.approx(0.1)


@pytest.mark.parametrize("name", ["garbled.txt", "one_direction.txt", "absent.txt"])
def test_a_garbled_or_one_sided_record_fails(name):
    with pytest.raises(energy.RecordError):
        energy.record_summary(CASES / name)


def test_rates_known_answer():
    points = energy.rates(CASES / "rates.txt")
    assert [rate for rate, _, _ in points] == [1, 10, 100]
    assert points[2][1] == pytest.approx(4e-6)


def test_unsorted_rates_fail():
    with pytest.raises(energy.RecordError):
        energy.rates(CASES / "rates_unsorted.txt")


def test_hold_known_answer():
    limit = energy.hold(CASES / "hold.txt")
    assert limit["seconds"] == pytest.approx(1.27)
    assert limit["drive_end"] == pytest.approx(1.985)
    assert limit["rate_mv_ms"] == pytest.approx(1.407 / 1.27)


def test_a_record_of_two_lines_is_not_a_hold():
    with pytest.raises(energy.RecordError):
        energy.hold(CASES / "rates.txt")


def test_agreement_known_answer():
    check = energy.agreement(CASES / "command.log")
    assert check["charge_error_pct"] == 0.5
    assert check["model_overhead_pc"] == pytest.approx(20.1)


def test_agreement_without_its_figures_fails():
    with pytest.raises(energy.RecordError):
        energy.agreement(CASES / "short.log")


@pytest.mark.parametrize("watts, text", [(1.8e-4, "180 uW"), (5.4e-7, "540 nW"), (2e-3, "2 mW")])
def test_power_text(watts, text):
    assert energy.power_text(watts) == text


def test_corner_entry_reads_the_makefile_form():
    assert energy.corner_entry("slow:1.62:4.5:model/parameters_slow.txt:5") == ("slow", 5)


@pytest.mark.parametrize("text", ["slow:1.62:4.5:model/parameters_slow.txt", "slow:1.62:4.5:file:five", ":1.8:5.0:file:4"])
def test_a_garbled_corner_entry_fails(text):
    with pytest.raises(argparse.ArgumentTypeError):
        energy.corner_entry(text)
