import argparse
import math
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RUNS = ROOT / "build" / "energy"
RECORD = ROOT / "doc" / "energy.md"
PLOT = ROOT / "doc" / "plots" / "energy.png"
CHECK_LOG = RUNS / "model_check" / "spec" / "model_check" / "tt_vpp_9.0" / "command.log"

VPP = 9.0
CLOAD = 20e-12
HOLD_SECONDS = 1.0
LINE = re.compile(r"^([a-z_0-9]+) = (\S+)$")


class RecordError(Exception):
    pass


def numbers(path, width):
    try:
        lines = [line.split() for line in Path(path).read_text().splitlines() if line.strip()]
    except OSError as error:
        raise RecordError(f"cannot read {path} ({error.strerror})") from None
    if not lines:
        raise RecordError(f"{path} is empty")
    rows = []
    for number, fields in enumerate(lines, start=1):
        if len(fields) != width:
            raise RecordError(f"{path}:{number}: {len(fields)} fields where {width} are expected")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise RecordError(f"{path}:{number}: a field is not a number") from None
        if not all(math.isfinite(value) for value in values):
            raise RecordError(f"{path}:{number}: a field is not finite")
        rows.append(values)
    return rows


def record_summary(path, vpp=VPP):
    """Charge and energy per edge, average power and the droop over the long holds, from the toggle record."""
    rows = numbers(path, 8)
    rising = [row[3] for row in rows if row[2] == 1]
    falling = [row[3] for row in rows if row[2] == 0]
    if not rising or not falling:
        raise RecordError(f"{path} holds edges of one direction only")
    first, last = rows[0], rows[-1]
    duration = last[1] + last[4] - first[1]
    charge = last[7]
    holds = [row for row in rows if row[2] == 1 and row[4] >= HOLD_SECONDS]
    droops = [(1000 * (row[5] - row[6]), row[4]) for row in holds]
    rise_pc = sum(rising) / len(rising)
    fall_pc = sum(falling) / len(falling)
    return {
        "edges": len(rows),
        "seconds": duration,
        "charge_uc": charge * 1e6,
        "rise_pc": rise_pc,
        "fall_pc": fall_pc,
        "rise_nj": rise_pc * vpp * 1e-3,
        "fall_nj": fall_pc * vpp * 1e-3,
        "overhead_pc": rise_pc + fall_pc - CLOAD * vpp * 1e12,
        "power_nw": charge * vpp / duration * 1e9,
        "holds": len(holds),
        "droop_mv": max((droop for droop, _ in droops), default=0.0),
        "droop_rate_mv_ms": max((droop / seconds / 1000 for droop, seconds in droops), default=0.0),
    }


def rates(path):
    rows = numbers(path, 3)
    if any(later[0] <= earlier[0] for earlier, later in zip(rows, rows[1:])):
        raise RecordError(f"{path}: the rates do not rise")
    return [(rate, power, charge) for rate, power, charge in rows]


def hold(path):
    rows = numbers(path, 4)
    if len(rows) != 1:
        raise RecordError(f"{path} holds {len(rows)} lines, not one")
    (seconds, drive_start, drive_end, drop_mv), = rows
    if seconds <= 0:
        raise RecordError(f"{path}: the hold lasted {seconds:g} s")
    return {"seconds": seconds, "drive_start": drive_start, "drive_end": drive_end, "drop_mv": drop_mv,
            "rate_mv_ms": (drive_start - drive_end) / seconds}


def agreement(path=CHECK_LOG):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise RecordError(f"cannot read {path} ({error.strerror})") from None
    found = {}
    for line in text.splitlines():
        match = LINE.match(line.strip())
        if match:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                raise RecordError(f"{path}: {match.group(1)} is not a number") from None
    wanted = ("part_overhead_pc", "model_overhead_pc", "charge_error_pct", "code")
    if missing := [name for name in wanted if name not in found]:
        raise RecordError(f"{path}: no {', '.join(missing)}")
    return found


def duration_text(seconds):
    if seconds >= 1:
        return f"{seconds:.3g} s"
    return f"{seconds * 1000:.3g} ms"


def power_text(watts):
    for scale, unit in ((1e-3, "mW"), (1e-6, "uW"), (1e-9, "nW")):
        if watts >= scale:
            return f"{watts / scale:.3g} {unit}"
    return f"{watts / 1e-12:.3g} pW"


def plot(curves, path=PLOT):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axis = plt.subplots(figsize=(5, 3.4), dpi=100)
    for name, points in curves.items():
        axis.loglog([rate for rate, _, _ in points], [power for _, power, _ in points], marker="o", markersize=3, label=name)
    axis.set_xlabel("toggle rate (Hz)")
    axis.set_ylabel("average VPP power (W)")
    axis.set_title("weylift model, VPP 9 V, 20 pF and 2 kOhm")
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend()
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def corner_entry(text):
    # corner:VDD:VDDL:parameter file:code, as the Makefile's ENERGY_CORNERS writes it
    fields = text.split(":")
    if len(fields) != 5 or not fields[0] or not fields[4].isdigit():
        raise argparse.ArgumentTypeError(f"'{text}' is not corner:vdd:vddl:file:code")
    return fields[0], int(fields[4])


def document(summaries, curves, holds, check, seconds, command, codes):
    lines = [
        "# Energy record",
        "",
        f"This file is generated by `python3 doc/energy.py` from the runs of `make energy`, which took {seconds:.0f} s on this machine. "
        "Every figure here comes from the real-number model (model/weylift.sv) with the parameters that model_check fitted "
        "from its block decks at each corner, on the extracted level-up stage and output pair, except the agreement below, "
        "which compares the model with the whole part on transistors.",
        "",
        "The model runs at VPP 9 V into the specification's load of 20 pF in series with 2 kOhm, at the code that the "
        "tester emulation picked in the model_check run that made each parameter file ("
        + ", ".join(f"{name} {code}" for name, code in codes)
        + "). The random "
        "toggle record has 100,000 edges from a fixed seed. Each half period is drawn log-uniformly from 5 us to 50 ms, so "
        "the input periods span 10 us to 100 ms, and every 997th half period is a hold of 1 to 4 s.",
        "",
        "## Runs",
        "",
        "| Step | Command |",
        "|---|---|",
    ]
    lines += [f"| {step} | `{text}` |" for step, text in command]
    lines += [
        "",
        "## Charge and energy per edge",
        "",
        "The charge of an edge is taken from VPP over the 2 us after it, which includes at most 0.11 pC of static current. "
        "The load's own charge, Cload*VPP, is 180 pC and comes with the rising edge.",
        "",
        "| Corner | Edges | Time simulated | VPP charge | Rising edge | Falling edge | Energy a cycle | Beyond Cload*VPP | Average power |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    for name, summary in summaries.items():
        lines.append(
            f"| {name} | {summary['edges']:,} | {summary['seconds']:.0f} s | {summary['charge_uc']:.3g} uC | {summary['rise_pc']:.1f} pC, "
            f"{summary['rise_nj']:.3g} nJ | {summary['fall_pc']:.2f} pC, {summary['fall_nj']:.3g} nJ | "
            f"{summary['rise_nj'] + summary['fall_nj']:.3g} nJ | {summary['overhead_pc']:.1f} pC | {power_text(summary['power_nw'] * 1e-9)} |"
        )
    lines += [
        "",
        f"At tt the model_check run of `make energy` gives {check['part_overhead_pc']:.2f} pC beyond Cload*VPP for a 100 kHz "
        f"cycle at code {check['code']:.0f} on transistors and {check['model_overhead_pc']:.2f} pC on the model, an error of "
        f"{check['charge_error_pct']:.2f} % (model_charge row).",
        "",
        "## Average power against toggle rate",
        "",
        "Each point is the average over whole 50 % duty cycles after a first one, 3 cycles below 10 Hz and 20 above. "
        "Below about 100 Hz the static current sets the power (about 54 nA with OUT low and under 1 nA with OUT high), "
        "and above about 1 kHz the charge per cycle does.",
        "",
        "| Rate (Hz) | " + " | ".join(curves) + " |",
        "|---|" + "---|" * len(curves),
    ]
    rates_seen = [rate for rate, _, _ in next(iter(curves.values()))]
    for index, rate in enumerate(rates_seen):
        lines.append(f"| {rate:g} | " + " | ".join(power_text(points[index][1]) for points in curves.values()) + " |")
    lines += [
        "",
        "![Average VPP power against toggle rate](plots/energy.png)",
        "",
        "## Holds",
        "",
        "In the OUT-high state the model's net leakage on gp6 is a pull-up at every corner, so the gate drive falls during a hold, "
        "the drop at 1 mA rises, and the gate stress never grows beyond its value after the edge. The model's leakage is the "
        "average over 0.2 to 10 ms after an edge, which is larger than the leakage later in a hold, and the model keeps it "
        "until the drive reaches zero. Its droop over holds of seconds and its longest holds are therefore short of those "
        "in doc/long_hold.md, and the holds of seconds turn M6 off.",
        "",
        "| Corner | Holds of 1 s or more | Largest droop in a hold | Droop rate | Longest hold to 250 mV at 1 mA | Gate drive then |",
        "|---|---|---|---|---|---|",
    ]
    for name, summary in summaries.items():
        limit = holds[name]
        lines.append(
            f"| {name} | {summary['holds']} | {summary['droop_mv']:.0f} mV | {limit['rate_mv_ms']:.3g} mV/ms | "
            f"{duration_text(limit['seconds'])} | {limit['drive_start']:.3f} to {limit['drive_end']:.3f} V |"
        )
    shortest = min(holds, key=lambda name: holds[name]["seconds"])
    lines += [
        "",
        f"The longest OUT-high time before the drop at 1 mA reaches 250 mV is shortest at {shortest}, "
        f"{duration_text(holds[shortest]['seconds'])}. A longer hold needs a refresh, IN taken low and high again.",
        "",
    ]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="energy.py", description="Write doc/energy.md and its plot from the runs of make energy.")
    parser.add_argument("--seconds", type=float, required=True, help="wall time of make energy")
    parser.add_argument("--step", action="append", nargs=2, metavar=("STEP", "COMMAND"), default=[], help="a step and its command")
    parser.add_argument("--corner", action="append", type=corner_entry, required=True, help="corner:vdd:vddl:file:code of a run")
    arguments = parser.parse_args(argv)
    names = [name for name, _ in arguments.corner]
    try:
        summaries = {name: record_summary(RUNS / name / "record.txt") for name in names}
        curves = {name: rates(RUNS / name / "rates.txt") for name in names}
        holds = {name: hold(RUNS / name / "hold.txt") for name in names}
        check = agreement()
    except RecordError as error:
        print(f"energy.py: {error}", file=sys.stderr)
        return 1
    PLOT.parent.mkdir(parents=True, exist_ok=True)
    plot(curves)
    RECORD.write_text(document(summaries, curves, holds, check, arguments.seconds, arguments.step, arguments.corner))
    return 0


if __name__ == "__main__":
    sys.exit(main())
