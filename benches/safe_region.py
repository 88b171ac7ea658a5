import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import trimmed_part as part
import waveform as wf
from simulation import SimulationError, setting
from waveform import MeasureError

DECK = ROOT / "benches" / "safe_region.sp"
SWEPT = ("c1_side", "start_length")

NS = 1e-9
US = 1e-6
PC = 1e-12

# the probe's ramp, as the deck drives it
PROBE_SWING = 1.0
PROBE_SETTLED = 20 * US


def gap(raw):
    # VGN1 falling to VGN2 rising on each rising edge, negative where they overlap
    time = raw.time
    vgn1, vgn2, vddl = raw["xdut.vgn1"], raw["xdut.vgn2"], raw["vddl"]
    gaps = []
    for rise in part.CYCLE_RISES + [part.HOLD_RISE]:
        half = wf.value_at(time, vddl, rise) / 2
        ended = wf.crossing(time, vgn1, half, "fall", rise, rise + 2 * US)
        started = wf.crossing(time, vgn2, half, "rise", rise, rise + 2 * US)
        gaps.append(started - ended)
    return min(gaps)


def c1(raw):
    charge = -wf.integral(raw.time, raw["vc1_probe#branch"], raw.time[0], PROBE_SETTLED)
    return charge / PROBE_SWING


def main():
    try:
        run_dir = Path(setting("SIGNOFF_DIR"))
        vdd = float(setting("SIGNOFF_VDD"))
        vpp = float(setting("SIGNOFF_VPP"))
        parameters = {name: float(os.environ[f"SIGNOFF_{name.upper()}"]) for name in SWEPT if f"SIGNOFF_{name.upper()}" in os.environ}
        trim, transistors = part.trimmed(DECK, "safe_region", run_dir, parameters)
        raw = wf.read_wrdata(run_dir / "measure_wave.txt")
        figures = part.part_figures(trim, transistors, raw, vdd, vpp)
        figures["reject"] = int(trim.decision.reject)
        figures["gap_ns"] = gap(raw) / NS
        figures["c1_pf"] = c1(raw) / PC
    except (SimulationError, MeasureError, part.devices.DeviceError, part.tester.TableError, ValueError) as error:
        print(f"safe_region: {error}", file=sys.stderr)
        return 1

    # a reject is printed as a figure, since the sweep judges it as an unsafe point
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
