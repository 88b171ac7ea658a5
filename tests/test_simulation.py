import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "lib"))

import simulation
from simulation import SimulationError

DECK = "bench title\n.param code=3\nr1 a 0 1k\n.control\ntran 1n 10n\n.endc\n.end\n"


def test_trim_runs_first_and_the_title_stays_first():
    text = simulation.with_trim(DECK, "/run/header.spice", "/run/cells.spice", ["tran 1n 5n"], [".save v(a)"])
    lines = text.split("\n")
    assert lines[0] == "bench title"
    assert lines[1:7] == [".include /run/header.spice", ".include /run/cells.spice", ".save v(a)", ".control", "tran 1n 5n", ".endc"]
    assert lines[7:] == DECK.split("\n")[1:]


def test_a_deck_without_control_gets_only_its_includes():
    text = simulation.compose(DECK, "/run/header.spice", "/run/cells.spice", [".param vpp=9"])
    lines = text.split("\n")
    assert lines[:4] == ["bench title", ".include /run/header.spice", ".include /run/cells.spice", ".param vpp=9"]
    assert lines[4:] == DECK.split("\n")[1:]
    with pytest.raises(SimulationError):
        simulation.compose(DECK.replace(".end\n", ""), "h", "n")


def test_deck_without_end_fails():
    with pytest.raises(SimulationError):
        simulation.with_trim(DECK.replace(".end\n", ""), "h", "n", [])


def test_printed_figures_known_answer():
    output = "\n".join(
        [
            "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000",
            "check_drop          =  1.375018e-01",
            "glitch_stress_v = 4.32747",
            "trim_check_drop_mv = 137.502",
            "code = 3",
        ]
    )
    assert simulation.printed(output) == {"glitch_stress_v": 4.32747, "trim_check_drop_mv": 137.502, "code": 3.0}


@pytest.mark.parametrize("line", ["drop_mv = ", "drop_mv = nan", "drop_mv = inf", "drop_mv = 1.2 mV", "drop_mv = $&drop"])
def test_printed_figure_that_is_no_number_fails(line):
    with pytest.raises(SimulationError):
        simulation.printed(f"stress_v = 1.0\n{line}\n")


def test_figure_printed_twice_fails():
    with pytest.raises(SimulationError):
        simulation.printed("stress_v = 1.0\nstress_v = 2.0\n")


def test_settings_come_from_signoff(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(SimulationError):
        simulation.signoff_files()
    monkeypatch.setenv("SIGNOFF_HEADER", "/run/header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "/run/cells.spice")
    assert simulation.signoff_files() == (Path("/run/header.spice"), Path("/run/cells.spice"))


# ngspice itself

def test_a_good_run_returns_its_output(tmp_path):
    deck = "divider\nv1 a 0 2\nr1 a b 1k\nr2 b 0 1k\n.control\nop\nlet half = v(b)\necho \"half_v = $&half\"\n.endc\n.end\n"
    output = simulation.simulate(deck, tmp_path, "divider")
    assert simulation.printed(output) == {"half_v": 1.0}
    assert (tmp_path / "divider.sp").read_text() == deck
    assert "sourcepath" in (tmp_path / ".spiceinit").read_text()


@pytest.mark.parametrize(
    "control",
    [
        "tran 1n 10n\nmeas tran late find v(b) at=20n",
        "tran 1n 10n\necho \"missing_v = $&missing\"",
        "tran 1n 10n\nwrdata wave.txt v(nowhere)",
    ],
)
def test_a_failed_step_fails_the_run(tmp_path, control):
    deck = f"divider\nv1 a 0 2\nr1 a b 1k\nr2 b 0 1k\n.control\n{control}\n.endc\n.end\n"
    with pytest.raises(SimulationError):
        simulation.simulate(deck, tmp_path, "divider")


def test_a_deck_that_does_not_parse_fails(tmp_path):
    with pytest.raises(SimulationError):
        simulation.simulate("broken\nq1 a b\n.end\n", tmp_path, "broken")


def test_a_missing_simulator_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(SimulationError):
        simulation.simulate(DECK, tmp_path, "bench")
