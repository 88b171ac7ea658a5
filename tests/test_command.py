import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "lib"))

from command import run_logged


class Stopped(Exception):
    pass


def test_output_is_returned_and_logged(tmp_path):
    log = tmp_path / "run.log"
    assert run_logged(["sh", "-c", "echo checks = 3; echo note >&2"], log, 1, Stopped) == "checks = 3\nnote\n"
    assert log.read_text() == "checks = 3\nnote\n"


def test_a_failed_command_raises_the_callers_error_and_keeps_its_log(tmp_path):
    log = tmp_path / "run.log"
    with pytest.raises(Stopped, match="failed with exit 3"):
        run_logged(["sh", "-c", "echo half; exit 3"], log, 1, Stopped)
    assert log.read_text() == "half\n"


def test_a_missing_tool_fails(tmp_path):
    with pytest.raises(Stopped, match="not installed"):
        run_logged(["nokit-simulator"], tmp_path / "run.log", 1, Stopped)


def test_a_command_past_its_time_fails(tmp_path):
    with pytest.raises(Stopped, match="ran past"):
        run_logged(["sleep", "5"], tmp_path / "run.log", 0.01, Stopped)
