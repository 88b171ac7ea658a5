import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import safe_region as sweep

import devices
import waveform as wf
from production_trim import Row, Trim
from simulation import SimulationError
from waveform import MeasureError

NS = 1e-9
US = 1e-6
PC = 1e-12
VDDL = 4.5
TOP = 3.5
RISES = sweep.part.CYCLE_RISES + [sweep.part.HOLD_RISE]


def synthetic(ends_ns, starts_ns, probe_amps=-0.443e-6, drop=()):
    # VGN1 falls from its 3.5 V top over 2 ns and VGN2 rises to VDDL over 0.5 ns, so each crosses 2.25 V
    vgn1 = [(0.0, 0.0)]
    vgn2 = [(0.0, 0.0)]
    for rise, end, start in zip(RISES, ends_ns, starts_ns):
        vgn1 += [(rise + 1 * NS, 0.0), (rise + 1.5 * NS, TOP), (rise + end * NS - 0.714286 * NS, TOP), (rise + end * NS + 1.285714 * NS, 0.0)]
        vgn2 += [(rise + start * NS - 0.25 * NS, 0.0), (rise + start * NS + 0.25 * NS, VDDL), (rise + 30 * NS, VDDL), (rise + 31 * NS, 0.0)]
    stop = 100 * US
    time = sorted({t for t, _ in vgn1 + vgn2} | {0.0, 10 * US, 10 * US + 1 * NS, 30 * US, stop})

    def sample(points, moment):
        for (t0, v0), (t1, v1) in zip(points, points[1:]):
            if t0 <= moment <= t1:
                return v0 if t1 == t0 else v0 + (v1 - v0) * (moment - t0) / (t1 - t0)
        return points[-1][1]

    vectors = {
        "xdut.vgn1": [sample(vgn1, t) for t in time],
        "xdut.vgn2": [sample(vgn2, t) for t in time],
        "vddl": [VDDL] * len(time),
        "vc1_probe#branch": [probe_amps if t <= 10 * US else 0.0 for t in time],
    }
    for name in drop:
        del vectors[name]
    return wf.Waveform(["time", *vectors], [time, *vectors.values()])


# known answers


def test_gap_known_answer():
    raw = synthetic([6.0] * 4, [9.3] * 4)
    assert sweep.gap(raw) == pytest.approx(3.3 * NS, abs=1e-3 * NS)


def test_gap_is_negative_where_the_pulses_overlap():
    raw = synthetic([6.0] * 4, [4.0] * 4)
    assert sweep.gap(raw) == pytest.approx(-2.0 * NS, abs=1e-3 * NS)


@pytest.mark.parametrize("starts", [[9.3, 8.8, 9.0, 9.1], [9.1, 9.0, 9.3, 8.8]])
def test_gap_takes_the_shortest_edge_in_either_order(starts):
    raw = synthetic([6.0] * 4, starts)
    assert sweep.gap(raw) == pytest.approx(2.8 * NS, abs=1e-3 * NS)


def test_c1_known_answer():
    # 0.443 uA for 10 us into a 1 V ramp
    assert sweep.c1(synthetic([6.0] * 4, [9.3] * 4)) / PC == pytest.approx(4.43, rel=1e-3)


def test_c1_keeps_its_sign():
    assert sweep.c1(synthetic([6.0] * 4, [9.3] * 4, probe_amps=0.443e-6)) / PC == pytest.approx(-4.43, rel=1e-3)


# inputs that must fail


@pytest.mark.parametrize("name", ["xdut.vgn1", "xdut.vgn2", "vddl"])
def test_gap_fails_without_its_vector(name):
    with pytest.raises(MeasureError):
        sweep.gap(synthetic([6.0] * 4, [9.3] * 4, drop=[name]))


def test_c1_fails_without_the_probe():
    with pytest.raises(MeasureError):
        sweep.c1(synthetic([6.0] * 4, [9.3] * 4, drop=["vc1_probe#branch"]))


def test_gap_fails_when_vgn2_never_starts():
    raw = synthetic([6.0] * 4, [9.3] * 4)
    raw.columns["xdut.vgn2"] = [0.0] * len(raw.time)
    with pytest.raises(MeasureError):
        sweep.gap(raw)


# the deck


def test_deck_places_the_top_level_with_the_swept_parameters_only():
    top = devices.subcircuits(ROOT / "cells" / "weylift.spice")["weylift"]
    text = sweep.DECK.read_text()
    start = text.index(".subckt weylift ")
    end = text.index(".ends", start) + len(".ends")
    placed = devices.statements(text[start:end], "safe_region.sp")
    expected = [list(statement.fields) for statement in top.body]
    for fields in expected:
        if fields[-1] == "weylift_channel":
            fields.append("start_length={start_length}")
        if fields[-1] == "weylift_levelup":
            fields.append("c1_side={c1_side}")
    assert [statement.fields for statement in placed[1:-1]] == expected
    assert "\n.param c1_side=27 start_length=7\n" in text


def test_deck_keeps_the_trimmed_part_stimulus():
    # the measurement's times come from trimmed_part, so the sweep deck drives the part exactly as its deck does
    sweep_lines = sweep.DECK.read_text().split(".ends\n", 1)[1].split("\n")
    part_lines = sweep.part.DECK.read_text().split("\n")
    kept = [line for line in sweep_lines if line.strip() and not line.startswith(("* C1 probe", "* three units", "xc1_probe", "vc1_probe"))]
    expected = [line.replace("i(vm5_sense)", "i(vm5_sense) i(vc1_probe)") for line in part_lines[3:] if line.strip()]
    assert kept == expected


# the whole bench with the session replaced


def fake_trim(reject=False):
    rows = [Row(code, 151.7 - 14 * code, 3.2 + 0.3 * code) for code in range(8)]
    decision = sweep.part.tester.Decision(7 if reject else 2, reject, True, 137.7, 3, ())
    return Trim(decision, rows)


@pytest.fixture
def signoff(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.setenv("SIGNOFF_VPP", "9")
    monkeypatch.setenv("SIGNOFF_C1_SIDE", "18.09")
    monkeypatch.setenv("SIGNOFF_START_LENGTH", "4")
    raw = synthetic([6.0] * 4, [9.3] * 4)
    lines = [" ".join(raw.names)] + [" ".join(repr(raw[name][k]) for name in raw.names) for k in range(len(raw.time))]
    (tmp_path / "measure_wave.txt").write_text("\n".join(lines) + "\n")
    return tmp_path


def bench(monkeypatch, reject=False, seen=None):
    def trimmed(deck, name, run_dir, parameters=None):
        if seen is not None:
            seen.append((deck, name, parameters))
        return fake_trim(reject), []

    monkeypatch.setattr(sweep.part, "trimmed", trimmed)
    monkeypatch.setattr(sweep.part, "part_figures", lambda trim, transistors, raw, vdd, vpp: {"drop_mv": 140.0, "code": trim.decision.code})


def test_bench_prints_the_point_with_its_coordinates(signoff, monkeypatch, capsys):
    seen = []
    bench(monkeypatch, seen=seen)
    assert sweep.main() == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.strip().split("\n"))
    assert list(printed) == ["drop_mv", "code", "reject", "gap_ns", "c1_pf"]
    assert float(printed["gap_ns"]) == pytest.approx(3.3, abs=1e-3)
    assert float(printed["c1_pf"]) == pytest.approx(4.43, rel=1e-3)
    assert printed["reject"] == "0"
    assert seen == [(sweep.DECK, "safe_region", {"c1_side": 18.09, "start_length": 4.0})]


def test_a_reject_is_a_figure_of_the_point(signoff, monkeypatch, capsys):
    bench(monkeypatch, reject=True)
    assert sweep.main() == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.strip().split("\n"))
    assert (printed["reject"], printed["code"]) == ("1", "7")


def test_bench_fails_when_the_simulation_fails(signoff, monkeypatch, capsys):
    def failed(deck, name, run_dir, parameters=None):
        raise SimulationError("ngspice reported 'error'")

    monkeypatch.setattr(sweep.part, "trimmed", failed)
    assert sweep.main() == 1
    assert capsys.readouterr().out == ""


def test_bench_fails_on_a_garbled_waveform(signoff, monkeypatch, capsys):
    bench(monkeypatch)
    (signoff / "measure_wave.txt").write_text("time xdut.vgn1\n0 0\n1e-9 x\n2e-9 1\n")
    assert sweep.main() == 1
    assert capsys.readouterr().out == ""
