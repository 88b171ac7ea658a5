import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import trimmed_part as bench
from waveform import MeasureError

NS = 1e-9
US = 1e-6
VPP = 9.0


def trim_waveform(drops_mv, stresses_v):
    time, out, gp6 = [0.0], [0.0], [VPP]
    for code in range(8):
        rise = bench.TRIM_START + code * bench.TRIM_SLOT
        for moment in (rise, rise + 1 * US, rise + 11 * US, rise + 12 * US):
            time.append(moment)
        out += [0.0, VPP - drops_mv[code] / 1000, VPP - drops_mv[code] / 1000, 0.0]
        gp6 += [VPP, VPP - stresses_v[code], VPP - stresses_v[code], VPP]
    time.append(bench.TRIM_STOP)
    out.append(0.0)
    gp6.append(VPP)
    return {"time": time, "out": out, "gp6": gp6, "vpp": [VPP] * len(time)}


def test_trim_table_known_answer():
    drops = [300, 250, 200, 160, 140, 120, 100, 90]
    stresses = [3.0, 3.3, 3.6, 3.9, 4.2, 4.5, 4.8, 5.1]
    rows = bench.trim_table(trim_waveform(drops, stresses))
    assert [code for code, _, _ in rows] == list(range(8))
    assert [drop for _, drop, _ in rows] == pytest.approx(drops, abs=1e-6)
    assert [stress for _, _, stress in rows] == pytest.approx(stresses, abs=1e-9)


def test_table_round_trip_through_the_tester(tmp_path):
    drops = [300, 250, 200, 160, 140, 120, 100, 90]
    rows = bench.trim_table(trim_waveform(drops, [4.0] * 8))
    bench.write_table(rows, tmp_path / "table.txt")
    decision = bench.tester.choose_code(bench.tester.read_table(tmp_path / "table.txt"))
    assert decision.code == 4
    assert not decision.reject


def test_pick_file_holds_code_and_reject(tmp_path):
    decision = bench.tester.Decision(5, True, True, 151.0, 8, ())
    bench.write_pick(decision, tmp_path / "pick.raw")
    text = (tmp_path / "pick.raw").read_text()
    assert "Values:\n 0\t5\n\t1\n" in text


def edge_data(rise_delay, fall_delay, missing=None):
    time, source, target = [0.0], [0.0], [0.0]
    rise_delays = rise_delay if isinstance(rise_delay, list) else [rise_delay] * 3
    fall_delays = fall_delay if isinstance(fall_delay, list) else [fall_delay] * 3
    for rise, rise_delay, fall_delay in zip(bench.CYCLE_RISES, rise_delays, fall_delays):
        fall = rise + bench.PERIOD / 2
        for start, level, delay in ((rise, (0.0, 1.8), rise_delay), (fall, (1.8, 0.0), fall_delay)):
            low, high = level
            out_low, out_high = (0.0, VPP) if high else (VPP, 0.0)
            if missing == start:
                out_high = out_low
            time += [start, start + 1 * NS, start + delay, start + delay + 2 * NS]
            source += [low, high, high, high]
            target += [out_low, out_low, out_low, out_high]
    time.append(bench.HOLD_RISE)
    source.append(0.0)
    target.append(0.0)
    return {"time": time, "in": source, "out": target}


@pytest.fixture
def supply(monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")


def test_delays_known_answer(supply):
    # in crosses 0.9 V at 0.5 ns, out crosses 4.5 V 1 ns after its last flat point
    rise, fall, edges = bench.edge_figures(edge_data(20 * NS, 8 * NS), VPP)
    assert rise == pytest.approx(20.5 * NS, rel=1e-6)
    assert fall == pytest.approx(8.5 * NS, rel=1e-6)
    assert edges == 4


def test_delays_are_not_swapped(supply):
    rise, fall, _ = bench.edge_figures(edge_data(8 * NS, 20 * NS), VPP)
    assert rise < fall


@pytest.mark.parametrize(
    "rises, falls",
    [([5 * NS, 15 * NS, 25 * NS], [5 * NS, 6 * NS, 9 * NS]), ([5 * NS, 25 * NS, 15 * NS], [5 * NS, 9 * NS, 6 * NS])],
)
def test_worst_cycle_in_either_order(supply, rises, falls):
    rise, fall, _ = bench.edge_figures(edge_data(rises, falls), VPP)
    assert rise == pytest.approx(25.5 * NS, rel=1e-6)
    assert fall == pytest.approx(9.5 * NS, rel=1e-6)


def test_a_missing_edge_is_counted(supply):
    missed = bench.CYCLE_RISES[2] + bench.PERIOD / 2
    _, fall, edges = bench.edge_figures(edge_data(20 * NS, 8 * NS, missing=missed), VPP)
    assert edges == 3
    assert fall > 1 * US


def test_pick_fails_on_a_garbled_waveform(tmp_path):
    (tmp_path / "table_wave.txt").write_text("time v(out)\n0 nan\n")
    assert bench.main(["trimmed_part.py", "pick", str(tmp_path)]) == 2
    assert not (tmp_path / "pick.raw").exists()
