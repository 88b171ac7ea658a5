import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "lib"))

from simulation import SimulationError, printed

DECK = ROOT / "benches" / "tb_glitch.sp"
VPP = 9.0

# the deck measures the pulses in this order, and its scan sorts them by width
MEASURED = [0.5, 1, 2, 3, 5, 8, 12, 20, 30, 15, 25, 40, 60, 100]


def scan_lines():
    lines = DECK.read_text().split("\n")
    start = next(k for k, line in enumerate(lines) if line.startswith("compose widths"))
    stop = next(k for k, line in enumerate(lines) if line.startswith('echo "glitch_stress_v'))
    tail = next(k for k, line in enumerate(lines) if line.startswith('echo "pulse_high_ignored_ns'))
    end = next(k for k, line in enumerate(lines) if line == ".endc")
    return lines[start:stop] + lines[tail:end]


def scan(high, low, tmp_path):
    # OUT's peak after each high pulse and its dip after each low pulse, keyed by width
    control = [f"let vpp_level = {VPP}"]
    control += [f"let out_high{k} = {high[width]}" for k, width in enumerate(MEASURED)]
    control += [f"let out_low{k} = {low[width]}" for k, width in enumerate(MEASURED)]
    deck = tmp_path / "scan.sp"
    deck.write_text("\n".join(["pulse scan", "v1 a 0 1", "r1 a 0 1k", ".control", "op", *control, *scan_lines(), ".endc", ".end", ""]))
    result = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=tmp_path)
    assert result.returncode == 0, result.stdout + result.stderr
    return printed(result.stdout)


def responses(ignored_below, full_from):
    high = {width: 0.1 if width <= ignored_below else (8.5 if width >= full_from else 4.0) for width in MEASURED}
    low = {width: 8.9 if width <= ignored_below else (0.5 if width >= full_from else 4.0) for width in MEASURED}
    return high, low


def test_known_answer(tmp_path):
    figures = scan(*responses(12, 25), tmp_path)
    assert figures == {"pulse_high_ignored_ns": 12, "pulse_low_ignored_ns": 12, "pulse_high_full_ns": 25, "pulse_low_full_ns": 25}


def test_the_pulses_measured_last_are_sorted_in(tmp_path):
    # 15 ns is measured after 30 ns, so a scan in measured order would stop at 12 ns
    high, low = responses(15, 40)
    figures = scan(high, low, tmp_path)
    assert (figures["pulse_high_ignored_ns"], figures["pulse_high_full_ns"]) == (15, 40)
    assert (figures["pulse_low_ignored_ns"], figures["pulse_low_full_ns"]) == (15, 40)


@pytest.mark.parametrize("stray", [20, 60])
def test_a_stray_width_bounds_the_figure_from_either_side(stray, tmp_path):
    high, low = responses(8, 25)
    high[stray] = 4.0 if stray > 25 else 0.1
    low[stray] = 4.0 if stray > 25 else 8.9
    figures = scan(high, low, tmp_path)
    if stray > 25:
        assert (figures["pulse_high_full_ns"], figures["pulse_low_full_ns"]) == (100, 100)
    else:
        assert (figures["pulse_high_ignored_ns"], figures["pulse_low_ignored_ns"]) == (8, 8)
        assert (figures["pulse_high_full_ns"], figures["pulse_low_full_ns"]) == (25, 25)


def test_the_high_and_low_scans_are_not_swapped(tmp_path):
    high, _ = responses(3, 20)
    _, low = responses(8, 40)
    figures = scan(high, low, tmp_path)
    assert figures == {"pulse_high_ignored_ns": 3, "pulse_low_ignored_ns": 8, "pulse_high_full_ns": 20, "pulse_low_full_ns": 40}


def test_every_pulse_moves_out(tmp_path):
    high, low = responses(0, 25)
    figures = scan(high, low, tmp_path)
    assert (figures["pulse_high_ignored_ns"], figures["pulse_low_ignored_ns"]) == (0, 0)


def test_a_part_that_never_follows_fails(tmp_path):
    high, low = responses(8, 1000)
    with pytest.raises(SimulationError):
        scan(high, low, tmp_path)
