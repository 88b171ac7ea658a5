import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "doc"))

import wait

CASES = ROOT / "tests" / "cases" / "wait"
OFFSETS = [0.0, 1.0, 2.0]


def points():
    values, _ = wait.read_values(CASES / "values.csv")
    return wait.sweep(values, OFFSETS)


def test_worst_wait_known_answer():
    delay, offset, figures = wait.worst(points()["slow_hot"])
    assert (delay, offset, figures["served"]) == (pytest.approx(55.0), 1.0, 2.0)
    delay, offset, _ = wait.worst(points()["tt"])
    assert (delay, offset) == (pytest.approx(46.0), 1.0)


@pytest.mark.parametrize("order", [OFFSETS, OFFSETS[::-1]])
def test_worst_wait_in_either_order(order):
    found = points()["slow_hot"]
    by_offset = dict(found)
    assert wait.worst([(offset, by_offset[offset]) for offset in order])[:2] == (pytest.approx(55.0), 1.0)


def test_a_failed_run_stays_in_the_sweep():
    found = points()
    assert [offset for offset, figures in found["slow"] if not wait.complete(figures)] == [1.0, 2.0]
    assert not any(wait.complete(figures) for _, figures in found["fast"])
    assert wait.worst(found["fast"]) is None


def test_the_record_names_failures(tmp_path, monkeypatch):
    monkeypatch.setattr(wait, "VALUES", CASES / "values.csv")
    monkeypatch.setattr(wait, "RECORD", tmp_path / "wait.md")
    monkeypatch.setattr(wait, "PLOT", tmp_path / "wait.png")
    drawn = []
    monkeypatch.setattr(wait, "plot", drawn.append)
    assert wait.main(["--offsets", "0,1,2", "--seconds", "12", "--command", "make offsets"]) == 1
    text = (tmp_path / "wait.md").read_text()
    assert "| slow_hot | 55.0 | 1 | 2 | 5.0 | none |" in text
    assert "| fast | none measured | | | | 0, 1, 2 |" in text
    assert "schematic netlist" in text
    assert list(drawn[0]) == list(wait.CORNERS)


@pytest.mark.parametrize(
    "line",
    [
        "wait_second,tt offset=zero vpp=9,30.0,ns,schematic",
        "wait_second,tt vpp=9,30.0,ns,schematic",
        "wait_second,tt offset=0 vpp=9,fast,ns,schematic",
        "wait_second,tt offset=0 vpp=9,nan,ns,schematic",
        "wait_second,,30.0,ns,schematic",
    ],
)
def test_a_garbled_line_fails(tmp_path, line):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\n" + line + "\n")
    with pytest.raises(wait.RecordError):
        wait.read_values(path)


def test_a_repeated_figure_fails(tmp_path):
    path = tmp_path / "values.csv"
    line = "wait_second,tt offset=0 vpp=9,30.0,ns,schematic\n"
    path.write_text("row,where,value,unit,netlist\n" + line + line)
    with pytest.raises(wait.RecordError):
        wait.read_values(path)


def test_missing_values_fail(tmp_path):
    with pytest.raises(wait.RecordError):
        wait.read_values(tmp_path / "values.csv")
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\nother,tt offset=0 vpp=9,1,,schematic\n")
    with pytest.raises(wait.RecordError):
        wait.read_values(path)


def test_offsets_must_rise():
    with pytest.raises(SystemExit):
        wait.main(["--offsets", "2,1", "--seconds", "1", "--command", "x"])
