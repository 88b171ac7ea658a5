import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import trimmed_deck as runner
from production_trim import Row, Trim
from simulation import SimulationError

DECKS = [ROOT / "benches" / "tb_glitch.sp", ROOT / "benches" / "tb_long_hold.sp"]


def fake_trim(code=5, reject=False):
    rows = [Row(k, 200.0 - 10 * k, 3.0 + 0.3 * k) for k in range(8)]
    return Trim(runner.tester.Decision(code, reject, True, 150.0 - code, code + 1, ()), rows)


@pytest.fixture
def signoff(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    return tmp_path


@pytest.mark.parametrize("deck", DECKS)
def test_deck_figures_are_printed_with_the_code(signoff, monkeypatch, capsys, deck):
    seen = []

    def session(text, run_dir, name, extra=()):
        seen.append((text, name))
        return fake_trim(), {"code": 5.0, "glitch_stress_v": 4.32747}

    monkeypatch.setattr(runner.production_trim, "session", session)
    assert runner.main([str(deck)]) == 0
    assert seen == [(deck.read_text(), deck.stem)]
    assert capsys.readouterr().out == "code = 5\nglitch_stress_v = 4.32747\n"


def test_a_reject_fails(signoff, monkeypatch, capsys):
    monkeypatch.setattr(runner.production_trim, "session", lambda text, run_dir, name: (fake_trim(7, True), {"code": 7.0}))
    assert runner.main([str(DECKS[0])]) == 1
    assert capsys.readouterr().out == "code = 7\n"


def test_a_failed_simulation_fails(signoff, monkeypatch, capsys):
    def failed(text, run_dir, name):
        raise SimulationError("ngspice reported 'error'")

    monkeypatch.setattr(runner.production_trim, "session", failed)
    assert runner.main([str(DECKS[0])]) == 1
    assert capsys.readouterr().out == ""


def test_a_missing_deck_fails(signoff):
    assert runner.main([str(signoff / "absent.sp")]) == 1


def test_outside_signoff_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert runner.main([str(DECKS[0])]) == 1
