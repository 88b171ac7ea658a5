import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "lib"))

from simulation import printed

CASES = ROOT / "tests" / "cases" / "model"


@pytest.fixture(scope="module")
def program(tmp_path_factory):
    # Icarus is a tool of the project, so its absence fails here rather than skipping
    path = tmp_path_factory.mktemp("model") / "bench.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(path), str(CASES / "bench.sv"), str(ROOT / "model" / "weylift.sv")], check=True)
    return path


def run(program, *arguments, parameters="parameters.txt"):
    done = subprocess.run(["vvp", "-n", str(program), f"+parameters={CASES / parameters}", *arguments], capture_output=True, text=True)
    return done, printed(done.stdout.replace("$finish", ""))


@pytest.fixture(scope="module")
def code2(program):
    done, figures = run(program, "+code=2")
    assert done.returncode == 0, done.stdout + done.stderr
    return figures


def test_gate_drive_known_answer(code2):
    # (16 + 2 units of 1 pC, less 0.25 pF times the 9 V OUT swing) over 5 pF
    assert code2["drive_v"] == pytest.approx(3.15, abs=1e-4)


def test_gate_drive_follows_the_code(program):
    done, figures = run(program, "+code=7")
    assert done.returncode == 0
    assert figures["drive_v"] == pytest.approx(4.15, abs=1e-4)


def test_charge_per_cycle_known_answer(code2):
    # 180 pC into the load, 5 + 4*3.15 pC on the rising edge, 1 + 1*3.15 pC on the falling one, 1 nA for the 5 us high
    # and 50 nA from the falling edge to the read
    static = 0.005 + 0.05 * code2["charge_low_us"]
    assert code2["charge_pc"] == pytest.approx(180 + 17.6 + 4.15 + static, abs=0.01)


def test_rising_delay_known_answer(code2):
    # The legs start 13.5 ns after IN at 1.5 pC/ns. OUT reaches 4.5 V once M6 gives about 2.1 mA, its triode limit at
    # 2.25 V of drive, which needs 5 pF*2.25 V + 0.25 pF*4.5 V = 12.4 pC, 8.3 ns later.
    assert code2["rise_ns"] == pytest.approx(21.8, abs=0.5)


def test_falling_delay_known_answer(code2):
    # GN3 ramps at 3.2 V/ns through 2 V at 10 ns, and M3 sinks 2.25 mA at 2.82 V, 0.26 ns later
    assert code2["fall_ns"] == pytest.approx(10.26, abs=0.2)


def test_gate_returns_within_the_return_time(code2):
    assert code2["gp6_returned_v"] == pytest.approx(0.0, abs=1e-9)


def test_droop_known_answer(code2):
    # 5 pA over 5 pF is 1 mV a millisecond
    assert code2["droop_mv_ms"] == pytest.approx(1.0, abs=0.005)


def test_drop_known_answer(code2):
    # 2 mA/V2*((3.14 - 0.8)*x - x*x/2) = 1 mA after the hold's 10 mV of droop
    overdrive = 3.15 - 0.001 * 10.0 - 0.8
    expected = overdrive - (overdrive * overdrive - 1.0) ** 0.5
    assert code2["drop_mv"] == pytest.approx(1000 * expected, abs=0.5)
    assert code2["out_drop_mv"] == pytest.approx(1000 * expected, abs=2)


def test_logic_levels(code2):
    assert code2["unknown_before_supplies"] == 1
    assert code2["valid"] == 1
    assert code2["unknown_after_supplies"] == 0
    assert code2["out_logic_high"] == 1
    assert code2["out_logic_low"] == 1


def test_high_input_at_power_up_is_unknown_until_an_edge(program):
    done, figures = run(program, "+code=2", "+high=1")
    assert done.returncode == 0
    assert figures["unknown_after_supplies"] == 1
    assert figures["defined_after_edge"] == 1


@pytest.mark.parametrize("name", ["missing.txt", "garbled.txt", "absent.txt"])
def test_a_missing_or_garbled_parameter_file_fails(program, name):
    done = subprocess.run(["vvp", "-n", str(program), f"+parameters={CASES / name}", "+code=2"], capture_output=True, text=True)
    assert done.returncode != 0
    assert "FATAL" in done.stdout + done.stderr
