import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "trim"))

import tester
import trimmed_part as bench

PLOTS = ROOT / "doc" / "plots"


def drop_against_code(runs):
    figure, axis = plt.subplots(figsize=(5, 3.2), dpi=100)
    for corner in ("slow", "tt", "fast"):
        rows = tester.read_table(runs / f"{corner}_vpp_9" / "trim_table.txt")
        axis.plot([row.code for row in rows], [row.drop_mv for row in rows], marker="o", label=corner)
    axis.axhline(tester.LIMIT_MV, color="grey", linestyle=":", label="trim limit")
    axis.set_xlabel("trim code")
    axis.set_ylabel("drop at 1 mA, 10 us after the edge (mV)")
    axis.set_title("tester emulation, 27 C, nominal supplies", fontsize=9)
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(PLOTS / "drop_against_code.png")


def edges_at_typical(runs):
    data = bench.load(runs / "tt_vpp_9" / "measure_wave.txt")
    start = bench.CYCLE_RISES[1] - 0.05e-6
    fall_start = bench.CYCLE_RISES[1] + bench.PERIOD / 2 - 0.05e-6
    figure, axes = plt.subplots(1, 2, figsize=(7, 3), dpi=100, sharey=True)
    for axis, first in zip(axes, (start, fall_start)):
        last = first + 0.13e-6
        keep = [k for k, t in enumerate(data["time"]) if first <= t <= last]
        time = [(data["time"][k] - first - 0.05e-6) * 1e9 for k in keep]
        for name, label in (("in", "IN"), ("out", "OUT"), ("gp6", "gp6"), ("vgn2", "VGN2")):
            axis.plot(time, [data[name][k] for k in keep], label=label)
        axis.set_xlabel("ns from the IN edge")
    axes[0].set_ylabel("V")
    axes[0].set_title("rising edge, tt, VPP 9 V", fontsize=9)
    axes[1].set_title("falling edge", fontsize=9)
    axes[1].legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(PLOTS / "edges_tt.png")


if __name__ == "__main__":
    parser = argparse.ArgumentParser(prog="plots.py", description="Draw the datasheet's plots from the weylift sign-off run.")
    parser.add_argument("--runs", type=Path, default=ROOT / "build" / "signoff", help="folder that holds one sign-off run a configuration")
    arguments = parser.parse_args()
    runs = arguments.runs / "weylift" / "spec" / "trimmed_part"
    PLOTS.mkdir(exist_ok=True)
    drop_against_code(runs)
    edges_at_typical(runs)
