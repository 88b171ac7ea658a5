import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "lib"))

import channel_trim as trim
import production_trim
from simulation import SimulationError
from waveform import MeasureError

US = 1e-6
VPP = 7.5
CORNER = {"vdd": 1.62, "vddl": 4.5, "vpp": 9.0, "temp": 70.0}

# each channel's drop against code, and its stress, so that the channels pick codes 4, 1, 7 (a reject) and 0
DROPS = [
    [300, 250, 200, 160, 140, 120, 100, 90],
    [190, 150.0, 120, 100, 90, 80, 70, 60],
    [400, 380, 360, 340, 320, 300, 280, 260],
    [149, 130, 120, 110, 100, 90, 80, 70],
]
STRESSES = [[3.0 + 0.3 * code + 0.01 * channel for code in range(8)] for channel in range(4)]


def slot_wave(drops_mv, stresses_v):
    # flat at the read-out time, with a wrong level 1 us either side and a stress spike just outside the window
    read = production_trim.EDGE + production_trim.DROP_AFTER
    time = [0.0, production_trim.EDGE - 1 * US, production_trim.EDGE, production_trim.EDGE + 1 * US, read - 1 * US, read, production_trim.STOP]
    outs, gates = [], []
    for drop, stress in zip(drops_mv, stresses_v):
        level = VPP - drop / 1000
        outs.append([0.0, 0.0, 0.0, level + 0.05, level + 0.05, level, level - 0.05])
        gates.append([VPP, VPP - 5.4, VPP, VPP - stress, VPP - stress, VPP - stress, VPP - 5.4])
    return time, outs, gates


def write_waves(run_dir, drops=DROPS, stresses=STRESSES, count=4):
    for code in range(8):
        time, outs, gates = slot_wave([drops[channel][code] for channel in range(count)], [stresses[channel][code] for channel in range(count)])
        lines = [" ".join(["time"] + trim.probes(count))]
        for k, moment in enumerate(time):
            values = [out[k] for out in outs] + [VPP] + [gate[k] for gate in gates]
            lines.append(" ".join(repr(value) for value in [moment] + values))
        production_trim.wave_path(run_dir, code).write_text("\n".join(lines) + "\n")


# tester phase


def test_control_steps_every_channel_through_each_code_together(tmp_path):
    lines = trim.control(tmp_path, CORNER, 4)
    assert lines[lines.index("alterparam vdd=1.8") : lines.index("alterparam vdd=1.8") + 3] == [
        "alterparam vdd=1.8",
        "alterparam vddl=5",
        "alterparam vpp=7.5",
    ]
    probes = "v(out0) v(out1) v(out2) v(out3) v(vpp) v(xdut.gp6_0) v(xdut.gp6_1) v(xdut.gp6_2) v(xdut.gp6_3)"
    for code in range(8):
        at = lines.index(f"alterparam code0={code}")
        assert lines[at : at + 8] == [f"alterparam code{channel}={code}" for channel in range(4)] + [
            "reset",
            "option temp=27",
            "tran 1u 3.05e-05",
            f"wrdata {production_trim.wave_path(tmp_path, code)} {probes}",
        ]


def test_control_returns_to_the_corner_at_each_channels_code(tmp_path):
    lines = trim.control(tmp_path, CORNER, 4)
    shell = next(k for k, line in enumerate(lines) if line.startswith("shell "))
    assert lines[shell].endswith(f"channel_trim.py pick {tmp_path} 4")
    assert lines[shell + 1] == f"load {tmp_path / 'pick.raw'}"
    for channel in range(4):
        at = lines.index(f"let picked{channel} = code{channel}")
        assert lines[at + 1 : at + 3] == [f'echo "code{channel} = $&picked{channel}"', f"alterparam code{channel} = $&picked{channel}"]
    assert lines[-5:] == ["alterparam vdd=1.62", "alterparam vddl=4.5", "alterparam vpp=9", "reset", "option temp=70"]


def test_control_sets_swept_parameters_before_the_first_reset(tmp_path):
    lines = trim.control(tmp_path, CORNER, 4, {"c1_side": 12.75})
    assert lines.index("alterparam c1_side=12.75") < lines.index("reset")


# each channel's table and pick


def test_tables_known_answer(tmp_path):
    write_waves(tmp_path)
    tables = trim.tables(tmp_path, 4)
    for channel in range(4):
        assert [row.code for row in tables[channel]] == list(range(8))
        assert [row.drop_mv for row in tables[channel]] == pytest.approx(DROPS[channel], abs=1e-6)
        assert [row.stress_v for row in tables[channel]] == pytest.approx(STRESSES[channel], abs=1e-9)


def test_each_channel_picks_from_its_own_table(tmp_path):
    write_waves(tmp_path)
    assert trim.main(["channel_trim.py", "pick", str(tmp_path), "4"]) == 0
    assert trim.table_path(tmp_path, 1).read_text().split("\n")[2:4] == ["1 150.000 mV", "2 120.000 mV"]
    text = (tmp_path / "pick.raw").read_text()
    assert "No. Variables: 8\n" in text
    assert "\t4\treject0\tvoltage\n" in text
    assert "Values:\n 0\t4\n\t1\n\t7\n\t0\n\t0\n\t0\n\t1\n\t0\n" in text


@pytest.mark.parametrize("order", [[0, 1, 2, 3], [3, 2, 1, 0]])
def test_the_picks_follow_their_channels_in_either_order(tmp_path, order):
    write_waves(tmp_path, [DROPS[k] for k in order], [STRESSES[k] for k in order])
    trim.pick(tmp_path, 4)
    parts = trim.result(tmp_path, 4)
    codes = {0: 4, 1: 1, 2: 7, 3: 0}
    assert [part.decision.code for part in parts] == [codes[k] for k in order]
    assert [part.decision.reject for part in parts] == [k == 2 for k in order]


def test_a_missing_channel_fails(tmp_path):
    # the waves hold three channels where four are asked for
    write_waves(tmp_path, count=3)
    with pytest.raises(MeasureError, match=r"v\(out3\)"):
        trim.tables(tmp_path, 4)
    assert trim.main(["channel_trim.py", "pick", str(tmp_path), "4"]) == 2
    assert not (tmp_path / "pick.raw").exists()


def test_a_missing_code_fails(tmp_path):
    write_waves(tmp_path)
    production_trim.wave_path(tmp_path, 5).unlink()
    assert trim.main(["channel_trim.py", "pick", str(tmp_path), "4"]) == 2


@pytest.mark.parametrize("argv", [["channel_trim.py", "pick"], ["channel_trim.py", "pick", "run", "four"], ["channel_trim.py", "pick", "run", "0"]])
def test_pick_needs_its_arguments(argv):
    assert trim.main(argv) == 2


# whole session, with the simulator replaced


def simulator(printed_codes, seen):
    def simulate(text, run_dir, name):
        seen.append(text)
        write_waves(run_dir)
        trim.main(["channel_trim.py", "pick", str(run_dir), "4"])
        return "".join(f"code{channel} = {code}\n" for channel, code in enumerate(printed_codes)) + "check_v = 4.1\n"

    return simulate


@pytest.fixture
def signoff(tmp_path, monkeypatch):
    for name, value in CORNER.items():
        monkeypatch.setenv(f"SIGNOFF_{name.upper()}", str(value))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    return tmp_path


DECK = "bench\nxdut in0 out0 vpp 0 weylift4\n.control\ntran 100n 328u\n.endc\n.end\n"


def test_session_runs_the_trim_then_the_lines_after_it(signoff, monkeypatch):
    seen = []
    monkeypatch.setattr(trim, "simulate", simulator([4, 1, 7, 0], seen))
    parts, figures = trim.session(DECK, signoff, "quad_part", 4, [".save v(xdut.vgn2)"], ["tran 100n 35.5u"])
    assert [part.decision.code for part in parts] == [4, 1, 7, 0]
    assert figures["check_v"] == 4.1
    lines = seen[0].split("\n")
    assert lines[3:5] == [".save " + " ".join(trim.probes(4)), ".save v(xdut.vgn2)"]
    assert lines.index("option temp=70") < lines.index("tran 100n 35.5u") < lines.index("tran 100n 328u")


def test_session_fails_when_a_channel_ran_at_another_code(signoff, monkeypatch):
    monkeypatch.setattr(trim, "simulate", simulator([4, 1, 7, 3], []))
    with pytest.raises(SimulationError, match="channel 3"):
        trim.session(DECK, signoff, "quad_part", 4)


def test_session_fails_without_the_trim_waves(signoff, monkeypatch):
    write_waves(signoff)
    monkeypatch.setattr(trim, "simulate", lambda text, run_dir, name: "code0 = 4\ncode1 = 1\ncode2 = 7\ncode3 = 0\n")
    with pytest.raises(MeasureError):
        trim.session(DECK, signoff, "quad_part", 4)
