import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "lib"))

from simulation import SimulationError, printed

DECK = ROOT / "benches" / "tb_grant.sp"
VDDL = 5.0


def count_lines():
    lines = DECK.read_text().split("\n")
    start = next(k for k, line in enumerate(lines) if line.startswith("let count_from"))
    stop = next(k for k, line in enumerate(lines) if line.startswith('echo "grant_vgn2_count'))
    return lines[start:stop + 1]


def pulses(starts, width=15e-9):
    # a VDDL pulse of the given width at each start, on a 600 ns run like the deck's
    points = [(0.0, 0.0)]
    for start in starts:
        points += [(start, 0.0), (start + 0.5e-9, VDDL), (start + width, VDDL), (start + width + 0.5e-9, 0.0)]
    points.append((600e-9, 0.0))
    return " ".join(f"{time:.4g} {level:g}" for time, level in points)


def count(wave, tmp_path, define=True):
    control = ["tran 0.5n 600n"]
    if define:
        control += ["let vgn2_wave = v(pulse)"]
    control += [f"let vgn2_half = {VDDL / 2}"]
    deck = tmp_path / "count.sp"
    deck.write_text("\n".join([
        "count scan", f"vpulse pulse 0 pwl({wave})", "rpulse pulse 0 1k",
        ".control", *control, *count_lines(), ".endc", ".end", "",
    ]))
    result = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=tmp_path)
    assert result.returncode == 0, result.stdout + result.stderr
    return printed(result.stdout)


def test_one_pulse_after_the_edge(tmp_path):
    assert count(pulses([110e-9]), tmp_path) == {"grant_vgn2_count": 1}


def test_a_repeat_counts_twice(tmp_path):
    assert count(pulses([110e-9, 146e-9]), tmp_path) == {"grant_vgn2_count": 2}


def test_a_running_generator_counts_every_pulse(tmp_path):
    starts = [110e-9 + k * 21e-9 for k in range(20)]
    assert count(pulses(starts), tmp_path) == {"grant_vgn2_count": 20}


def test_a_pulse_before_the_edge_is_not_counted(tmp_path):
    assert count(pulses([40e-9, 110e-9]), tmp_path) == {"grant_vgn2_count": 1}


def test_no_pulse_counts_zero(tmp_path):
    assert count(pulses([]), tmp_path) == {"grant_vgn2_count": 0}


def test_a_pulse_below_half_vddl_is_not_counted(tmp_path):
    wave = f"0 0 110n 0 110.5n {0.4 * VDDL} 125n {0.4 * VDDL} 125.5n 0 600n 0"
    assert count(wave, tmp_path) == {"grant_vgn2_count": 0}


def test_a_missing_wave_fails(tmp_path):
    with pytest.raises(SimulationError, match="not a number"):
        count(pulses([110e-9]), tmp_path, define=False)
