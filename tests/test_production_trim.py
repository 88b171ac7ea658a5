import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "lib"))

import production_trim as trim
from simulation import SimulationError
from waveform import MeasureError

US = 1e-6
VPP = 7.5
VDD = 1.8
DECKS = ["trimmed_part.sp", "tb_glitch.sp", "tb_long_hold.sp", "safe_region.sp"]


def slot_wave(drop_mv, stress_v):
    # flat at the read-out time, with a wrong level 1 us either side and a stress spike just outside the window
    read = trim.EDGE + trim.DROP_AFTER
    level = VPP - drop_mv / 1000
    time = [0.0, trim.EDGE - 1 * US, trim.EDGE, trim.EDGE + 1 * US, read - 1 * US, read, trim.STOP]
    out = [0.0, 0.0, 0.0, level + 0.05, level + 0.05, level, level - 0.05]
    gp6 = [VPP, VPP - 5.4, VPP, VPP - stress_v, VPP - stress_v, VPP - stress_v, VPP - 5.4]
    return time, out, gp6


def write_waves(run_dir, drops, stresses):
    for code in range(8):
        time, out, gp6 = slot_wave(drops[code], stresses[code])
        lines = ["time v(out) v(vpp) v(xdut.gp6)"]
        lines += [f"{t!r} {o!r} {VPP!r} {g!r}" for t, o, g in zip(time, out, gp6)]
        trim.wave_path(run_dir, code).write_text("\n".join(lines) + "\n")


DROPS = [300, 250, 200, 160, 140, 120, 100, 90]
STRESSES = [3.0, 3.3, 3.6, 3.9, 4.2, 4.5, 4.8, 5.1]
CORNER = {"vdd": 1.62, "vddl": 4.5, "vpp": 9.0, "temp": 0.0}


def number(text):
    scale = {"m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12}
    text = text.strip("{}")
    if text in trim.NOMINAL:
        return trim.NOMINAL[text]
    if text[-1] in scale:
        return float(text[:-1]) * scale[text[-1]]
    return float(text)


def source(deck, name):
    text = deck.replace("\n+", " ")
    line = next(line for line in text.split("\n") if line.startswith(name + " "))
    values = [number(field) for field in line[line.index("pwl(") + 4 : line.rindex(")")].split()]
    return list(zip(values[::2], values[1::2]))


def level(points, moment):
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if t0 <= moment <= t1:
            return v0 + (v1 - v0) * (moment - t0) / (t1 - t0)
    return points[-1][1]


# tester phase


def test_control_measures_each_code_from_power_up_at_nominal_conditions(tmp_path):
    lines = trim.control(tmp_path, CORNER)
    assert lines[lines.index("alterparam vdd=1.8") : lines.index("alterparam vdd=1.8") + 3] == [
        "alterparam vdd=1.8",
        "alterparam vddl=5",
        "alterparam vpp=7.5",
    ]
    for code in range(8):
        at = lines.index(f"alterparam code={code}")
        assert lines[at + 1 : at + 4] == ["reset", "option temp=27", "tran 100n 3.05e-05"]
        assert lines[at + 4] == f"wrdata {trim.wave_path(tmp_path, code)} v(out) v(vpp) v(xdut.gp6)"
        assert at > lines.index("alterparam vpp=7.5")


def test_control_returns_to_the_corner_at_the_picked_code(tmp_path):
    lines = trim.control(tmp_path, CORNER)
    shell = next(k for k, line in enumerate(lines) if line.startswith("shell "))
    assert lines[shell].endswith(f"production_trim.py pick {tmp_path}")
    assert lines[shell + 1 :] == [
        f"load {tmp_path / 'pick.raw'}",
        "let picked = code",
        'echo "code = $&picked"',
        "alterparam code = $&picked",
        "alterparam vdd=1.62",
        "alterparam vddl=4.5",
        "alterparam vpp=9",
        "reset",
        "option temp=0",
    ]


def test_control_sets_swept_parameters_before_the_first_reset(tmp_path):
    lines = trim.control(tmp_path, CORNER, {"c1_side": 12.75, "start_length": 4.0})
    assert lines.index("alterparam c1_side=12.75") < lines.index("reset")
    assert lines.index("alterparam start_length=4") < lines.index("reset")
    plain = [line for line in lines if not line.startswith(("alterparam c1_side", "alterparam start_length"))]
    assert plain == trim.control(tmp_path, CORNER)


@pytest.mark.parametrize("name", DECKS)
def test_each_deck_begins_with_the_tester_slot(name):
    deck = (ROOT / "benches" / name).read_text()
    read = trim.EDGE + trim.DROP_AFTER
    supply = source(deck, "vvpp")
    assert supply[-1][0] < trim.EDGE - 5 * US
    inputs = source(deck, "vinput")
    assert level(inputs, trim.EDGE - 1 * US) == 0
    assert level(inputs, trim.EDGE + 1 * US) == VDD
    assert level(inputs, trim.STOP) == VDD
    sink = source(deck, "isink")
    assert level(sink, trim.EDGE + 0.4 * US) == 0
    assert level(sink, trim.EDGE + 0.6 * US) == pytest.approx(1e-3)
    assert level(sink, read) == pytest.approx(1e-3)
    assert re.search(r"^\.param code=\d$", deck, re.M)


@pytest.mark.parametrize("name", DECKS)
def test_each_deck_places_the_part_first(name):
    # mismatch is drawn in the order of the deck, so a device placed before the part changes its sample
    lines = (ROOT / "benches" / name).read_text().split("\n")[1:]
    depth, instances = 0, []
    for line in lines:
        depth += line.startswith(".subckt") - line.startswith(".ends")
        if depth == 0 and line.startswith("x"):
            instances.append(line.split()[0])
    assert instances[0] == "xdut"


# table of drop against code


def test_table_known_answer(tmp_path):
    write_waves(tmp_path, DROPS, STRESSES)
    rows = trim.table(tmp_path)
    assert [row.code for row in rows] == list(range(8))
    assert [row.drop_mv for row in rows] == pytest.approx(DROPS, abs=1e-6)
    assert [row.stress_v for row in rows] == pytest.approx(STRESSES, abs=1e-9)


def test_table_is_read_in_code_order(tmp_path):
    write_waves(tmp_path, DROPS[::-1], STRESSES[::-1])
    rows = trim.table(tmp_path)
    assert [row.drop_mv for row in rows] == pytest.approx(DROPS[::-1], abs=1e-6)
    assert [row.stress_v for row in rows] == pytest.approx(STRESSES[::-1], abs=1e-9)


def test_a_missing_code_fails(tmp_path):
    write_waves(tmp_path, DROPS, STRESSES)
    trim.wave_path(tmp_path, 6).unlink()
    with pytest.raises(MeasureError):
        trim.table(tmp_path)


def test_a_short_run_fails(tmp_path):
    write_waves(tmp_path, DROPS, STRESSES)
    path = trim.wave_path(tmp_path, 3)
    path.write_text("\n".join(path.read_text().split("\n")[:-3]) + "\n")
    with pytest.raises(MeasureError):
        trim.table(tmp_path)


def test_pick_writes_the_table_and_the_code(tmp_path):
    write_waves(tmp_path, DROPS, STRESSES)
    assert trim.main(["production_trim.py", "pick", str(tmp_path)]) == 0
    assert (tmp_path / "trim_table.txt").read_text().split("\n")[5] == "4 140.000 mV"
    assert "Values:\n 0\t4\n\t0\n" in (tmp_path / "pick.raw").read_text()


def test_pick_flags_a_reject(tmp_path):
    write_waves(tmp_path, [400, 380, 360, 340, 320, 300, 280, 260], STRESSES)
    assert trim.main(["production_trim.py", "pick", str(tmp_path)]) == 0
    assert "Values:\n 0\t7\n\t1\n" in (tmp_path / "pick.raw").read_text()


def test_pick_fails_on_a_garbled_waveform(tmp_path):
    write_waves(tmp_path, DROPS, STRESSES)
    (tmp_path / "pick.raw").write_text("from an earlier run")
    trim.wave_path(tmp_path, 2).write_text("time v(out) v(vpp) v(xdut.gp6)\n0 nan 7.5 7.5\n1e-9 0 7.5 7.5\n")
    assert trim.main(["production_trim.py", "pick", str(tmp_path)]) == 2
    assert not (tmp_path / "pick.raw").exists()


def test_pick_needs_its_arguments():
    assert trim.main(["production_trim.py", "table"]) == 2


# stress over the sweep


def picked(drops, stresses):
    rows = [trim.Row(code, drop, stress) for code, (drop, stress) in enumerate(zip(drops, stresses))]
    return trim.Trim(trim.tester.choose_code(rows), rows)


@pytest.mark.parametrize(
    "stresses, sweep, whole",
    [
        ([3.0, 3.9, 3.3, 3.6, 4.2, 5.3, 4.5, 4.8], 3.9, 5.3),
        ([3.0, 3.3, 3.9, 3.6, 4.2, 4.5, 5.3, 4.8], 3.9, 5.3),
    ],
)
def test_sweep_stress_covers_the_codes_stepped_through(stresses, sweep, whole):
    # the tester stops at code 3
    part = picked([300, 250, 200, 150, 140, 120, 100, 90], stresses)
    assert part.decision.code == 3
    assert trim.sweep_stress(part) == sweep
    assert trim.table_stress(part) == whole


# whole session, with the simulator replaced


def simulator(drops, printed_code, seen):
    def simulate(text, run_dir, name):
        seen.append(text)
        write_waves(run_dir, drops, STRESSES)
        trim.main(["production_trim.py", "pick", str(run_dir)])
        return f"code = {printed_code}\ncheck_v = 4.1\n"

    return simulate


@pytest.fixture
def signoff(tmp_path, monkeypatch):
    for name, value in CORNER.items():
        monkeypatch.setenv(f"SIGNOFF_{name.upper()}", str(value))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    return tmp_path


def test_session_runs_the_trim_before_the_deck(signoff, monkeypatch):
    seen = []
    monkeypatch.setattr(trim, "simulate", simulator(DROPS, 4, seen))
    deck = (ROOT / "benches" / "trimmed_part.sp").read_text()
    part, figures = trim.session(deck, signoff, "trimmed_part", [".save v(xdut.gn3)"])
    assert (part.decision.code, part.decision.reject) == (4, False)
    assert [row.drop_mv for row in part.rows] == pytest.approx(DROPS)
    assert figures == {"code": 4.0, "check_v": 4.1}
    lines = seen[0].split("\n")
    assert lines[0] == deck.split("\n")[0]
    assert lines[3:5] == [".save v(out) v(vpp) v(xdut.gp6)", ".save v(xdut.gn3)"]
    assert lines.index("alterparam code=0") < lines.index("tran 100n 270u")


def test_session_fails_when_the_deck_ran_at_another_code(signoff, monkeypatch):
    monkeypatch.setattr(trim, "simulate", simulator(DROPS, 3, []))
    with pytest.raises(SimulationError):
        trim.session((ROOT / "benches" / "trimmed_part.sp").read_text(), signoff, "trimmed_part")


def test_session_fails_without_the_trim_waves(signoff, monkeypatch):
    write_waves(signoff, DROPS, STRESSES)
    monkeypatch.setattr(trim, "simulate", lambda text, run_dir, name: "code = 4\n")
    with pytest.raises(MeasureError):
        trim.session((ROOT / "benches" / "trimmed_part.sp").read_text(), signoff, "trimmed_part")
